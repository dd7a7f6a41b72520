SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := ac thd noise idd channel

.PHONY: all build channel block test pytest signoff

all: channel

build:
	@echo "nothing to build: every block is simulated from its schematic"

channel:
	@for bench in $(MAIN_BENCHES); do $(SIGNOFF) sim signoff/kowsef.toml $$bench --corner tt || exit 1; done

# One block bench while designing, for example: make block BENCH=ccii_track CORNER=ss_hot
CORNER ?= tt
block:
	$(SIGNOFF) sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER)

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
