PYTHON ?= python3
CORNER ?= tt
BENCH ?= pattern
CONFIG := signoff/saurel.toml

.PHONY: all models bench pattern test signoff macro levels clean

all: pattern

# one model file a corner, cut from the installed kit
models: build/models/tt.spice

build/models/tt.spice: saurel/corners.py signoff/saurel.limits.toml
	$(PYTHON) -m saurel.corners

cells/saurel_macro.spice: cells/make_macro.py
	$(PYTHON) cells/make_macro.py

benches/pattern.sp: saurel/pattern.py
	$(PYTHON) -m saurel.pattern deck $@

macro: cells/saurel_macro.spice benches/pattern.sp

# one bench at one corner, e.g. make bench BENCH=ladder CORNER=ss_cold
bench: models macro
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim-$(BENCH)-$(CORNER)

# the main job: the pattern written and read at typical
pattern: models macro
	signoff sim $(CONFIG) pattern --corner tt --out build/sim-pattern-tt

# pytest, then sign-off of every configuration
test: models macro
	$(PYTHON) -m pytest -q
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

signoff: models macro
	signoff run $(CONFIG)

clean:
	rm -rf build
