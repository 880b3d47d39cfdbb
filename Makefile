CONFIG  := signoff/sutarc.toml
BENCHES := func idle sp_hi sp_lo bpd_loop pin_hi pin_lo
BENCH   ?= func
CORNER  ?= tt
PYTHON  ?= python3
JOBS    ?= $(shell nproc)
DESIGN  := benches/design.toml
SWEEP_CORNERS ?= tt,ss_hot,ss_cold,ff_cold

.PHONY: deps results test sim sizing clean

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --root-user-action=ignore -r requirements.txt

# Whole amplifier at typical, every bench at once on its own core. Each
# recipe reads its own shell's CPU ticks, which include the waited-for
# simulator. signoff sim exits 1 when a row is missed, which is a result here.
results: deps
	@rm -rf build/results
	@$(MAKE) --no-print-directory -j $(JOBS) $(BENCHES:%=build/results/%.md)
	@echo "# Sutarc at tt (schematic)" > build/results.md
	@for bench in $(BENCHES); do cat build/results/$$bench.md >> build/results.md; done
	@cat build/results.md

build/results/%.md:
	@mkdir -p build/results
	@start=$$(awk '{print $$14 + $$15 + $$16 + $$17}' /proc/$$$$/stat); \
	signoff sim $(CONFIG) $* --corner tt --samples 0 -j 1 --out build/results/$* > build/results/$*.log 2>&1; \
	status=$$?; [ $$status -le 1 ] || { cat build/results/$*.log; exit $$status; }; \
	end=$$(awk '{print $$14 + $$15 + $$16 + $$17}' /proc/$$$$/stat); \
	minutes=$$(awk -v a=$$start -v b=$$end -v t=$$(getconf CLK_TCK) 'BEGIN {printf "%.2f", (b - a) / t / 60}'); \
	printf '\n## %s (%s CPU minutes)\n\n' $* $$minutes > $@.part; \
	cat build/results/$*/spec/table.md >> $@.part; \
	mv $@.part $@

test: deps
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

sizing:
	$(PYTHON) -m sutarc.sizing

clean:
	rm -rf build
