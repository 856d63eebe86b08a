SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS := honbit_cell12t honbit_rowdrv honbit_coldrv honbit_wdrv honbit_pchg honbit_sa honbit_timer
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: plots pins rules all cells seq seq-routed benches layout sim test unit signoff pending crossings model-records seq-tb clean

all: cells seq seq-routed benches layout

cells: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: cells/%.sch scripts/xschem_netlist.sh
	scripts/xschem_netlist.sh $< $@

seq: build/seq/honbit_seq.spice

build/seq/honbit_seq.spice: rtl/honbit_seq.sv scripts/synth_seq.sh scripts/seq_spice.sh
	scripts/synth_seq.sh build/seq

# the sequencer placed and routed by the stock flow, with its clock tree, as a subckt of
# the kit's cells in the synthesised netlist's form; the transistor benches run this one
seq-routed: build/seq/honbit_seq_routed.spice

# the flow bench of signoff clears build/flow as it starts, so make runs its own copy
# of the flow in build/seq/flow
SEQ_FLOW := build/seq/flow
SEQ_FINAL := $(SEQ_FLOW)/results/ihp-sg13g2/honbit_seq/base/6_final.v

$(SEQ_FINAL): build/seq/honbit_seq.spice flow/run_flow.sh flow/config.mk flow/constraint.sdc \
  flow/make_tracks.tcl flow/fastroute.tcl flow/pin_clock.tcl flow/report.tcl
	flow/run_flow.sh $(SEQ_FLOW)

build/seq/honbit_seq_routed.spice: $(SEQ_FINAL) scripts/seq_spice.sh
	scripts/seq_spice.sh $< $@

# drawn bit cell and tile
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/honbit_tile4x4.gds

build/layout/honbit_tile4x4.gds: layout/honbit_tile4x4.tcl layout/honbit_cell12t.tcl
	mkdir -p build/layout
	rm -f build/layout/*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/honbit_tile4x4.tcl < /dev/null > magic.log 2>&1
	test -s build/layout/honbit_cell12t.gds && test -s $@

doc/honbit_tile4x4.png: build/layout/honbit_tile4x4.gds layout/honbit_png.py
	klayout -zz -r layout/honbit_png.py -rd gds=$< -rd png=$@

# the tester that plays an access list, and each pattern bench's starting contents and measures
CHECKS := march access clkhigh standby

benches: build/benches/honbit_tester.vvp build/benches/honbit_march_logic.vvp $(CHECKS:%=build/benches/%_checks.sp) \
  build/benches/leakage_checks.sp

build/benches/honbit_tester.vvp: benches/honbit_tester.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

build/benches/honbit_march_logic.vvp: benches/honbit_march_logic.sv benches/honbit_tester.sv rtl/honbit_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s honbit_march_logic -o $@ $^

build/benches/%_checks.sp: tests/cases/%.vec scripts/gen_checks.py
	@mkdir -p $(@D)
	python3 scripts/gen_checks.py $< $(CORE_$*) $(HELD_$*) >$@

# the block leakage bench holds the standby contents in a bare core
build/benches/leakage_checks.sp: tests/cases/standby.vec scripts/gen_checks.py
	@mkdir -p $(@D)
	python3 scripts/gen_checks.py $< xcore. >$@

CORE_march := xcore.
CORE_access := xdut.xcore.
CORE_clkhigh := xdut.xcore.
CORE_standby := xdut.xcore.
HELD_clkhigh := --held 3 4 5

# the typical-corner march, with what it wrote and read
sim: all
	signoff sim signoff/honbit.toml march --corner tt --at vdd=1.2 --out build/sim
	python3 -m honbit.march --report build/sim/spec/march/tt_vdd_1.2

# single runs at the crossings of the ranges, outside CI; results in doc/crossings.rst
crossings: all
	python3 scripts/run_crossings.py

# the datasheet's plots from single runs, outside CI; needs matplotlib
plots: all
	python3 scripts/plots.py

# setup and hold of the input pins at each corner, outside CI
pins: all
	python3 scripts/pin_timing.py

# the model's records at every corner and over supply and temperature, outside CI;
# results in doc/model_records.txt and doc/model_records.png
model-records: all
	python3 scripts/model_records.py -j 2
	$(MAKE) doc/model_records.png

doc/model_records.png: doc/model_records.txt scripts/model_plot.py
	python3 scripts/model_plot.py $< $@

# the sequencer's testbench around the model, as the seq_tb bench runs it
seq-tb:
	@mkdir -p build/seq_tb
	iverilog -g2012 -s seq_tb -o build/seq_tb/seq_tb.vvp benches/seq_tb.sv model/honbit_macro.sv rtl/honbit_seq.sv
	vvp -n build/seq_tb/seq_tb.vvp +params=tests/cases/model_tt.params

unit:
	python3 -m pytest -q tests

# the kit's latch-up tie distance and wide-metal spacing, measured on the drawn cells
rules: layout
	python3 layout/honbit_rules.py build/layout/honbit_cell12t.gds build/layout/honbit_tile4x4.gds

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: all unit rules signoff pending

clean:
	rm -rf build
