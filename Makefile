SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := ac thd track loop noise offset idd channel tempco
CORNERS := tt,ss_cold,ss_hot,ff_cold
SPICE_JOBS ?= 2
CROSSINGS := ss_cold_low_rc,ff_hot_low_rc,ff_hot_high_rc,ss_hot_low_rc
CROSSING_BENCHES := ccii_track ccii_vi_track ccii_loop bias_compliance follower_dc follower_loop loop tempco

.PHONY: all build picture channel block headroom overdrive crossings temperature plots split spread handover yield-runs yield test pytest signoff

all: channel

# LAYOUT
# Both conveyors are drawn from the kit's generators by layout/ccii.tcl, with sizes read from
# their schematics; bias and follower stay schematics.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
build: build/layout/ccii.gds build/layout/ccii_vi/ccii_vi.gds

build/layout/ccii.gds: layout/ccii.tcl circuits/ccii.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ccii.tcl > build/layout/magic.log 2>&1 \
	  || { tail -n 20 build/layout/magic.log; exit 1; }
	@tail -n 1 build/layout/magic.log
	@test -s build/layout/ccii.gds

build/layout/ccii_vi/ccii_vi.gds: layout/ccii_vi.tcl layout/ccii.tcl circuits/ccii_vi.spice
	@mkdir -p build/layout/ccii_vi
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ccii_vi.tcl > build/layout/ccii_vi/magic.log 2>&1 \
	  || { tail -n 20 build/layout/ccii_vi/magic.log; exit 1; }
	@tail -n 1 build/layout/ccii_vi/magic.log
	@test -s build/layout/ccii_vi/ccii_vi.gds

# The picture in doc/ is committed, so it is redrawn by hand after a layout change.
# PYTHON_EXE must have the klayout module.
picture: build
	$(PYTHON_EXE) layout/render.py build/layout/ccii.gds doc/ccii_layout.png

# MAIN BENCHES AT TYPICAL
# Every figure is printed as its bench finishes, met or not. Mismatch samples are left out, and
# the target fails only when a bench gives no value.
# signoff prints a run's figures only when all its benches are done, so each bench runs on its
# own, all at once, and its lines appear as it finishes.
channel: build
	@rm -rf build/channel; mkdir -p build/channel; \
	for bench in $(MAIN_BENCHES); do \
	  ( $(SIGNOFF) sim signoff/kowsef.toml $$bench --corner tt --samples 0 -j 1 --out build/channel/$$bench \
	      > build/channel/$$bench.log 2>&1; echo $$? > build/channel/$$bench.code; \
	    grep -v "^Not a sign-off" build/channel/$$bench.log ) & \
	done; wait; status=0; \
	for bench in $(MAIN_BENCHES); do \
	  [ "$$(cat build/channel/$$bench.code)" = 0 ] || status=1; \
	  grep -q "not measured" build/channel/$$bench/spec/table.md && status=1; \
	done; tail -n 1 build/channel/ac.log; exit $$status

# One block bench while designing, for example: make block BENCH=ccii_track CORNER=ss_hot
CORNER ?= tt
block:
	$(SIGNOFF) sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER)

# Saturation margins and X quiescent current of both conveyor cells with the bias block, at the four
# corners and at two bias currents. The rows are stretch rows, so the target fails only when a
# figure is missing.
headroom:
	@mkdir -p build; $(SIGNOFF) sim benches/blocks/blocks.toml ccii_headroom ccii_vi_headroom follower_headroom --corner $(CORNERS) \
	  --samples 0 -j 2 --out build/headroom > build/headroom.log 2>&1; \
	  grep -E "^row (ccii|bias|follower)" build/headroom.log; tail -n 1 build/headroom.log; \
	  test -s build/headroom/spec/values.csv && ! grep -q "not measured" build/headroom/spec/table.md

# RECORDS
# Each record prints its table for doc/notes, typed out by doc/records_table.py from the run folders.
overdrive: build
	@mkdir -p build; $(SIGNOFF) sim benches/records.toml overdrive --corner $(CORNERS) --samples 0 -j $(SPICE_JOBS) \
	  --out build/overdrive; code=$$?; \
	  $(PYTHON) doc/records_table.py overdrive build/overdrive/spec > build/overdrive.md || code=1; \
	  cat build/overdrive.md; [ $$code = 0 ] && ! grep -q "not measured" build/overdrive/spec/table.md

# Each block's shortest bench at the crossings of the specification's ranges, with the
# res_xhigh_po coefficient restored. signoff exits non-zero on a missed row, which is a
# result here, so the target fails only when the table lacks a figure.
crossings: build
	@mkdir -p build; $(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	  --out build/crossings; \
	  $(PYTHON) doc/records_table.py crossings build/crossings/spec > build/crossings.md; code=$$?; \
	  cat build/crossings.md; [ $$code = 0 ] && ! grep -q "not measured" build/crossings/spec/table.md

# Cutoff, Q and gain of the tempco bench over 0 to 70 C at typical process. A missed row is a
# result here, so the target fails only when the table lacks a figure.
TEMPERATURES := 0,10,20,30,40,50,60,70
temperature: build
	@mkdir -p build; $(SIGNOFF) sim signoff/kowsef.toml tempco --corner tt --samples 0 --at temp=$(TEMPERATURES) \
	  --out build/temperature; \
	  $(PYTHON) doc/plots.py --table --temperature build/temperature

# MISMATCH STUDIES
# The thd bench on the 30 fixed seeds at typical with mismatch in one group of devices at a time,
# on the schematic. Each group runs in its own copy of the netlists under build/split.
split:
	$(PYTHON) benches/split.py --jobs 4 --out build/split | tee build/split.md

# Points of the channel and bounds without one block's mismatch against the noise, supply, loop and
# cutoff limits, on the schematic. Each point runs in its own copy of the netlists under build/trade,
# and POINTS=baseline,vi_ideal runs some of them. The table lists every point with complete runs.
POINTS ?=
.PHONY: trade
trade:
	@mkdir -p build; $(PYTHON) benches/trade.py --jobs 3 --out build/trade $(if $(POINTS),--points $(POINTS)) \
	  > build/trade.md; code=$$?; cat build/trade.md; exit $$code

# Copy errors of one conveyor and the thd bench on the same seeds, schematic beside extracted.
spread: build
	$(PYTHON) benches/spread.py --jobs 4 --out build/spread | tee build/spread.md

# The driver follower's output error and the V-I conveyor's X-to-Y error over the swing on the 30
# fixed seeds at typical, on the schematic, with the sigma of each change across the swing printed
# beside the offset sigma at vdd/2. Their rows are stretch rows, so the target fails only when a
# figure is missing.
handover:
	@mkdir -p build; $(SIGNOFF) sim benches/blocks/blocks.toml follower_handover ccii_vi_handover --corner tt \
	  --samples 30 -j 2 --out build/handover > build/handover.log 2>&1; \
	  grep -E "^row (follower|ccii_vi)_handover" build/handover.log; tail -n 1 build/handover.log; \
	  test -s build/handover/spec/values.csv && ! grep -q "not measured" build/handover/spec/table.md

# DATASHEET PLOTS
# Drawn into doc/plots/ from the last sign-off run, the temperature run, the records and the yield.
plots:
	$(PYTHON) doc/plots.py build/signoff/kowsef/spec build/records --temperature build/temperature \
	  --yield-run build/yield --out doc/plots

# LONG RECORDS ON THE MODEL
# The model and noise benches at typical give the parameters and the output noise density.
# Both records then run on the model alone, and their results go to build/records.
records-runs: build
	@mkdir -p build/records; $(SIGNOFF) sim signoff/kowsef.toml model noise --corner tt --samples 0 \
	  --out build/records/runs; \
	  ! grep -q "not measured" build/records/runs/spec/table.md

spectrum: records-runs
	$(PYTHON) model/records.py spectrum --runs build/records/runs/spec --out build/records \
	  | tee build/records/spectrum.txt

dynamic-range: records-runs
	$(PYTHON) model/records.py dynamic-range --runs build/records/runs/spec --out build/records --jobs 4 \
	  | tee build/records/dynamic-range.txt

# MISMATCH SAMPLES ON THE MODEL
# The model bench at typical gives the nominal parameters, and the copy, follower and converter
# benches on the 30 fixed seeds give the spreads, with both conveyors extracted. The hand-over deck
# reads the V-I conveyor's tail currents by device, which only the schematic names, so it runs on
# the schematic as a check of the converter bench. The transistors' thd bench runs without mismatch
# at each amplitude of the sweep for the nominal harmonics, and once more alone at 1 Vpp for the
# time of one transistor run, which a mismatch sample takes as well. The model then runs
# YIELD_SAMPLES samples drawn with YIELD_SEED at each amplitude, and the bootstrap takes
# YIELD_REPLICATES resamples of the block samples with YIELD_DRAWS model draws each. A missed row
# is a result here, so the runs fail only when a table lacks a figure.
YIELD_SAMPLES ?= 200
YIELD_SEED ?= 1
YIELD_REPLICATES ?= 2000
YIELD_DRAWS ?= 1000
YIELD_AMPLITUDES ?= 0.05,0.075,0.1,0.125,0.15,0.2,0.25,0.375,0.5,0.75,1.0
MODEL_JOBS ?= 3
YIELD_PEAKS = $(shell $(PYTHON) -c "print(','.join(f'{float(a) / 2:g}' for a in '$(YIELD_AMPLITUDES)'.split(',')))")
YIELD_INPUTS = --runs build/yield/model/spec --mismatch build/yield/mismatch/spec --handover build/yield/handover/spec

yield-runs: build
	@rm -rf build/yield; mkdir -p build/yield; \
	  $(SIGNOFF) sim signoff/kowsef.toml model --corner tt --samples 0 -j 1 --out build/yield/model \
	    > build/yield/model.log 2>&1; \
	  $(SIGNOFF) sim benches/model/mismatch.toml copy follower converter --corner tt --samples 30 -j $(SPICE_JOBS) \
	    --out build/yield/mismatch > build/yield/mismatch.log 2>&1; \
	  $(SIGNOFF) sim benches/model/mismatch.toml handover --corner tt --samples 30 -j $(SPICE_JOBS) --schematic \
	    --out build/yield/handover > build/yield/handover.log 2>&1; \
	  $(SIGNOFF) sim signoff/kowsef.toml thd --corner tt --samples 0 -j $(SPICE_JOBS) --at amplitude=$(YIELD_PEAKS) \
	    --out build/yield/floor > build/yield/floor.log 2>&1; \
	  start=$$(date +%s); \
	  $(SIGNOFF) sim signoff/kowsef.toml thd --corner tt --samples 0 -j 1 --out build/yield/transistor \
	    > build/yield/transistor.log 2>&1; \
	  echo $$(( $$(date +%s) - start )) > build/yield/transistor_seconds; \
	  for run in model mismatch handover floor transistor; do \
	    test -f build/yield/$$run/spec/table.md && ! grep -q "not measured" build/yield/$$run/spec/table.md \
	      || { echo "yield: no figures in build/yield/$$run (see build/yield/$$run.log)"; exit 1; }; \
	  done

# numpy's own threads are held to one, so the target keeps to its share of the machine.
yield: yield-runs
	@export OPENBLAS_NUM_THREADS=1; \
	  $(PYTHON) model/mismatch.py samples $(YIELD_INPUTS) --count $(YIELD_SAMPLES) --seed $(YIELD_SEED) \
	    --jobs $(MODEL_JOBS) --amplitudes $(YIELD_AMPLITUDES) --out build/yield/samples \
	    --transistor-sample-s $$(cat build/yield/transistor_seconds) > build/yield/samples.txt \
	  && $(PYTHON) model/mismatch.py yield $(YIELD_INPUTS) --pool build/yield/samples/pool.npz \
	    --floor build/yield/floor/spec --replicates $(YIELD_REPLICATES) --draws $(YIELD_DRAWS) --seed $(YIELD_SEED) \
	    --out build/yield > build/yield/bootstrap.txt; code=$$?; \
	  cat build/yield/samples.txt build/yield/bootstrap.txt > build/yield/yield.txt; cat build/yield/yield.txt; exit $$code

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests --basetemp=build/pytest

signoff:
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; code=$$?; \
	  cat build/$$(basename $$config .toml).signoff.log; \
	  last=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$code = 0 ] || status=1 ;; *) status=1 ;; esac; \
	done; exit $$status
