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

Every access is self-timed from the rising edge of `clk` by a transistor-level
access timer and ends by itself. The sequencer only registers the request as
levels.

## Block diagram

```
             clk rst_n en we addr[5:0] din[3:0]
                          |
                  +---------------+   row_sel[15:0] word_sel[3:0] wdata[3:0]
                  | honbit_seq    |   wl wwl rwl rgnd pre sae (levels)
                  | (kit cells)   |-----------------------------------+
                  +---------------+                                   |
                          | vddd                                      |
   clk ------------------------------------------+                    |
                                                 v                    v
                  +-------------+   +-----------------------------------------+
   row_sel -----> | honbit_     |   | honbit_timer: select, release, line,    |
                  | rowdrv x16  |<--| sense and end phases; read replica of   |
                  | WL, RWL     |   | two read-port stacks, write replica     |
                  +-------------+   +-----------------------------------------+
                        |                  | wwlen rgnden wlen rel relw saen
                        v                  v
                  +--------------------------------+   +-------------------+
                  | 16 x 16 array of honbit_cell12t|<->| honbit_columns:   |
                  | (16 tiles of 4 x 4)            |   | coldrv, wdrv,     |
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
on a clean clone, on schematics with estimated wire loads; nothing is drawn or
extracted yet. Rows that name an extracted cell or column therefore stand open
even where the schematic meets them. `signoff/pending` lists every open row
with its reason.

| Row | Figure | Limit | Result (schematic) | State |
|---|---|---|---|---|
| `function_typical` | `march.errors`, tt, 1.2 V | 0 | 0 | met |
| `function_corners` | `access.errors`, every corner | 0 | 0 at all five | met |
| `function_low_supply` | `march.errors`, every corner, 0.75 V | 0 | 0 at all five | met on the schematic; the extracted column is open |
| `write_trip_point` | `wtp.wtp_mv`, mean - 3 sigma | at least 100 mV | 132 (sf_cold) to 165 (ff_hot) from the samples that ran; 3 of 150 samples stopped | open |
| `hold_snm` | `hold.hsnm_mv`, mean - 3 sigma | at least 70 mV | 260 (ff_hot) to 319 (ss_cold) | met on the schematic |
| `half_select_disturb` | `halfsel.disturb_pct` | at most 20% | 7.5% (ff_hot) from the samples that ran; 2 of 150 stopped | open |
| `read_access` | `read.read_ns`, ss_cold | at most 15 ns | 17.4 | open |
| `standby_leakage` | `standby.leak_na`, ff_hot, 0.75 V | at most 512 nA | 1214 (vdd 694, vddd 521) | open |
| `read_energy` | `march.read_energy_pj`, tt, 0.75 V | at most 1.5 pJ | 1.51 | open |
| `write_energy` | `march.write_energy_pj`, tt, 0.75 V | at most 1.5 pJ | 0.83 | met |
| `read_access_1v2` (stretch) | `read.read_ns`, tt, 1.2 V | at most 4 ns | 2.32 | met |
| `function_0v6` (stretch) | `access.errors`, tt, 0.6 V | 0 | not measured: the separation measure `no_row_row` found no edge, so the run gave no value | printed |
| `clock_held_high` | `clkhigh.errors`, fs_hot and sf_cold at 85 C | 0 | 0 | met |
| `phase_nonoverlap` | `access.nonoverlap_ps` | at least 150 ps | 161 (ff_hot) | met |
| `sense_margin` | `read.sense_margin_ps` | at least 100 ps | 1426 (ff_hot) | met |
| `sense_swing` | `read.swing_mv` | at least 90 mV | 46 (sf_cold), 106 (tt) | open |

The model, the sequencer's bench, reset test and flow, the layout and the
planted faults are not built yet and stand open. The whole CI takes about
100 minutes of wall time and 760 CPU-minutes on 8 cores, most of it in the six
whole-macro `march` runs (about 80 minutes of one core each); the CPU time of
every bench is in the design review.

## Tools

The project needs the machine's `signoff` command, which is its sign-off: it
simulates the benches at the corners of `signoff/honbit.limits.toml` and holds
each figure to the specification. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`.

It also uses ngspice 45 with the kit's OSDI models, xschem, Yosys with
`read_slang`, Icarus Verilog (for d_cosim), Python 3 with pytest, and the IHP
SG13G2 kit under `$PDK_ROOT`.

## Use

`make sim` builds the cells and the sequencer and runs the checkerboard march
on the whole macro at the typical corner and 1.2 V, then prints what every read
returned against what was written. The run takes about 80 minutes of one core.

`make test` builds everything, runs the unit tests, runs `signoff run` on every
configuration in `signoff/` and prints `signoff/pending`. `.ci/run` installs
what the project imports and calls `make test`.

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: bit cell, row and column drivers, write driver, precharge, sense amplifier, access timer |
| `spice/` | SPICE levels: tile, array, column periphery, core, macro |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | ngspice decks, one per bench |
| `honbit/` | the measurements that the benches' scripts make, with tests in `tests/` |
| `scripts/` | netlisting, synthesis and the generators of regular files |
| `signoff/` | configuration, locked limits and the list of open items |
| `doc/` | design review and design notes |

The bit cell and the access timer schematics, the core, column and macro
levels, and the `hold` and `wtp` benches are written by hand. The tile and
array are typed out by `scripts/gen_array.py`; the `march`, `access`,
`clkhigh`, `read`, `standby` and `halfsel` benches by `scripts/gen_benches.py`;
the periphery schematics by `scripts/gen_periphery_schematics.py`; and the
sense amplifier schematic by `scripts/gen_sa_schematic.py`. A unit test checks
that each generated file equals its generator's output.
