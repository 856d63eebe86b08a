HONBIT datasheet
================

HONBIT is a 256-bit single-port SRAM macro on IHP SG13G2, built from sg13_lv
devices only, for the sample buffer of a wearable sensor node. It is organised
as 16 rows by 16 columns and is read and written as 64 words of 4 bits. Four
words share a row and are bit-interleaved, so column ``c`` holds bit ``c/4`` of
word ``c%4``. It holds, writes and reads from 0.75 to 1.32 V and from -20 to
85 C.

The bit cell is the 12T data-dependent feedback-cutting cell. A write needs the
row line WL and the column line WWL together, and a read needs the row line RWL
and the column line RGND, so the other words of an active row keep their data.
The read port is single-ended and decoupled from the storage nodes. Every
access is self-timed from the rising edge of ``clk`` by a transistor-level
timer whose sense point comes from a replica read column, and ends by itself.
A clock held high starts nothing more and leaves no bitline low or floating.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - access clock, rising edge active
   * - ``rst_n``
     - input
     - reset of the sequencer, asserted asynchronously, released through two
       flops
   * - ``en``
     - input
     - access request, taken at the rising edge of ``clk``
   * - ``we``
     - input
     - 1 for a write, 0 for a read, taken with ``en``
   * - ``addr[5:0]``
     - input
     - ``addr[5:2]`` selects the row, ``addr[1:0]`` the word
   * - ``din[3:0]``
     - input
     - write data
   * - ``dout[3:0]``
     - output
     - read data, held by the sense amplifiers' SR latches until the next read;
       driven directly by the sense amplifier's output stage, and the sense
       amplifier signals its end only once ``dout`` has switched. The read
       access figures hold for 10 fF on each ``dout``, the load of every bench;
       a heavier load lengthens the read access, which has under 1 ns to spare
       at ss_cold (14.01 against 15 ns on the schematic with the extracted
       tile, CI run of commit bf7ba77)
   * - ``vref``
     - input
     - sense reference, 0.8 of VDD in every bench; the macro holds a
       132 um\ :sup:`2` MIM decoupling capacitor on it
   * - ``vdd``
     - supply
     - array and analog periphery
   * - ``vddd``
     - supply
     - sequencer logic, at the same voltage as ``vdd``
   * - ``vss``
     - ground
     - common ground and substrate

Operation
---------

At the rising edge of ``clk`` with ``en`` high the sequencer takes the request
and sets its access register, which starts the timer. ``addr``, ``we`` and
``din`` are registered at every edge and must be stable from their setup time
before the edge until their hold time after it. The timer then runs the select,
release, line, sense, end and restore phases, and clears the access register at
the end, so back-to-back and repeated requests each start one access. A request
at an edge where the previous access has not ended is not taken, so the clock
period must cover one access with its restore.

After ``rst_n`` rises, the first two rising edges take no request, and requests
are taken from the third. ``en`` may be high through reset and its release.

A read drives ``dout`` about one read access time after the edge and holds it
until the next read. A write leaves ``dout`` unchanged. Idle, every line holds
its hold value with the precharge on.

Pin timing
----------

Setup and hold of the input pins to the rising edge of ``clk``, from the
``pins`` bench (``make pins``): the routed sequencer as transistors, each
pin moved in eight halvings of a half period around the fourth edge after reset
with the others held, on the schematic, no mismatch. A negative figure means
that the pin may change after the edge (setup) or before it (hold). Each figure
is on the safe side of its search by at most a half period over 256. The
registers that time the access take the clock from the ``clk`` pin, while the
data and row-address registers are clocked through the sequencer's clock tree,
so ``din`` must be held after the edge (1055 ps at ss_cold). The row address
``addr[5:2]`` goes to registers on the tree as well and must be held after the
edge as long as ``din``. The ``addr0`` columns stand for the word address
``addr[1:0]`` only, whose registers take the clock from the pin. The table is
from ``make pins`` on the routed netlist (25 December 2026).

.. include:: pin_timing.rst

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - ``vdd`` and ``vddd``
     - 0.75 to 1.32 V, equal
   * - temperature
     - -20 to 85 C
   * - ``vref``
     - 0.8 of ``vdd``, from a source of at most 1 kOhm
   * - clock period
     - at least 40 ns at any supply from 0.75 to 1.32 V, the period that the
       pattern benches run at 0.75 V at every corner; 8 ns only at tt, 1.2 V
       and at ff_hot, 1.32 V, where the pattern benches run it. An 8 ns period
       fails at ss, -20 C and 1.05 V (a run of the whole macro outside CI,
       on the schematic with the extracted tiles and the routed sequencer):
       the access has not ended at the next edge, whose request is then not
       taken

The corners of the sign-off are tt (1.2 V, 25 C), ss_cold (0.75 V, -20 C),
ff_hot (1.32 V, 85 C), sf_cold (0.75 V, -20 C) and fs_hot (0.75 V, 85 C), with
the rows of the specification at 0.75 V where they say so. The crossings of
the ranges that these leave out were run once outside CI (``make crossings``);
their results are in ``doc/crossings.rst``, from a run with the synthesised sequencer. Every row held at every crossing;
the column's WWL and the precharge release are 168.4 ps apart at ff, 1.32 V and
-20 C, the closest case, against the 150 ps that the project holds them to.
Below 0.75 V the macro is not specified: at 0.6 V and
25 C a write of 0 into one word failed at tt and at the crossings with R and C
at either extreme, and the run stopped at three other crossings.

Results
-------

Every row of the configuration, from the sign-off run of a clean clone of commit bf7ba77 (25 December 2026).
Each result says whether it was measured on the schematic (with the extracted
bit cell and tile where the bench holds them) or on the layout. Rows that
stand open are listed with their reasons in ``signoff/pending``.

.. include:: results.rst

Model and its records
---------------------

``model/honbit_macro.sv`` is the real-number model for chip-level simulation,
described in ``doc/model.rst``. Its parameters come from block simulations at
the corner, and its read access is held within 15% of the extracted column's at
every corner by the row ``model_read_access``. ``make model-records`` runs it
where transistors would take too long: a March C- over all 64 words at each
corner, and the read access, the energy of a read and a write and the standby
current over the supply at tt and 25 C and over the temperature at tt and
1.2 V. Its table is ``doc/model_records.txt`` and its plot
``doc/model_records.png``; these are model figures, not transistor ones.

Area
----

The drawn bit cell is 22.70 um\ :sup:`2` and the 4x4 tile 321.78 um\ :sup:`2`
(``signoff run signoff/honbit_tile.toml``, which also passes DRC and LVS on
both). The periphery is not drawn.

Plots
-----

Each plot is drawn by the make target beside it, from single ``signoff sim``
runs on the schematic with the extracted cell or tile and no mismatch, or from
the model where the table says so. ``make plots`` last drew them on 25 December
2026, with the routed sequencer in the read and standby benches.

.. list-table::
   :header-rows: 1

   * - Plot
     - Target
     - Contents
   * - ``honbit_hold_butterfly.png``
     - ``make plots``
     - hold butterfly of the extracted cell at 0.75 V, tt, ss_cold and ff_hot
   * - ``honbit_wtp_ramp.png``
     - ``make plots``
     - storage nodes of word 0 while WL ramps from 0 to VDD in 160 ns with
       WWL and the write drivers on, 0.75 V, tt, sf_cold and ss_cold
   * - ``honbit_read_ss_cold.png``
     - ``make plots``
     - read of 0 in column 15 at ss_cold, 0.75 V, -20 C: clock, bitline,
       ``vref``, sense enable and ``dout``
   * - ``honbit_leakage_temp.png``
     - ``make plots``
     - standby leakage of the whole macro at ff and 0.75 V against temperature
   * - ``model_records.png``
     - ``make model-records``
     - read access and energy of the model over supply and temperature
   * - ``honbit_tile4x4.png``
     - ``make doc/honbit_tile4x4.png``
     - drawn 4x4 tile
