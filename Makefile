SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := ac thd track loop noise offset idd channel tempco
CORNERS := tt,ss_cold,ss_hot,ff_cold
CROSSINGS := ss_cold_low_rc,ff_hot_low_rc,ff_hot_high_rc,ss_hot_low_rc
CROSSING_BENCHES := ccii_track ccii_loop bias_compliance follower_dc follower_loop loop tempco

.PHONY: all build picture channel block overdrive crossings temperature plots test pytest signoff

all: channel

# LAYOUT
# The conveyor is drawn from the kit's generators by layout/ccii.tcl, with sizes read from
# circuits/ccii.spice; bias and follower stay schematics.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
build: build/layout/ccii.gds

build/layout/ccii.gds: layout/ccii.tcl circuits/ccii.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ccii.tcl > build/layout/magic.log 2>&1 \
	  || { tail -n 20 build/layout/magic.log; exit 1; }
	@tail -n 1 build/layout/magic.log
	@test -s build/layout/ccii.gds

# The picture in doc/ is committed, so it is redrawn by hand after a layout change.
# PYTHON_EXE must have the klayout module.
picture: build
	$(PYTHON_EXE) layout/render.py build/layout/ccii.gds doc/ccii_layout.png

# MAIN BENCHES AT TYPICAL
# Every figure is printed, met or not. Mismatch samples are left out, and the target fails
# only when a bench gives no value.
channel: build
	@mkdir -p build; $(SIGNOFF) sim signoff/kowsef.toml $(MAIN_BENCHES) --corner tt --samples 0 \
	  --out build/channel > build/channel.log 2>&1; code=$$?; cat build/channel.log; \
	  [ $$code = 0 ] && ! grep -q "not measured" build/channel.log

# One block bench while designing, for example: make block BENCH=ccii_track CORNER=ss_hot
CORNER ?= tt
block:
	$(SIGNOFF) sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER)

# RECORDS
# Each record prints its table for doc/notes, typed out by doc/records_table.py from the run folders.
overdrive: build
	@mkdir -p build; $(SIGNOFF) sim benches/records.toml overdrive --corner $(CORNERS) --samples 0 \
	  --out build/overdrive > build/overdrive.log 2>&1; code=$$?; cat build/overdrive.log; \
	  $(PYTHON) doc/records_table.py overdrive build/overdrive/spec > build/overdrive.md || code=1; \
	  cat build/overdrive.md; [ $$code = 0 ] && ! grep -q "not measured" build/overdrive.log

# Each block's shortest bench at the crossings of the specification's ranges, with the
# res_xhigh_po coefficient restored. signoff exits non-zero on a missed row, which is a
# result here, so the target fails only when the table lacks a figure.
crossings: build
	@mkdir -p build; $(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	  --out build/crossings > build/crossings.log 2>&1; cat build/crossings.log; \
	  $(PYTHON) doc/records_table.py crossings build/crossings/spec > build/crossings.md; code=$$?; \
	  cat build/crossings.md; [ $$code = 0 ] && ! grep -q "not measured" build/crossings.log

# Cutoff, Q and gain of the tempco bench over 0 to 70 C at typical process. A missed row is a
# result here, so the target fails only when the table lacks a figure.
TEMPERATURES := 0,10,20,30,40,50,60,70
temperature: build
	@mkdir -p build; $(SIGNOFF) sim signoff/kowsef.toml tempco --corner tt --samples 0 --at temp=$(TEMPERATURES) \
	  --out build/temperature > build/temperature.log 2>&1; cat build/temperature.log; \
	  $(PYTHON) doc/plots.py --table --temperature build/temperature

# DATASHEET PLOTS
# Drawn into doc/plots/ from the last sign-off run, the temperature run and the records.
plots:
	$(PYTHON) doc/plots.py build/signoff/kowsef/spec build/records --temperature build/temperature --out doc/plots

# LONG RECORDS ON THE MODEL
# The model and noise benches at typical give the parameters and the output noise density.
# Both records then run on the model alone, and their results go to build/records.
records-runs: build
	@mkdir -p build/records; $(SIGNOFF) sim signoff/kowsef.toml model noise --corner tt --samples 0 \
	  --out build/records/runs > build/records/runs.log 2>&1; cat build/records/runs.log; \
	  ! grep -q "not measured" build/records/runs.log

spectrum: records-runs
	$(PYTHON) model/records.py spectrum --runs build/records/runs/spec --out build/records \
	  | tee build/records/spectrum.txt

dynamic-range: records-runs
	$(PYTHON) model/records.py dynamic-range --runs build/records/runs/spec --out build/records --jobs 4 \
	  | tee build/records/dynamic-range.txt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; code=$$?; \
	  cat build/$$(basename $$config .toml).signoff.log; \
	  last=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$code = 0 ] || status=1 ;; *) status=1 ;; esac; \
	done; exit $$status
