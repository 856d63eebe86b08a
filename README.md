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

Each figure names the bench and the run that made it. All figures so far come
from schematics with estimated wire loads; nothing is drawn or extracted yet.
`signoff run signoff/honbit.toml` prints the whole table at every corner; the
rows that are not met stand in `signoff/pending` with their reasons.

| Figure | Limit | Result | Run |
|---|---|---|---|
| `march.errors`, tt, 1.2 V | 0 | see below | `signoff sim ... march --corner tt`, schematic |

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
returned against what was written.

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
