CONFIG  := signoff/sutarc.toml
BENCHES := func idle sp_hi sp_lo bpd_loop pin_hi pin_lo
BENCH   ?= func
CORNER  ?= tt
PYTHON  ?= python3
JOBS    ?= $(shell nproc)
DESIGN  := benches/design.toml
BLOCKS  := benches/blocks.toml
SWEEP_CORNERS ?= tt,ss_hot,ss_cold,ff_cold

.PHONY: deps results test unit sim sizing clean crossings stages bpd_sweep main_sweep two_tone drawing layout model_sweeps datasheet
CORE    := signoff/core.toml
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# signoff sim exits 1 on a missed row, which is a result in the design runs,
# but also on a failed run, so a run is judged by its status and by its
# summary lines. Call right after the signoff sim whose output went to LOG:
# $(call sim_ok,LOG,NAME).
sim_ok = status=$$?; \
  [ $$status -le 1 ] || { cat $(1); echo "$(2): signoff sim ended with status $$status ($(1))" >&2; exit 1; }; \
  failed=$$(grep -v '^row ' $(1) | grep -m 1 -e '; see ' -e '=none'); \
  [ -z "$$failed" ] || { echo "$(2): a run failed: $$failed" >&2; exit 1; }

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --root-user-action=ignore -r requirements.txt

# Whole amplifier at typical, every bench at once, on the extracted core of
# the drawn layout, which is built first. Each recipe reads its own shell's
# CPU ticks, which include the waited-for simulator. signoff sim exits 1
# when a row is missed, which is a result here; a bench that ends otherwise,
# gives no table, or leaves a row not measured fails the target with one line.
results: deps layout
	@rm -rf build/results build/results.md
	@$(MAKE) --no-print-directory -j $(JOBS) $(BENCHES:%=build/results/%.md)
	@echo "# Sutarc at tt (extracted core)" > build/results.md
	@for bench in $(BENCHES); do cat build/results/$$bench.md >> build/results.md; done
	@cat build/results.md

build/results/%.md:
	@mkdir -p build/results
	@start=$$(awk '{print $$14 + $$15 + $$16 + $$17}' /proc/$$$$/stat); \
	signoff sim $(CONFIG) $* --corner tt --samples 0 -j 1 --out build/results/$* > build/results/$*.log 2>&1; \
	status=$$?; table=build/results/$*/spec/table.md; \
	[ $$status -le 1 ] || { echo "results: $* ended with status $$status (build/results/$*.log)" >&2; exit 1; }; \
	[ -s $$table ] || { echo "results: $* gave no table (build/results/$*.log)" >&2; exit 1; }; \
	! grep -q 'not measured' $$table || \
	  { echo "results: $* left a row not measured ($$(grep -m 1 -o 'not measured: .*' build/results/$*.log))" >&2; exit 1; }; \
	end=$$(awk '{print $$14 + $$15 + $$16 + $$17}' /proc/$$$$/stat); \
	minutes=$$(awk -v a=$$start -v b=$$end -v t=$$(getconf CLK_TCK) 'BEGIN {printf "%.2f", (b - a) / t / 60}'); \
	printf '\n## %s (%s CPU minutes)\n\n' $* $$minutes > $@.part; \
	cat build/results/$*/spec/table.md >> $@.part; \
	mv $@.part $@

# CROSSINGS
# Each block's shortest bench once at the crossings, outside CI, as one
# signoff sim a group of benches and a corner, each with one simulator, so
# that JOBS bounds the simulators at once. The overdrive level is the
# available input at P1dB from pin_hi at ff_cold, plus 3 dB.
# doc/crossings.md is written from the runs at the end.
CROSS_short := func idle sp_hi sp_lo bpd_loop
CROSS_power := pin_hi pin_lo
CROSS_p1db := pin_hi
CROSS_range_mid := range_mid
CROSS_range_switch := range_switch
CROSS_overdrive := overdrive
CROSS_CORNERS := x_ss_bcs x_ff_wcs x_ff_hot_low x_sf x_fs

# Longest first, so that the range_switch runs start at once
CROSS_RUNS := range_switch.ss_cold range_switch.ff_cold p1db.ff_cold \
  power.x_ss_bcs power.x_ff_wcs $(CROSS_CORNERS:%=short.%) \
  range_mid.tt range_mid.ss_cold range_mid.ff_cold \
  overdrive.ff_cold overdrive.x_ff_wcs

crossings: deps layout
	@rm -rf build/crossings
	@mkdir -p build/crossings
	@commit=$$(git rev-parse --short HEAD 2>/dev/null) || { echo "crossings: not a git checkout, so the run can't name its commit" >&2; exit 1; }; \
	changes=$$(git status --porcelain -- . ':!doc/crossings.md' | grep -q . && echo uncommitted || echo none); \
	printf 'command = make crossings\ncommit = %s\nchanges = %s\ndate = %s\n' $$commit $$changes $$(date -u +%F) > build/crossings/source.txt
	@$(MAKE) --no-print-directory -j $(JOBS) $(CROSS_RUNS:%=build/crossings/%.log)
	$(PYTHON) -m sutarc.crossings build/crossings --out doc/crossings.md

build/crossings/overdrive.ff_cold.log build/crossings/overdrive.x_ff_wcs.log: build/crossings/overdrive.dbm

build/crossings/overdrive.dbm: build/crossings/p1db.ff_cold.log
	@$(PYTHON) -c 'import re, sys; text = open(sys.argv[1]).read(); \
	  found = [re.search(r"\b" + name + r"=([-0-9.e+]+)", text) for name in ("op1db_dbm", "gain_ss_db")]; \
	  sys.exit("crossings: no op1db_dbm or gain_ss_db in " + sys.argv[1]) if not all(found) else \
	  print(round(float(found[0].group(1)) - float(found[1].group(1)) + 1 + 3, 2))' $< > $@.part
	@mv $@.part $@

build/crossings/%.log:
	@mkdir -p build/crossings
	@signoff sim $(DESIGN) $(CROSS_$(basename $*)) --corner $(patsubst .%,%,$(suffix $*)) --samples 0 -j 1 \
	  $(if $(filter overdrive,$(basename $*)),--at pav_dbm=$$(cat build/crossings/overdrive.dbm)) \
	  --out build/crossings/$* > $@.part 2>&1; \
	$(call sim_ok,$@.part,crossings $*); \
	table=build/crossings/$*/spec/table.md; \
	[ -s $$table ] || { echo "crossings: $* gave no table ($@.part)" >&2; exit 1; }; \
	! grep -q 'not measured' $$table || { echo "crossings: $* left a row not measured ($@.part)" >&2; exit 1; }
	@mv $@.part $@

# DATASHEET
# The datasheet's plots in doc/plots/, from the benches on the extracted core
# at tt and ss_hot and from the model's sweeps, which model_sweeps writes
# into build/model/ (power_tt.csv, imd3_CORNER.csv, band_CORNER.csv) with
# the stages bench's runs beside them.
datasheet: deps layout model_sweeps
	@rm -rf build/datasheet
	@mkdir -p build/datasheet
	signoff sim $(CONFIG) sp_hi sp_lo pin_hi pin_lo --corner tt,ss_hot --samples 0 -j $(JOBS) --out build/datasheet/sim > build/datasheet/sim.log 2>&1; \
	  $(call sim_ok,build/datasheet/sim.log,datasheet)
	$(PYTHON) -m sutarc.datasheet --sim build/datasheet/sim --stages build/model/stages --model build/model --out doc/plots

test: deps layout
	$(PYTHON) -m pytest -q tests
	signoff run $(CORE)
	signoff run $(CONFIG)

# The unit tests alone: no layout, no simulator.
unit: deps
	$(PYTHON) -m pytest -q tests

# LAYOUT
# The core is drawn, then Magic's netlist of it (one transistor a finger) is
# joined back into the drawn cells for simulation. The layout fault rebuilds
# the drawing alone, because extraction stops where LVS does not match.
# The kit's PCell library writes its preprocessed modules under the temporary
# folder by name and deletes them after loading, so two KLayout runs at once
# (the faults' builds) each get a folder of their own.
drawing:
	@mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp klayout -zz -r layout/sutarc_core.py -rd out=build/layout -rd png=doc/layout.png

layout: drawing
	signoff extract $(CORE) sutarc_core
	$(PYTHON) -m sutarc.merge build/extracted/sutarc_core.spice ip/sutarc_core.spice sutarc_core build/layout/sutarc_core.spice

sim: deps layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

sizing:
	$(PYTHON) -m sutarc.sizing

# Voltage gain of each stage at 0.4, 1.7 and 2.8 GHz, one column a corner,
# on the extracted core
stages: deps layout
	signoff sim $(DESIGN) stages --corner $(SWEEP_CORNERS) -j 2
	$(PYTHON) -m sutarc.stages build/signoff/design.sim.stages/spec/stages $(SWEEP_CORNERS)

# Block sweeps at the sweep corners, for the cancellation and the model. They
# build the amplifier from its leaf blocks' schematics, so they run on a
# configuration of their own (benches/blocks.toml) and need no layout. Each
# corner's AM-AM and AM-PM tables are printed after the run.
bpd_sweep main_sweep: deps
	signoff sim $(BLOCKS) $@ --corner $(SWEEP_CORNERS) -j 2 --out build/blocks/$@
	@for corner in $$(echo $(SWEEP_CORNERS) | tr ',' ' '); do \
	  printf '\n## %s at %s (schematic)\n\n' $@ $$corner; \
	  cat build/blocks/$@/spec/$@/$$corner/sweep.md || exit 1; \
	done

# TWO TONES
# Two tones 1 MHz apart about 1.7 GHz on the extracted core at tt, each at
# TWO_TONE_DBM available. Unless the level is given, the model bench runs
# first and gives the level at which its total two-tone output is 6 dB below
# its P1dB.
TWO_TONE_DBM ?=

two_tone: deps layout
	@mkdir -p build/two_tone
	@level='$(TWO_TONE_DBM)'; \
	if [ -z "$$level" ]; then \
	  signoff sim $(CONFIG) model --corner tt -j 1 --out build/two_tone/model > build/two_tone/model.log 2>&1; \
	  $(call sim_ok,build/two_tone/model.log,two_tone); \
	  level=$$($(PYTHON) -c 'import re, sys; text = open(sys.argv[1]).read(); \
	    found = re.search(r"imd3_pav_tone_dbm=([-0-9.e+]+)", text); \
	    sys.exit("two_tone: no imd3_pav_tone_dbm in " + sys.argv[1]) if not found else \
	    print(round(float(found.group(1)), 2))' build/two_tone/model.log) || exit 1; \
	fi; \
	echo "two_tone: $$level dBm available a tone, extracted core at tt"; \
	signoff sim $(DESIGN) two_tone --corner tt -j 1 --at ptone_dbm=$$level --out build/two_tone/run > build/two_tone/run.log 2>&1; \
	$(call sim_ok,build/two_tone/run.log,two_tone); \
	cat build/two_tone/run.log

# MODEL SWEEPS
# The model bench and the stages bench at each corner, then the model's power
# sweep and two-tone at 1.7 GHz and its gain and P1dB across the band, as CSV
# files in build/model and tables on the terminal.
MODEL_CORNERS ?= tt,ss_hot

model_sweeps: deps layout
	@rm -rf build/model
	@mkdir -p build/model
	signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) -j 2 --out build/model/sim > build/model/sim.log 2>&1; \
	  $(call sim_ok,build/model/sim.log,model_sweeps)
	signoff sim $(DESIGN) stages --corner $(MODEL_CORNERS) -j 2 --out build/model/stages > build/model/stages.log 2>&1 || { cat build/model/stages.log; exit 1; }
	@grep -v '^row ' build/model/sim.log
	@for corner in $$(echo $(MODEL_CORNERS) | tr ',' ' '); do \
	  printf '\n# Model at %s (block sweeps of the extracted core)\n' $$corner; \
	  $(PYTHON) -m sutarc.model_sweeps build/model/sim/spec/model/$$corner build/model/stages/spec/stages/$$corner $$corner --out build/model || exit 1; \
	done

clean:
	rm -rf build
