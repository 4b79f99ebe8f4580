# Gurtick: builds the logic, runs the benches and the sign-off.
# make            build everything that is built from source (the synthesised logic)
# make test       the README's test command: pytest, then signoff run on every configuration
# make typical    the whole macro at the typical corner (the typical bench)
# make trim CORNER=typical|slow|fast   trim search on transistors, recorded in trim/codes.csv
# make tables     gm/ID and delay tables of the sg13_lv devices (tables/)
# make noise      jitter estimate of a ring stage from .noise, and the noise-energy trade
# make lsb, make conv   the long benches (several core-hours), not run in CI
# make shrink-curve CORNER=typical|slow|fast [SHRINK_CODES=0,16,31,trim]   shrink per pass against width, outside CI
SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= typical
CORNERS ?= typical,slow,fast
SHRINK_CODES ?= 0,16,31
COMMA := ,

.PHONY: all logic test pytest signoff typical trim lsb conv shrink-curve tables noise model layout clean

all: logic

logic:
	bash tools/synth/synth.sh build/logic

pytest: logic
	$(PYTHON) -m pytest -q tests

signoff: logic
	@set -e; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; signoff run $$cfg; \
	done

test: pytest signoff

typical: logic
	signoff sim signoff/gurtick.toml typical --corner typical

trim: logic
	signoff sim signoff/gurtick.toml trim --corner $(CORNER) --out build/signoff/trim-$(subst $(COMMA),-,$(CORNER))

shrink-curve:
	SHRINK_CODES=$(SHRINK_CODES) signoff sim signoff/gurtick.toml shrink_curve --corner $(CORNER) --out build/signoff/shrink-curve-$(CORNER)

tables:
	$(PYTHON) tools/tables.py

# the long benches, outside CI; their figures are recorded in README.md
lsb conv: logic
	GURTICK_LONG=1 signoff sim signoff/gurtick.toml $@ --corner $(CORNERS) --out build/signoff/$@-long

noise:
	$(PYTHON) tools/ring_noise.py --corner typical

model layout:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
