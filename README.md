# HONBIT

HONBIT is a 256-bit single-port SRAM macro, 16 rows by 16 columns read and
written as 4-bit words, for the sample buffer of a wearable sensor node. It is
built on IHP SG13G2 with sg13_lv devices only and is meant to hold, write and
read down to 0.75 V under mismatch, across 0.75 to 1.32 V and -20 to 85 C.

The bit cell is the 12T data-dependent feedback-cutting cell. Its pull-down
feet are gated by the bitlines, so a bitline driven low cuts the feedback of
the cell being written. Writes need WL (row) and WWL (column) together, reads
need RWL (row) and RGND (column), so the other words of an active row keep
their data and the array can be bit-interleaved: column `c` holds bit `c/4` of
word `c%4`. The single-ended read port is decoupled from the storage nodes.

Every access is self-timed by a transistor-level access timer and ends by
itself. The sequencer registers the request at the rising edge of `clk` and
sets an access register, which starts the timer; the timer's `done` clears it
at the end of the access, so back-to-back and repeated requests each start one
access. The sense point comes from a replica read column started by dummy row
and column drivers.

## Block diagram

```
             clk rst_n en we addr[5:0] din[3:0]
                          |
                  +---------------+   row_sel[15:0] word_sel[3:0] wdata[3:0]
                  | honbit_seq    |   wl wwl rwl rgnd pre sae (levels)
                  | (kit cells)   |-----------------------------------+
                  +---------------+                                   |
                     | vddd   ^ done      | start                     |
                     |        |           v                           v
                  +-------------+   +-----------------------------------------+
   row_sel -----> | honbit_     |   | honbit_timer: select, release, line,    |
                  | rowdrv x16  |<--| sense, end and restore phases from      |
                  | WL, RWL     |   | dummy drivers; replica read column      |
                  +-------------+   +-----------------------------------------+
                        |                  | wwlen rgnden wlen rel relw saen
                        v                  v
                  +--------------------------------+   +-------------------+
                  | 16 x 16 array of honbit_cell12t|<->| honbit_columns:   |
                  | (16 drawn tiles of 4 x 4)      |   | coldrv, wdrv,     |
                  +--------------------------------+   | pchg per column   |
                        | BL of 16 columns             +-------------------+
                        v
                  +--------------------------------+
   vref --------> | honbit_sa x4: StrongARM, four  |----> dout[3:0]
                  | pairs selected by word_sel     |
                  +--------------------------------+
```

## Results

The table below is the verdict of every row of `signoff/honbit.toml` in the
last full `signoff run` on a clean clone, written by `scripts/results_table.py`
from that run's report. The bit cell and the 4x4 tile are drawn and extracted in
every bench that holds them; the other blocks are schematics with estimated wire
loads, so the rows say "on the schematic". The model's rows are the model
against the extracted column. `signoff/pending` lists every open row with its
reason and best figure, and `doc/datasheet.rst` gives the macro's ports, pin
timing, operating conditions and plots.

<!-- results begin -->
<!-- results end -->

The drawn tile passes DRC, LVS and its read row in `signoff/honbit_tile.toml`
(SIGNOFF PASS). The CPU time of every bench is in the design review.

## Tools

The project needs the machine's `signoff` command, which is its sign-off: it
simulates the benches at the corners of `signoff/honbit.limits.toml` and holds
each figure to the specification. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`.

It also uses ngspice 45 with the kit's OSDI models, xschem, Yosys, Icarus
Verilog (for d_cosim and the sequencer's reset test), OpenROAD-flow-scripts
under `$FLOW_HOME`, Python 3 with pytest, and the IHP SG13G2 kit under
`$PDK_ROOT`.

## Use

`make sim` builds the cells and the sequencer and runs the checkerboard march
on the whole macro at the typical corner and 1.2 V, then prints what every read
returned against what was written. The run takes about 12 minutes of one core
(723 s of analysis in a run of `signoff sim` on 25 December 2026).

The checkout's path must be in lower case, because ngspice lowers the case of
the paths that it hands to the Icarus tester.

`make plots`, `make pins`, `make model-records` and `make crossings` run the
single simulations behind the datasheet's plots, its pin timing, the model's
records and the crossings of the ranges, outside CI, and write their results
into `doc/`. `make rules` measures the kit's latch-up tie distance and the space
beside wide metal lines on the drawn cell and tile with a script of the project's
own, and `make seq-tb` runs the sequencer's testbench around the model.

`make seq-routed` places and routes the sequencer with the stock
OpenROAD flow in `build/flow` and writes the routed netlist, with its clock tree
and port buffers, as a subckt of the kit's cells
(`build/flow/honbit_seq_routed.spice`). The transistor benches still run the
synthesised netlist.

`make test` builds everything, runs the unit tests, runs `signoff run` on every
configuration in `signoff/` and prints `signoff/pending`. `.ci/run` installs
what the project imports and calls `make test`.

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: bit cell, row and column drivers, write driver, precharge, sense amplifier, access timer |
| `layout/` | Magic Tcl scripts that draw the bit cell and the 4x4 tile, the script of the tile's PNG and the own measurement of two kit rules |
| `spice/` | SPICE levels: tile, array, column periphery, core, macro |
| `rtl/` | the sequencer in SystemVerilog |
| `flow/` | configuration, constraints and script of the sequencer's OpenROAD flow |
| `model/` | the real-number SystemVerilog model of the macro |
| `benches/` | ngspice decks, one per bench, the access-list tester, the march's Icarus top level and the model's testbenches |
| `tests/cases/` | access lists that the pattern benches play, and the model's typical parameters for the sequencer's testbench |
| `tests/faults/` | planted faults, each a patch that the sign-off applies to a copy |
| `crossings/` | configuration of the single runs outside CI: the crossings of the ranges and the pin timing |
| `honbit/` | the measurements that the benches' scripts make, with tests in `tests/` |
| `scripts/` | netlisting, synthesis and the generators of regular files |
| `signoff/` | configuration, locked limits and the list of open items |
| `doc/` | datasheet, model, design review, design notes, crossings and the plots |

The schematics, the core, column and macro levels and the benches are written
by hand. The tile and array are typed out by `scripts/gen_array.py` and the
`halfsel` bench by `scripts/gen_benches.py`; a unit test checks that each
equals its generator's output. `scripts/gen_checks.py` writes each pattern
bench's starting contents and measures from its access list into `build/`.
