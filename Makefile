SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := ac thd track loop noise idd channel
CORNERS := tt,ss_cold,ss_hot,ff_cold

.PHONY: all build picture channel block overdrive test pytest signoff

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
overdrive: build
	@mkdir -p build; $(SIGNOFF) sim benches/records.toml overdrive --corner $(CORNERS) --samples 0 \
	  --out build/overdrive > build/overdrive.log 2>&1; code=$$?; cat build/overdrive.log; \
	  [ $$code = 0 ] && ! grep -q "not measured" build/overdrive.log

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
