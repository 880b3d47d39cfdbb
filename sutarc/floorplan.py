"""Placement patterns for matched devices."""


class PatternError(Exception):
    pass


def common_centroid(counts, rows, columns):
    """Spread counts (name: number of units) over a rows x columns grid, point
    symmetric about its centre, with None in the slots left over.

    Slots come in pairs mirrored through the centre, and each name takes whole
    pairs in turn along a serpentine, so the names interleave. A name with an
    odd count has one unit left, and these go into the pairs nearest the
    centre; two such names share a pair, whose centroid error is then half a
    pitch over their counts."""
    slots = rows * columns
    counts = {name: n for name, n in counts.items() if n}
    if any(n < 0 for n in counts.values()):
        raise PatternError(f"negative count in {counts}")
    used = sum(counts.values())
    if used > slots:
        raise PatternError(f"{used} units do not fit {rows} x {columns} slots")
    counts[None] = slots - used
    grid = [[None] * columns for _ in range(rows)]

    def mirror(slot):
        return rows - 1 - slot[0], columns - 1 - slot[1]

    order = []
    for r in range(rows):
        cols = range(columns) if r % 2 == 0 else reversed(range(columns))
        order += [(r, c) for c in cols]
    pairs = []
    for slot in order:
        partner = mirror(slot)
        if slot < partner:
            pairs.append((slot, partner))

    # singles into the centre
    centre = ((rows - 1) / 2, (columns - 1) / 2)

    def distance(slot):
        return (slot[0] - centre[0]) ** 2 + (slot[1] - centre[1]) ** 2

    singles = [name for name, n in counts.items() if n % 2]
    if slots % 2:
        middle = (rows // 2, columns // 2)
        grid[middle[0]][middle[1]] = singles.pop(0)
    pairs.sort(key=lambda p: distance(p[0]))
    while singles:
        first, second = pairs.pop(0)
        grid[first[0]][first[1]] = singles.pop(0)
        grid[second[0]][second[1]] = singles.pop(0)
    pairs.sort(key=lambda p: order.index(p[0]))

    # whole pairs, each name at its share along the sequence
    wanted = {name: n // 2 for name, n in counts.items()}
    given = {name: 0 for name in counts}
    total = len(pairs)
    for k, (first, second) in enumerate(pairs):
        name = max(wanted, key=lambda n: (wanted[n] * (k + 1) / total - given[n], wanted[n]))
        given[name] += 1
        grid[first[0]][first[1]] = name
        grid[second[0]][second[1]] = name
    if given != wanted:
        raise PatternError(f"pattern gave {given} pairs for {wanted}")
    return grid


def centroid(grid, name):
    cells = [(r, c) for r, row in enumerate(grid) for c, key in enumerate(row) if key == name]
    return (sum(r for r, c in cells) / len(cells), sum(c for r, c in cells) / len(cells))
