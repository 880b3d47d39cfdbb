import pytest

from sutarc.floorplan import PatternError, centroid, common_centroid


def count(grid, name):
    return sum(row.count(name) for row in grid)


def test_small_row_is_mirrored_and_interleaved():
    assert common_centroid({"A": 2, "B": 2}, 1, 4) in ([["A", "B", "B", "A"]], [["B", "A", "A", "B"]])
    assert common_centroid({"A": 3, "B": 4}, 1, 7) == [["B", "A", "B", "A", "B", "A", "B"]]


@pytest.mark.parametrize("counts, rows, columns", [
    ({"A": 14, "B": 18}, 16, 2),
    ({"A": 18, "B": 14}, 16, 2),
    ({"A": 14, "B": 18}, 4, 8),
    ({"A": 20, "B": 19, "C": 1, "D": 2}, 1, 42),
])
def test_even_split_keeps_one_centroid(counts, rows, columns):
    grid = common_centroid(counts, rows, columns)
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    for name, n in counts.items():
        assert count(grid, name) == n
    for r in range(rows):
        for c in range(columns):
            assert grid[r][c] == grid[rows - 1 - r][columns - 1 - c] or counts[grid[r][c]] % 2
    for name, n in counts.items():
        if n % 2 == 0:
            assert centroid(grid, name) == pytest.approx(middle)


@pytest.mark.parametrize("counts", [{"A": 21, "B": 27}, {"A": 27, "B": 21}])
def test_odd_counts_share_the_centre_pair(counts):
    grid = common_centroid(counts, 24, 2)
    for name, n in counts.items():
        assert count(grid, name) == n
        r, c = centroid(grid, name)
        assert abs(r - 11.5) <= 1 / n and abs(c - 0.5) <= 1 / n
    centre_pairs = [{grid[11][0], grid[12][1]}, {grid[11][1], grid[12][0]}]
    assert {"A", "B"} in centre_pairs


def test_segments_mix_in_every_pair_of_rows():
    grid = common_centroid({"A": 14, "B": 18}, 16, 2)
    for r in range(0, 16, 2):
        assert {"A", "B"} <= set(grid[r] + grid[r + 1])


def test_spare_slots_are_left_empty():
    grid = common_centroid({"A": 5, "B": 6}, 2, 6)
    assert count(grid, None) == 1
    assert count(grid, "A") == 5 and count(grid, "B") == 6


def test_too_many_units_fail():
    with pytest.raises(PatternError, match="do not fit"):
        common_centroid({"A": 14, "B": 19}, 16, 2)
