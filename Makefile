PYTHON ?= python3
CORNER ?= tt
BENCH ?= pattern
CONFIG := signoff/saurel.toml
CROSSINGS := signoff/crossings/saurel_crossings.toml
CROSSING_CORNERS := ss_cold ff_hot_1v62 ss_cold_low_rc ff_hot_high_rc
# signoff/saurel.toml gives the column this layout, so every bench needs it
LAYOUT := build/layout/saurel_column.gds

.PHONY: all models bench pattern test signoff macro levels crossings layout power-split clean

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
bench: models macro $(LAYOUT)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim-$(BENCH)-$(CORNER)

# the main job: the pattern written and read at typical
pattern: models macro $(LAYOUT)
	signoff sim $(CONFIG) pattern --corner tt --out build/sim-pattern-tt

# pytest, then sign-off of every configuration
test: models macro $(LAYOUT)
	$(PYTHON) -m pytest -q
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# each block's shortest bench once at the crossings of the specification's ranges, outside CI
# access runs at the corner's own temperature in place of its row's 0 and 70 C, and the whole-macro
# level runs go one at a time because each holds about 2 GB
# the last runs hold read_access at the code that production trim programs at ss (22) and three codes either
# side of it at the two slow crossings, and take the latch's resolution against its input common mode
crossings: models macro $(LAYOUT)
	@mkdir -p build/crossings; status=0; \
	for corner in $(CROSSING_CORNERS); do \
	  case $$corner in ss_*) temp=0 ;; *) temp=70 ;; esac; \
	  for bench in ladder readsource offset access trip levels; do \
	    case $$bench in offset) extra="--samples 0" ;; access) extra="--at temp=$$temp" ;; *) extra="" ;; esac; \
	    echo "signoff sim $(CROSSINGS) $$bench --corner $$corner $$extra -j 2 --out build/crossings/$$bench-$$corner"; \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner $$extra -j 2 --out build/crossings/$$bench-$$corner \
	      > build/crossings/$$bench-$$corner.log 2>&1 || status=1; \
	    tail -n 12 build/crossings/$$bench-$$corner.log; \
	  done; \
	done; \
	for run in "access --corner ss_cold_low_rc --at temp=0 --at code=19,22,25" "access --corner ss_cold --at temp=0 --at code=19,25" \
	    "offset --corner ss_cold_low_rc --samples 0 --at rescm=0.95,1.05,1.3"; do \
	  set -- $$run; name=$$1_$$(case $$1 in access) echo code ;; *) echo cm ;; esac)-$$3; \
	  echo "signoff sim $(CROSSINGS) $$run -j 2 --out build/crossings/$$name"; \
	  signoff sim $(CROSSINGS) $$run -j 2 --out build/crossings/$$name > build/crossings/$$name.log 2>&1 || status=1; \
	  grep '^row\|^access\|^offset' build/crossings/$$name.log; \
	done; \
	exit $$status

signoff: models macro $(LAYOUT)
	signoff run $(CONFIG)

# the power row's split by block, which reads devices inside the column and so runs on the schematic
power-split: models macro $(LAYOUT)
	signoff sim signoff/schematic/saurel_schematic.toml power_split --corner tt --schematic --out build/power-split

# the drawn column, written to build/layout
layout: $(LAYOUT)

$(LAYOUT): layout/saurel_column.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/saurel_column.tcl > build/layout.log 2>&1

$(CURDIR)/build/extracted/saurel_column.spice: $(LAYOUT) cells/saurel_column.spice cells/saurel_bitcell.spice cells/saurel_precharge.spice cells/saurel_sa.spice
	signoff extract signoff/saurel_column.toml saurel_column

# records too long for CI, on the real-number model (doc/records/)
# each model file comes from block runs on RECORD_NETLIST, the extracted column unless another is given
RECORDS := build/records
RECORD_NETLIST ?= $(CURDIR)/build/extracted/saurel_column.spice
RECORD_JOBS ?= 2
# the margin bench's run folders of a whole signoff run, whose 20 samples give the cells' spread
SAUREL_MARGIN_RUNS ?= build/signoff/saurel/spec/margin

.PHONY: model-hold model-trim

$(RECORDS)/params_ff_hot_100us.txt: saurel/modelruns.py $(RECORD_NETLIST) build/models/tt.spice
	mkdir -p $(RECORDS)
	SIGNOFF_NETLIST=$(RECORD_NETLIST) $(PYTHON) -m saurel.records params $@ ff_hot --hold 100e-6

$(RECORDS)/params_trim_%.txt: saurel/modelruns.py $(RECORD_NETLIST) build/models/tt.spice
	mkdir -p $(RECORDS)
	SIGNOFF_NETLIST=$(RECORD_NETLIST) $(PYTHON) -m saurel.records params $@ trim_$*

# window and worst margin against hold time at ff_hot, 1 to 100 us
model-hold: $(RECORDS)/params_ff_hot_100us.txt
	$(PYTHON) -m saurel.records hold $< $(RECORDS)/model_hold.txt
	$(PYTHON) doc/plots/records.py hold $(RECORDS)/model_hold.txt doc/plots/model_hold.png

# production trim of 1000 parts with cell and latch mismatch
model-trim: $(RECORDS)/params_ff_hot_100us.txt $(RECORDS)/params_trim_one.txt $(RECORDS)/params_trim_zero.txt
	SAUREL_MARGIN_RUNS=$(SAUREL_MARGIN_RUNS) $(PYTHON) -m saurel.records trim $^ $(RECORDS)/model_trim.txt --jobs $(RECORD_JOBS)
	$(PYTHON) doc/plots/records.py trim $(RECORDS)/model_trim.txt doc/plots/model_trim.png

clean:
	rm -rf build
