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
loads, so the Netlist column says "schematic". It says "configured" where the
sign-off ran only the configured netlists (the bit cell's hold bench, the logic
benches and the flow), and "patched copy" for a planted fault. The model's rows are the model
against the extracted column. `signoff/pending` lists every open row with its
reason and best figure, and `doc/datasheet.rst` gives the macro's ports, pin
timing, operating conditions and plots.

<!-- results begin -->
Verdict of the CI run of commit bf7ba77 on 25 December 2026 (a clean clone, bash .ci/run): OPEN.

| Row | Status | Netlist | Result |
|---|---|---|---|
| `function_typical` | pass | schematic | 0 bits (at most 0) at tt |
| `function_corners` | pass | schematic | 0 bits (at most 0) at tt; 5 values from 0 to 0 |
| `function_low_supply` | pass | schematic | 0 bits (at most 0) at tt vdd=0.75; 5 values from 0 to 0 |
| `write_trip_point` | pass | schematic | 137.9453 mV (at least 100) at ss_cold vdd=0.75, 3sigma of 30 samples; 10 values from 137.95 to 349.55 |
| `hold_snm` | pass | configured | 256.6364 mV (at least 70) at fs_hot vdd=0.75, 3sigma of 30 samples; 10 values from 256.64 to 349.04 |
| `half_select_disturb` | pass | schematic | 6.396 % of VDD (at most 20) at ss_cold sample 18; 150 values from 4.406 to 6.396 |
| `read_access` | pass | schematic | 14.01 ns (at most 15) at ss_cold temp=-20 vdd=0.75 |
| `standby_leakage` | fail | schematic | 647.9 nA (at most 512) at ff_hot temp=85 vdd=0.75 |
| `read_energy` | pass | schematic | 1.087 pJ (at most 1.5) at tt vdd=0.75 |
| `write_energy` | pass | schematic | 0.8171 pJ (at most 1.5) at tt vdd=0.75 |
| `model_read_access` | pass | schematic | 10.74 % (at most 15) at sf_cold; 5 values from 6.913 to 10.74 |
| `sequencer_bench` | pass | configured | 0 checks (at most 0) at tt |
| `sequencer_reset` | pass | configured | 0 outputs (at most 0) at tt |
| `flow_routed` | pass | configured | 0 violations (at most 0) at tt |
| `flow_setup_slow` | pass | configured | 2.922 ns (at least 0) at tt |
| `flow_hold_slow` | pass | configured | 0.296 ns (at least 0) at tt |
| `flow_setup_fast` | pass | configured | 2.968 ns (at least 0) at tt |
| `flow_hold_fast` | pass | configured | 0.124 ns (at least 0) at tt |
| `clock_held_high` | pass | schematic | 0 bits (at most 0) at fs_hot temp=85; 2 values from 0 to 0 |
| `phase_nonoverlap` | pass | schematic | 224.6 ps (at least 150) at ff_hot; 5 values from 224.6 to 1915 |
| `sense_margin` | pass | schematic | 1398 ps (at least 100) at ff_hot; 5 values from 1398 to 12350 |
| `sampled_read` | pass | schematic | 0 bits (at most 0) at ss_cold sample 1; 60 values from 0 to 0 |
| `sampled_write` | pass | schematic | 0 bits (at most 0) at ss_cold sample 1; 60 values from 0 to 0 |
| `sense_swing` | pass | schematic | 141.7 mV (at least 90) at sf_cold; 5 values from 141.7 to 257.2 |
| `powerup_wordlines` | pass | schematic | 183.9137 mV (at most 200) at tt vdd=0.75 |
| `powerup_bitlines` | pass | schematic | 0.2178864 mV (at most 100) at tt vdd=0.75 |
| `powerup_function` | pass | schematic | 0 bits (at most 0) at tt vdd=0.75 |
| `function_0v6` | stretch, missed | schematic | 4 bits (at most 0) at tt temp=25 vdd=0.6 |
| `read_access_1v2` | stretch, met | schematic | 2.151 ns (at most 4) at tt vdd=1.2 |
| `leakage_array` | stretch, met | schematic | 129.3 nA (at most 160) at ff_hot temp=85 vdd=0.75 |
| `leakage_drivers` | stretch, missed | schematic | 142.8 nA (at most 60) at ff_hot temp=85 vdd=0.75 |
| `leakage_sense` | stretch, missed | schematic | 20.76 nA (at most 20) at ff_hot temp=85 vdd=0.75 |
| `leakage_timer` | stretch, missed | schematic | 50.06 nA (at most 30) at ff_hot temp=85 vdd=0.75 |
| `leakage_sequencer` | stretch, missed | schematic | 305 nA (at most 230) at ff_hot temp=85 vdd=0.75 |
| `fault seq_sync_unreset` | pass | patched copy | caught by spec:sequencer_reset: 8 outputs (at most 0) at tt |
| `fault timer_replica_ports_third` | pass | patched copy | caught by spec:read_access: 16.36 ns (at most 15) at ss_cold temp=-20 vdd=0.75 |
| `fault timer_replica_light` | pass | patched copy | caught by spec:sense_swing: 57.52 mV (at least 90) at sf_cold; 5 values from 57.52 to 146.5, 1 outside |
| `fault model_read_port_third` | fail | patched copy | no item of spec:model_read_access went from pass to fail; see build/signoff/honbit/faults/model_read_port_third |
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
returned against what was written. The run takes about 13 minutes of one core
(759 s of analysis for the same run in the CI run of commit bf7ba77 on 25 December 2026).

The checkout's path must be in lower case, because ngspice lowers the case of
the paths that it hands to the Icarus tester.

`make plots`, `make pins`, `make model-records` and `make crossings` run the
single simulations behind the datasheet's plots, its pin timing, the model's
records and the crossings of the ranges, outside CI, and write their results
into `doc/`. `make rules` measures the kit's latch-up tie distance and the space
beside wide metal lines on the drawn cell and tile with a script of the project's
own, and `make seq-tb` runs the sequencer's testbench around the model.

`make all` also places and routes the sequencer with the stock OpenROAD flow in
`build/seq/flow`, with the ports left unbuffered, and writes the routed netlist
with its clock tree as a subckt of the kit's cells
(`build/seq/honbit_seq_routed.spice`), which every transistor bench runs. A hook
of the flow (`flow/pin_clock.tcl`) clocks the registers that time the access from
the `clk` pin rather than from the tree.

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
