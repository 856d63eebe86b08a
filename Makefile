SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS := honbit_cell12t honbit_rowdrv honbit_coldrv honbit_wdrv honbit_pchg honbit_sa honbit_timer
CONFIGS := $(wildcard signoff/*.toml)
GENERATED := spice/honbit_tile4x4.sp spice/honbit_array.sp benches/march.sp benches/access.sp

.PHONY: all cells seq sim test unit signoff pending clean

all: cells seq

cells: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: cells/%.sch scripts/xschem_netlist.sh
	scripts/xschem_netlist.sh $< $@

seq: build/seq/honbit_seq.spice build/seq/honbit_seq.vvp

build/seq/honbit_seq.spice: rtl/honbit_seq.sv scripts/synth_seq.sh
	scripts/synth_seq.sh build/seq

build/seq/honbit_seq.vvp: rtl/honbit_seq.sv scripts/build_seq_vvp.sh
	scripts/build_seq_vvp.sh build/seq

# the typical-corner march, with what it wrote and read
sim: all
	signoff sim signoff/honbit.toml march --corner tt --at vdd=1.2 --out build/sim
	python3 -m honbit.march --report build/sim/spec/march/tt_vdd_1.2/run.log benches/march.sp

unit:
	python3 -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: all unit signoff pending

clean:
	rm -rf build
