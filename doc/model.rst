Real-number model
=================

``model/honbit_macro.sv`` is the chip-level view of HONBIT, a SystemVerilog model
that runs in Icarus Verilog (``iverilog -g2012``). It contains the sequencer of
``rtl/honbit_seq.sv`` unchanged, so the request registers, the reset release and
the access register are those of the silicon, and an array of 16 rows by 16
columns in which column ``4b + w`` holds bit ``b`` of word ``w``. Every access
is timed from the rising edge of ``clk`` by equations whose parameters come from
block simulations of the transistors at one corner. The model bench makes
those simulations and writes the parameter file, so the model follows the
circuit as it changes.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 50

   * - Port
     - Type
     - Description
   * - ``clk``, ``rst_n``, ``en``, ``we``
     - logic
     - as on the macro; the sequencer registers the request at the rising edge
   * - ``addr[5:0]``, ``din[3:0]``
     - logic
     - ``addr[5:2]`` selects the row, ``addr[1:0]`` the word
   * - ``dout[3:0]``
     - logic
     - read data, held until the next read changes it
   * - ``vref``, ``vdd``, ``vddd``
     - real
     - sense reference and supplies in volts
   * - ``temp``
     - real
     - temperature in degrees Celsius

The parameter file is given as ``+params=PATH``. It holds one ``name value``
line for each parameter below and nothing else. An unknown, repeated or missing
name, or a non-positive current, capacitance, trip or port count, stops the
simulation. An access at a supply more than 10 mV or a temperature more than
1 C away from the file's, or with ``vddd`` more than 50 mV away from ``vdd``,
sets ``dout`` to unknown and reports an error, because the parameters hold at
one point only.

Operation
---------

Each rise of the sequencer's ``start`` is one access. Because ``start``, the
request registers and the decode after them change in one time step, the model
samples the selects 1 ps after ``start`` rises, and counts every delay from the
clock edge. A write stores ``wdata`` in the selected word and raises ``done``
after ``t_write``. A read drives each bit of ``dout`` after its read access and
raises ``done`` after ``t_read_end``; ``done`` clears ``start`` through the
sequencer and falls with it, as the timer's does.

The read access is the sum of the delays along the path, with the sense point
set by the replica bitline:

.. code-block:: text

   t_read    = t_register + t_driver + t_line + t_bitline + t_detector + t_sense(d)
   t_bitline = C_replica * dV_trip / (k * I_trip)
   dV_bl     = I_read * (t_bitline + t_detector) / C_bitline
   swing     = VDD - vref                 for a stored 1
             = vref - (VDD - dV_bl)       for a stored 0

The replica's k read ports are copies of the cell's, so ``t_bitline`` uses the
cell's own port current. A bit is read wrong when its swing is short of the
sense amplifier's offset, ``offset + n * offset_sigma``, where ``n`` is given as
``+offset_sigmas=N`` and is 0 for the nominal macro. The energy of a read adds
the recharge of every bitline that held a 0 to the path's own energy, with the
bitline's fall taken up to the end of the access and held to VDD at most. The
energy of a write is the path's. Standby leakage is the periphery's idle
current and 256 cells in hold.

.. code-block:: text

   E_read    = E_read_path + n_zeros * C_bitline * dV_end * VDD
   dV_end    = I_read * (t_read_end - t_register - t_driver - t_line) / C_bitline
   E_write   = E_write_path
   I_standby = I_periphery + 256 * I_cell

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 18 7 20 45

   * - Name
     - Unit
     - Block run
     - Measurement
   * - ``t_register_ns``
     - ns
     - path
     - ``clk`` at VDD/2 to ``start`` at VDD/2, read of row 15, word 3
   * - ``t_driver_ns``
     - ns
     - path
     - ``start`` to RWL of row 15 at VDD/2
   * - ``t_line_ns``
     - ns
     - path
     - RWL of row 15 to RGND of column 15 falling through VDD/2
   * - ``t_detector_ns``
     - ns
     - path
     - replica detector output to ``saen`` at VDD/2
   * - ``v_trip_v``
     - V
     - path
     - fall of the replica bitline when its detector switches
   * - ``c_replica_ff``
     - fF
     - path
     - charge out of the floating replica bitline in a write over its step
   * - ``t_write_ns``, ``t_read_end_ns``
     - ns
     - path
     - ``clk`` to the timer's ``done`` of the write and of the read
   * - ``e_write_pj``, ``e_read_path_pj``
     - pJ
     - path
     - charge from ``vdd`` over one clock period of each access, times VDD
   * - ``i_leak_periphery_na``
     - nA
     - path
     - idle current of ``vdd`` and ``vddd`` before the accesses
   * - ``c_bitline_ff``
     - fF
     - column, late sense
     - known charge out of the released bitline of column 15 over its step
   * - ``i_trip_ua``
     - uA
     - column, late sense
     - ``C_bitline`` times ``v_trip`` over the time in which a read of 0 moves
       the bitline by ``v_trip``
   * - ``i_leak_cell_na``
     - nA
     - column, operating point
     - current from the rails of one cell held through its probe ports
   * - ``i_read_ua``
     - uA
     - column, model's sense
     - ``C_bitline`` times the bitline's fall over the time from RGND to
       ``saen``, with ``saen`` at the model's own sense point
   * - ``t_sense0_ns``, ``t_sense1_ns``
     - ns
     - column, model's sense
     - ``saen`` to ``dout`` falling (read of 0) and rising (read of 1)
   * - ``offset_mv``, ``offset_sigma_mv``
     - mV
     - offset
     - input past ``vref`` at which each of eight mismatched amplifiers first
       decides 1: magnitude of the mean, and sample sigma
   * - ``replica_ports``
     - 1
     - timer netlist
     - devices of ``honbit_timer`` gated by ``drwl`` with a terminal on ``rbl``
   * - ``vdd_v``, ``temp_c``
     - V, C
     - corner
     - supply and temperature of the runs

The path run holds the sequencer as kit cells, the timer, all 16 row drivers
and column peripheries with the line loads of 16 cells, and the four sense
amplifiers; it writes and then reads row 15, word 3. The column run holds the
read bench's critical column (the drawn tile in rows 12 to 15 and 12 cells
below it) with its precharge, write driver, column driver and sense amplifier,
driven by sources with 100 ps edges. It runs twice: with a late sense for the
load and the trip current, and with ``saen`` at the model's own sense point for
the sense delays. A cell whose read port falls out of step with the replica
still gives its delays there. The offset run holds eight sense amplifiers with
the kit's mismatch models, each with its own input and reference behind 1 kOhm.

Model bench
-----------

The ``model`` bench (``python3 -m honbit.model``) runs at every corner of the
configuration. It simulates the blocks through the corner's header and netlist,
writes ``model_params.txt``, plays the read bench's access list
(``tests/cases/read.vec``) on the model with the read bench's clock, then runs
the read bench itself and prints ``read_error_pct``, the difference of the
slowest read access from the transistors' ``read_ns`` as a share of the latter.
Any failed simulation or missing measure ends the bench with an error. One run
took 156 to 192 CPU seconds of analysis in the CI run of commit bf7ba77, of
which the read bench is over half and the offset run about a seventh. The table below comes
from the last ``make model-records`` (25 December 2026, on the present read path
with the timer's dummy drivers, the shared replica ``RGND`` and the heavier dummy
WWL column, and with the routed sequencer); the model is 6.9 to 10.7% faster than the transistors at every
corner, within the 15% limit and outside the 5% aim. In the read bench at
ss_cold, before the dummy column was made heavier, the replica bitline took
3.37 ns to reach the detector's trip against 2.13 ns from ``C_replica`` times its
swing over the replica ports' current, so the model's premise of ports on
``C_replica`` puts the sense point early; the replica's ``RGND`` sink, which it
shares, is one cause that was not checked apart. An earlier read path, before
the dummy drivers, gave 1.5 to 4.1% with the model slower.

.. list-table:: Read access, model against the extracted column
   :header-rows: 1

   * - Corner
     - Model (ns)
     - Transistors (ns)
     - ``read_error_pct``
   * - tt, 1.2 V
     - 1.995
     - 2.151
     - 7.26
   * - ss_cold, 0.75 V
     - 12.656
     - 14.010
     - 9.69
   * - ff_hot, 1.32 V
     - 1.504
     - 1.616
     - 6.91
   * - sf_cold, 0.75 V
     - 8.313
     - 9.314
     - 10.74
   * - fs_hot, 0.75 V
     - 6.604
     - 7.208
     - 8.38

The planted fault ``tests/faults/model_read_port_third.patch`` draws and
netlists the read port at a third of its width. The cell's trip current falls
from 51.7 to 24.5 uA at tt and from 4.9 to 2.0 uA at ss_cold while the replica
keeps its own ports, so the model puts the sense point later than the timer
does. On the earlier read path, ``read_error_pct`` rose from 3.8 to 19.7% at tt
and from 2.7 to 28.9% at ss_cold (model bench on a patched copy), and the
transistors still read right, 3% and 4% slower. On the present read path the
fault is not caught. The read is self-timed from the replica, which the fault
leaves as it is: on a patched copy the read at ss_cold took 14.49 ns against
14.38 and its swing fell from 149.5 to 16.8 mV, and the model, which takes the
read time from the same timer, stayed within 1.8 to 11.7% at every corner. The
fault stays in the configuration as a listed miss in ``signoff/pending``. A
second fault, ``tests/faults/timer_replica_ports_third.patch``, narrows the
replica's own read ports to a third, which takes the read at ss_cold to
16.71 ns, and ``read_access`` catches it.

Sequencer testbench
-------------------

``benches/seq_tb.sv`` checks the sequencer around the model with the typical
corner's parameters (``tests/cases/model_tt.params``) at an 8 ns clock, and
prints ``failures``. It is the ``seq_tb`` bench and ``make seq-tb``. At every
edge it checks that a request is taken exactly when ``en`` is high from the
third edge after reset, that the selects are one-hot for the address, that the
row levels follow the control table for a write, a read and hold, that
``wdata`` carries ``din``, that ``start`` has fallen by the next edge, and that
every read returns the reference memory's word. Its cases are, in order:

- ``en`` held high through reset and its release, so the first two edges take
  nothing;
- back-to-back writes to rows 3 and 4 of word 1, then both read;
- a read after a write and a write after a read at one address;
- five idle edges;
- 2000 random requests from the fixed seed 20240611, ``en`` high in seven of
  eight.

The run takes 1773 requests, reads every word and writes every word, reads
1799 bits of 0 and 1737 of 1, and fails if any word or value is not reached.
It takes about 0.1 s.

Records
-------

``make model-records`` runs the model bench at every corner at 0.75 V and at
ff_hot's own 1.32 V, at tt over the supply (25 C) and at tt over the
temperature (1.2 V), then runs March C- over all 64 words on the model with each
point's parameters, and writes ``doc/model_records.txt`` and
``doc/model_records.png``. It also copies the parameters of tt at 1.2 V and
25 C to ``tests/cases/model_tt.params``. The last run took 13 minutes of wall
time and 38 CPU-minutes with five runs at a time
(``python3 scripts/model_records.py -j 5``). The table gives the march's wrong bits, the model's slowest read,
the read bench's ``read_ns`` and their difference, and the model's energies per
4-bit access and standby leakage.

.. list-table:: Model records, ``make model-records``
   :header-rows: 1

   * - Point
     - VDD (V)
     - Temp (C)
     - March errors
     - Model read (ns)
     - Transistors (ns)
     - Difference (%)
     - Read (pJ)
     - Write (pJ)
     - Standby (nA)
   * - tt
     - 0.75
     - 25
     - 0
     - 7.305
     - 8.047
     - 9.22
     - 1.004
     - 0.718
     - 35.25
   * - ss_cold
     - 0.75
     - -20
     - 0
     - 12.656
     - 14.010
     - 9.69
     - 0.994
     - 0.709
     - 14.79
   * - ff_hot
     - 0.75
     - 85
     - 0
     - 4.686
     - 5.114
     - 8.37
     - 1.041
     - 0.742
     - 720.61
   * - sf_cold
     - 0.75
     - -20
     - 0
     - 8.313
     - 9.314
     - 10.74
     - 1.002
     - 0.712
     - 32.02
   * - fs_hot
     - 0.75
     - 85
     - 0
     - 6.604
     - 7.208
     - 8.38
     - 1.013
     - 0.727
     - 187.43
   * - ff_hot
     - 1.32
     - 85
     - 0
     - 1.504
     - 1.616
     - 6.91
     - 3.391
     - 2.475
     - 1334.13
   * - tt
     - 0.90
     - 25
     - 0
     - 3.950
     - 4.361
     - 9.43
     - 1.472
     - 1.063
     - 38.87
   * - tt
     - 1.05
     - 25
     - 0
     - 2.654
     - 2.886
     - 8.04
     - 2.021
     - 1.455
     - 189.87
   * - tt
     - 1.20
     - 25
     - 0
     - 1.995
     - 2.151
     - 7.26
     - 2.664
     - 1.940
     - 115.53
   * - tt
     - 1.32
     - 25
     - 0
     - 1.664
     - 1.793
     - 7.20
     - 3.264
     - 2.378
     - 150.45
   * - tt
     - 1.20
     - -20
     - 0
     - 1.928
     - 2.085
     - 7.55
     - 2.656
     - 1.925
     - 174.53
   * - tt
     - 1.20
     - 85
     - 0
     - 2.079
     - 2.240
     - 7.20
     - 2.703
     - 1.967
     - 354.39

.. image:: model_records.png

Every march of the table reads all 320 words right with the nominal offset.
The offset run's spread from eight samples is 16 mV at ss_cold and sf_cold,
30 mV at fs_hot, 43 mV at tt and 1.2 V and 55 mV at ff_hot and 1.32 V, with a
mean of 0.5 to 24 mV. At ss_cold, 3 sigma and the mean come to 64 mV, above the
37 mV 3-sigma offset that the sense swing row assumes. Eight samples give the
spread to about 25%, so the figure is an estimate. With ``+offset_sigmas=3``
the model reads wrong wherever the swing falls short of it.
