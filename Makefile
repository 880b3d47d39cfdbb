CONFIG  := signoff/sutarc.toml
BENCHES := func idle sp_hi sp_lo bpd_loop pin_hi pin_lo
BENCH   ?= func
CORNER  ?= tt
PYTHON  ?= python3
DESIGN  := benches/design.toml
SWEEP_CORNERS ?= tt,ss_hot,ss_cold,ff_cold

.PHONY: deps results test sim sizing bpd_sweep main_sweep clean

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --root-user-action=ignore -r requirements.txt

# Whole amplifier at typical, one bench at a time: each bench's table and its
# CPU time go to build/results.md. signoff sim exits 1 when a row is missed,
# which is a result here; only a run that could not be made stops the job.
results: deps
	@mkdir -p build
	@echo "# Sutarc at tt (schematic)" > build/results.md
	@for bench in $(BENCHES); do \
	  start=$$(awk '{print $$14 + $$15 + $$16 + $$17}' /proc/$$$$/stat); \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 > build/results.$$bench.log 2>&1; \
	  status=$$?; [ $$status -le 1 ] || { cat build/results.$$bench.log; exit $$status; }; \
	  end=$$(awk '{print $$14 + $$15 + $$16 + $$17}' /proc/$$$$/stat); \
	  minutes=$$(awk -v a=$$start -v b=$$end -v t=$$(getconf CLK_TCK) 'BEGIN {printf "%.2f", (b - a) / t / 60}'); \
	  printf '\n## %s (%s CPU minutes)\n\n' $$bench $$minutes >> build/results.md; \
	  cat build/signoff/sutarc.sim.$$bench/spec/table.md >> build/results.md; \
	done
	@cat build/results.md

test: deps
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

sizing:
	$(PYTHON) -m sutarc.sizing

# Block sweeps at the sweep corners, for the cancellation and the model. Each
# corner's AM-AM and AM-PM tables are printed after the run.
bpd_sweep main_sweep:
	signoff sim $(DESIGN) $@ --corner $(SWEEP_CORNERS) -j 2
	@for corner in $$(echo $(SWEEP_CORNERS) | tr ',' ' '); do \
	  printf '\n## %s at %s (schematic)\n\n' $@ $$corner; \
	  cat build/signoff/design.sim.$@/spec/$@/$$corner/sweep.md; \
	done

clean:
	rm -rf build
