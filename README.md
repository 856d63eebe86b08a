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

Every figure below comes from the last full `signoff run signoff/honbit.toml`
on a clean clone. The bit cell and the 4x4 tile are drawn and extracted in every
bench that holds them; the other blocks are schematics with estimated wire
loads, so the rows are marked as on the schematic. `signoff/pending` lists every
open row with its reason and best figure.

| Row | Figure | Limit | Result | State |
|---|---|---|---|---|
| `function_typical` | `march.errors`, tt, 1.2 V | 0 | 0 | met |
| `function_corners` | `access.errors`, every corner | 0 | 0 at tt and ff_hot; ss_cold, sf_cold and fs_hot stopped on `vref` | open |
| `function_low_supply` | `march.errors`, every corner, 0.75 V | 0 | 0 at ff_hot; the other four stopped at the end of an access | open |
| `write_trip_point` | `wtp.wtp_mv`, mean - 3 sigma | at least 100 mV | 14 of 150 samples stopped | open |
| `hold_snm` | `hold.hsnm_mv`, mean - 3 sigma, extracted cell | at least 70 mV | 256.6 (fs_hot) | met |
| `half_select_disturb` | `halfsel.disturb_pct` | at most 20% | 4 of 150 samples stopped | open |
| `read_access` | `read.read_ns`, ss_cold | at most 15 ns | 15.21 | open |
| `standby_leakage` | `standby.leak_na`, ff_hot, 0.75 V | at most 512 nA | 672.7 | open |
| `read_energy` | `march.read_energy_pj`, tt, 0.75 V | at most 1.5 pJ | no value (1.27 at ff_hot) | open |
| `write_energy` | `march.write_energy_pj`, tt, 0.75 V | at most 1.5 pJ | no value (0.92 at ff_hot) | open |
| `read_access_1v2` (stretch) | `read.read_ns`, tt, 1.2 V | at most 4 ns | 2.32 | met |
| `function_0v6` (stretch) | `access.errors`, tt, 0.6 V | 0 | 4 | printed |
| `clock_held_high` | `clkhigh.errors`, fs_hot and sf_cold at 85 C | 0 | 0 | met |
| `phase_nonoverlap` | `access.nonoverlap_ps` | at least 150 ps | 204.3 (ff_hot); three corners stopped | open |
| `sense_margin` | `read.sense_margin_ps` | at least 100 ps | 1431 (ff_hot) | met |
| `sense_swing` | `read.swing_mv` | at least 90 mV | 143.7 (sf_cold) | met |
| `sampled_read` | `sampled_read.errors`, 30 samples, ss_cold and sf_cold | 0 | 2 of 60 samples stopped | open |

Block leakage at ff, 0.75 V and 85 C (`leakage` and `standby`, stretch rows
against the architecture's budget): array 129.3 nA (160), drivers with write
drivers and precharge 207.1 (60), sense amplifiers 20.8 (20), timer 53.8 (30),
sequencer 261.8 (230). The drawn tile passes DRC, LVS and its read row in
`signoff/honbit_tile.toml` (SIGNOFF PASS).

The real-number model of the macro and the sequencer's testbench around it are
described in `doc/model.rst`, with the model's agreement with the extracted
column at every corner and its records over supply and temperature
(`make model-records`). The sequencer's reset test and flow and the datasheet
are not built yet and stand open. The whole CI takes about 44 minutes of wall
time and 300 CPU-minutes on 8 cores, over its budget of 180; the CPU time of
every bench is in the design review.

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
returned against what was written. The run takes about 25 minutes of one core
(1445 s in the last full run), over the 15 minutes that it is meant to take.

The checkout's path must be in lower case, because ngspice lowers the case of
the paths that it hands to the Icarus tester.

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
| `layout/` | Magic Tcl scripts that draw the bit cell and the 4x4 tile, and the script of the tile's PNG |
| `spice/` | SPICE levels: tile, array, column periphery, core, macro |
| `rtl/` | the sequencer in SystemVerilog |
| `flow/` | configuration, constraints and script of the sequencer's OpenROAD flow |
| `model/` | the real-number SystemVerilog model of the macro |
| `benches/` | ngspice decks, one per bench, the access-list tester, the march's Icarus top level and the model's testbenches |
| `tests/cases/` | access lists that the pattern benches play, and the model's typical parameters for the sequencer's testbench |
| `tests/faults/` | planted faults, each a patch that the sign-off applies to a copy |
| `crossings/` | configuration of the single runs at the crossings of the ranges |
| `honbit/` | the measurements that the benches' scripts make, with tests in `tests/` |
| `scripts/` | netlisting, synthesis and the generators of regular files |
| `signoff/` | configuration, locked limits and the list of open items |
| `doc/` | design review and design notes |

The schematics, the core, column and macro levels and the benches are written
by hand. The tile and array are typed out by `scripts/gen_array.py` and the
`halfsel` bench by `scripts/gen_benches.py`; a unit test checks that each
equals its generator's output. `scripts/gen_checks.py` writes each pattern
bench's starting contents and measures from its access list into `build/`.
