# Dartcol build
PDK ?= sky130A
export PDK_ROOT PDK

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists cosim layout test pattern crossings model-records plots clean

LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

all: netlists cosim layout

cosim: build/rtl/sequencer.vvp build/rtl/sequencer_warm.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $< 2>build/rtl/iverilog.log || { cat build/rtl/iverilog.log; exit 1; }

# The sequencer as it runs long after its start-up wait, for the idle bench
build/rtl/sequencer_warm.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Psequencer.WARMUP_REFRESHES=0 -o $@ $< 2>build/rtl/iverilog_warm.log \
	  || { cat build/rtl/iverilog_warm.log; exit 1; }

netlists: $(NETLISTS)

# Each leaf cell is netlisted as a subcircuit. The memory undo keeps parallel
# xschem runs from tripping over each other's undo files.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; exit 1; }

# Each drawn cell is typed out by its Magic script, run in build/layout so the
# script writes CELL.gds there.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
	  ../../$< </dev/null >$*.log 2>&1 || { cat $*.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $*.gds"; cat build/layout/$*.log; exit 1; }

# The main job: the 16-level CDS pattern at typical, at both gains
pattern: all
	signoff sim signoff/dartcol.toml cds_g1 --corner tt
	signoff sim signoff/dartcol.toml cds_g4 --corner tt

# The crossings of the specification's ranges that CI does not run, once, outside CI. Each
# block's shortest bench runs at every crossing, and signoff's own table of the run is kept in
# doc/crossings/ whatever it says, failures too.
CROSSING_BENCHES := ota_ac loop_ac cmfb_ac vocm_loop startup switches headroom settle cds_g1 cds_g4
CROSSING_CORNERS := ff_hot_low,ss_hot_high,ss_passive_low,ff_passive_high

crossings: all
	@mkdir -p doc/crossings
	-signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --out build/crossings >build/crossings.log 2>&1
	cp build/crossings.log doc/crossings/run.log
	cp build/crossings/spec/table.md doc/crossings/table.md

# Long records on the fitted model, outside CI: the model bench at every corner, then the
# 256-level sweep at both gains and 1000 dark rows at gain 4 on each corner's fit, kept in
# doc/model/ whatever they say.
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
comma := ,
empty :=
space := $(empty) $(empty)

model-records: all
	@mkdir -p doc/model
	-signoff sim signoff/dartcol.toml model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) \
	  --out build/model-records >build/model-records.log 2>&1
	cp build/model-records.log doc/model/model-run.log
	python3 model/records.py doc/model/records.md \
	  $(addprefix build/model-records/spec/model/,$(MODEL_CORNERS))

# Datasheet plots from the last `make test` run, and the layouts
plots: layout
	python3 doc/plots.py build/signoff/dartcol/spec doc/plots
	for cell in ota cmfb caparray; do \
	  $(PYTHON_EXE) layout/snapshot.py build/layout/$$cell.gds doc/layout-$$cell.png || exit 1; \
	done

# The test command: our own tests, then signoff on every configuration, then what stays open
test: all
	python3 -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# The sequencer through the kit's OpenROAD flow, in build/flow
.PHONY: flow
flow:
	bash flow/seq_flow.sh

clean:
	rm -rf build

# The sequencer's testbench and reset test in Icarus
.PHONY: seq
seq:
	sh tb/run_seq_tb.sh
