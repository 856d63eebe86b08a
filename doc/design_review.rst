Design review
=============

The plan of HONBIT was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked through a concrete
case, and the plan was changed where the finding held. Findings 1 to 12 come
from the first review and 13 to 17 from a second reading of the plan and the
specification; neither was simulated by its authors. Finding 18 was met while
building the sense amplifier and changes the plan's input stage. Findings 19 to
31 come from the review of the first cut.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - With the access tied to the clock level, a clock held high after a read
       leaves BL floating against 16 leaky read ports, and after a write leaves
       BL or BLB at 0, which cuts M1 or M2 in every cell of the column.
     - fatal
     - Every access is self-timed from the rising edge of ``clk`` and ends by
       itself. The timer's start pulse is one per edge, so a held clock starts
       nothing more.
     - ``clkhigh`` (row ``clock_held_high``, fs_hot and sf_cold at 85 C)
   * - 2
     - Write drivers enabled by the column select force BL to ``din`` in every
       read, because WWL is high in a read.
     - fatal
     - The write driver pulls down only when ``word_sel`` and the write strobe
       ``wlen`` are both high; ``wlen`` carries ``wl`` and the line phase.
     - ``read`` holds ``din`` opposite to the data read
   * - 3
     - A PMOS read multiplexer cannot pass a read-0 level at 0.75 V.
     - fatal
     - The multiplexer is the sense amplifier's input stage: four input pairs,
       each enabled by its word select in the tail.
     - ``read`` prints ``swing_mv`` at the decision
   * - 4
     - Precharge and sense-amplifier reset one delay after ``sae`` leave the
       StrongARM too little time at ss_cold.
     - fatal
     - The read ends on the sense amplifiers' completion; RWL falls before RGND
       rises, and the precharge returns only after WWL has fallen.
     - ``read`` prints ``sense_margin_ps`` (row ``sense_margin``)
   * - 5
     - In d_cosim the kit's zero-delay cells make ``pre``, ``sae`` and the
       strobes change in one time step.
     - serious
     - The logic holds levels only; every phase comes from the transistor-level
       access timer.
     - ``access`` prints ``nonoverlap_ps`` (row ``phase_nonoverlap``)
   * - 6
     - The read budget and bench left out the sequencer.
     - serious
     - ``read`` runs the routed sequencer as transistors and measures from
       the ``clk`` edge to ``dout``.
     - ``read.read_ns`` at ss_cold (row ``read_access``)
   * - 7
     - Strobes can rise before the old row select falls, so WL of row 3
       overlaps the data meant for row 4.
     - serious
     - Row and word selects are decoded before the registers, and the select
       phase starts after five buffer delays, four of which track the flops'
       clock-to-output time.
     - ``access`` writes rows 3 and 4 of word 1 back to back and measures the
       gap between their word lines
   * - 8
     - Reset released with ``en`` high writes row 0, word 0.
     - serious
     - Two-flop synchroniser that clears the access register; requests are
       taken from the third rising edge after ``rst_n`` rises.
     - every pattern bench starts with ``en`` low through the first two
       edges; ``seq_reset`` holds ``en`` high through reset and checks the
       synthesised netlist's outputs through the two edges after release
   * - 9
     - Twelve whole-macro transients overrun the CI time.
     - serious
     - ``march`` runs the sequencer in Icarus; the 0.75 V corners use one clock
       period and the 1.2 V and higher ones a shorter one.
     - CPU time of each bench in the table below
   * - 10
     - Delay cells in the logic would be removed by the flow.
     - serious
     - The logic holds no delay cell.
     - ``flow`` runs the stock OpenROAD flow on the sequencer (rows
       ``flow_routed`` and the four slack rows)
   * - 11
     - After a write or read of 0, the M8/M10 nodes of the column load a
       floating BL when WWL rises after the precharge is off.
     - minor
     - WWL rises with the precharge still on.
     - ``read`` reads a 1 right after a 0 was written in the same column
   * - 12
     - The 10% half-select rule cannot be met by charge sharing.
     - minor
     - Budget of 15%; the M8/M10 diffusion carries its own AS, AD, PS and PD;
       the worst history is run first.
     - ``halfsel`` writes word 1 before the row write that half-selects it
   * - 13
     - A self-timed write can fail on a weak cell when only a static trip point
       is sampled.
     - serious
     - ``wtp`` measures the trip point as the specification defines it, WL
       ramped with WWL and the real write drivers on, with mismatch at every
       corner. Its earlier form applied each WL level for the timer's write
       pulse, at 65 CPU-s a sample against 12, and was replaced.
     - ``wtp`` (row ``write_trip_point``); ``sampled_write`` writes 0 into a 1
       and 1 into a 0 in the critical column through the timer's own pulse,
       with cell, driver and timer mismatch, and checks every cell of the column
       after each write (row ``sampled_write``, 30 samples at ss_cold and
       sf_cold)
   * - 14
     - The read margin leaves out cell-current mismatch and no bench samples a
       read.
     - serious
     - A sampled read of the critical column draws cell, replica, timer and
       sense-amplifier mismatch in one sample.
     - ``sampled_read`` (row ``sampled_read``, 30 samples at ss_cold and
       sf_cold)
   * - 15
     - An inverter-chain bitline delay does not follow the NMOS-only bitline
       discharge at sf_cold.
     - serious
     - The sense point comes from a replica of two read-port stacks on a MIM
       load, so it follows the cell current.
     - ``read.swing_mv`` at every corner (row ``sense_swing``, at least 90 mV)
   * - 16
     - The transistor benches use the synthesised sequencer without the routed
       clock tree and port buffers.
     - serious
     - ``make all`` writes the sequencer routed by the stock flow, with its
       clock tree and with the ports left unbuffered, as a subckt of the kit's
       cells, and every transistor bench runs it. A copy of the access register
       gates the selects, so ``start`` needs no fanout buffer, and the registers
       that time the access are clocked from the ``clk`` pin ahead of the tree.
     - ``read.read_ns`` at ss_cold (row ``read_access``), ``access`` at every
       corner (rows ``function_corners`` and ``phase_nonoverlap``) and
       ``standby``, all on the routed netlist
   * - 17
     - The first request accepted after reset is not stated from the pin.
     - minor
     - Requests are ignored at the first two rising edges after ``rst_n``
       rises and accepted from the third.
     - every pattern bench issues its first request at the third edge;
       ``seq_tb`` holds ``en`` high through reset and its release
   * - 18
     - With the word selected in the tails of the four input pairs, an idle
       pair's tail floats during reset, charges to about 1.0 V through its
       pair, and dumps that charge into the latch when ``sae`` rises. The
       built-in offset was over 200 mV at tt and 1.2 V and 85 mV at ss_cold
       (nominal models), 115 and 45 mV with kickback compensation.
     - serious
     - Found while building the sense amplifier, after the plan. The word is
       selected at the drains of the pairs, so an idle pair is cut off from the
       latch, and all pairs share one clocked tail; dummies on each bitline and
       on ``vref`` return the input devices' channel charge.
     - offset of 30 fixed-seed samples at ss_cold and tt, 0.75 V (designer's
       decks, outside CI); ``read`` at every corner
   * - 19
     - ``read`` loaded the timer's strobes with 5 of the 16 row drivers and 4 of
       the 16 columns, so the read at ss_cold was decided right by chance.
     - fatal
     - ``read`` carries the core's strobe loads: 16 row drivers and the full
       column periphery with their line loads. The sampled read carries the
       input stages of the drivers that each strobe reaches.
     - ``read`` at every corner (``read_ns``, ``swing_mv``)
   * - 20
     - The replica started from the timer's own line phase, 1 to 2 ns before RWL
       and RGND moved.
     - fatal
     - The replica read column is started by a dummy row driver and a dummy
       column driver, each with the load of a real line.
     - ``read.swing_mv`` at every corner, both values (row ``sense_swing``)
   * - 21
     - ``vref`` kicked up 39 mV at the decision, and the bitline sat 25 mV above
       VDD before a read.
     - serious
     - The swing is counted from ``vref`` as it stands at the decision.
       ``read`` prints the move of ``vref`` and the bitline's rise above VDD.
     - ``read`` prints ``vref_move_mv`` and ``bl_over_mv``
   * - 22
     - CI cost 758 CPU-minutes, one ``march`` 80.
     - serious
     - ``set xtrtol=7``, KLU, ``.save`` of the measured vectors only, plain
       decks, a timer with few stages and a budget for each bench.
     - CPU time of every bench in the table below
   * - 23
     - The sense amplifier's NMOS path was five devices high, so a decision
       took 2.7 ns at ss_cold.
     - serious
     - A shorter stack in the sense amplifier.
     - ``read.read_ns`` at ss_cold (row ``read_access``)
   * - 24
     - Standby was 1214 nA: 521 in 32 kit flops, 242 in a timer of kit cells,
       and 5 um RGND sinks.
     - serious
     - The sequencer keeps 14 flops, the timer is built from the project's
       own long-channel devices, and each block has a leakage budget. Request
       latches in place of 11 of the flops lost a back-to-back access at
       ss_cold and were undone; the row stays open.
     - ``standby`` (row ``standby_leakage``) and ``leakage`` with a stretch
       row for each block's budget
   * - 25
     - ``function_0v6`` had no value because an unrelated measure failed.
     - minor
     - ``errors`` depends only on the read data, the cell contents and the
       supply. A failed measure leaves out only its own figure.
     - ``access`` at tt, 0.6 V; tests of ``honbit.march``
   * - 26
     - The pattern decks were 650 to 1430 lines of PWL points.
     - minor
     - A PULSE clock and an access list under ``tests/cases/`` played by a
       tester in Icarus. The starting contents and the checks are generated
       from the same list.
     - ``march``, ``access``, ``clkhigh`` and ``standby`` decks
   * - 27
     - With k replica ports on one bitline's load the real bitline moves 1/k of
       the replica's fall, the detector's trip point moves with the corner,
       and a cell at -3 sigma sees half the swing.
     - fatal
     - The ratio is stated beside the replica's devices and the nominal swing
       is aimed at about twice the wanted one.
     - sampled read of the critical column at ss_cold and sf_cold (row
       ``sampled_read``)
   * - 28
     - A start taken from the request registers gave no edge for back-to-back
       or repeated requests, the timer had no reset, and the time-out started
       at ``sae``.
     - fatal
     - An access register in the sequencer is set by every taken request and
       cleared by the timer's ``done`` and by ``rst_n``. The time-out starts at
       the line phase.
     - ``access`` and ``march`` (back-to-back writes to the words of one row,
       a read repeated at one address)
   * - 29
     - Serial handshakes with RWL after the release came to about 13 ns at
       ss_cold.
     - serious
     - RWL rises with WWL in the select phase while RGND is still high.
     - ``read.read_ns`` at ss_cold with full loads
   * - 30
     - The leakage split was below measured floors.
     - serious
     - Re-split to array 160, drivers 60, sense amplifiers 20, timer 30 and
       sequencer 230 nA.
     - ``leakage`` and ``standby`` stretch rows at ff_hot
   * - 31
     - Fifteen whole-macro transients at 15 CPU-minutes each would exceed 180.
     - serious
     - A budget for each bench: ``march`` 10, ``access`` and ``clkhigh`` 4,
       sampled runs in seconds.
     - CPU time of every bench in the table below

The wide-line spacing and latch-up rules (LU.b, M1.e, M1.f, Mn.e, Mn.f) are in
the kit's KLayout deck, which the sign-off's DRC runs whole on the drawn bit cell
and tile (``signoff/honbit_tile.toml``).

CPU time of the benches
-----------------------

Seconds of one core per run in the CI run of commit bf7ba77, a clean clone, on
this project's 8-thread machine (25 December 2026: 45.3 minutes of wall time,
282.5 CPU-minutes in all by the shell's count), from the analysis time that
ngspice reports in each run folder (``scripts/bench_times.py``). The ``wtp``,
``halfsel`` and ``hold`` decks do not report it, so their seconds a sample come
from a separate ``signoff sim`` of 4 samples at sf_cold under ``time``, sign-off
overhead included, on an earlier circuit; their decks and the blocks they hold
did not change since. The drawn tile is extracted in every bench that holds it.
Each ngspice run uses one thread.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds per run
     - CPU-minutes
     - Budget per run
   * - ``march``
     - 6 (tt at 1.2 V; every corner at 0.75 V)
     - 759 to 1224, mean 1071
     - 107.1
     - 600
   * - ``access``
     - 6 (every corner; tt at 0.6 V)
     - 228 to 362, mean 323
     - 32.3
     - 240
   * - ``halfsel``
     - 150 (30 samples at every corner)
     - 8.1 (4 samples at sf_cold)
     - 20.2
     - 8
   * - ``sampled_read``
     - 60 (30 samples at ss_cold and sf_cold)
     - 15 to 22, mean 19
     - 18.5
     - 20
   * - ``model``
     - 5 (every corner)
     - 156 to 192, mean 176
     - 14.6
     -
   * - ``clkhigh``
     - 2 (fs_hot and sf_cold at 85 C)
     - 378 and 386
     - 12.7
     - 240
   * - ``sampled_write``
     - 60 (30 samples at ss_cold and sf_cold)
     - 10 to 15, mean 13
     - 12.6
     -
   * - ``read``
     - 7
     - 93 to 115, mean 104
     - 12.1
     - 120
   * - ``wtp``
     - 150 (30 samples at every corner)
     - 4.7 (4 samples at sf_cold)
     - 11.7
     - 12
   * - ``powerup``
     - 1 (tt, 0.75 V)
     - 251
     - 4.2
     -
   * - ``hold``
     - 150 (30 samples at every corner)
     - 0.4 (4 samples at sf_cold)
     - 1.1
     - 1
   * - ``standby``
     - 1 (ff_hot, 0.75 V, 85 C)
     - 43
     - 0.7
     - 180
   * - ``leakage``
     - 1 (ff_hot, 0.75 V, 85 C)
     - 16
     - 0.3
     -

The benches above come to about 248 CPU-minutes; the planted faults, the flow,
the logic benches, the extractions and the build take the remaining 34, by
difference. Two of the seven ``read`` runs repeat the conditions of two others
with identical figures (ss_cold beside ``read_access``'s ss_cold at 0.75 V and
-20 C, tt beside ``read_access_1v2``'s tt at 1.2 V), about 3.4 CPU-minutes that
the sign-off schedules. The whole CI is over its 180 CPU-minutes. Run under
``taskset -c 0,1``, which ``signoff`` follows with two runs at a time, the same
circuit (commit 021f8c0) took 5 to 11% fewer CPU seconds a run (``march`` 692.7 s
at tt and 1.2 V and 1007.8 s at tt and 0.75 V, ``access`` 301.2 to 345.8 s);
that run was stopped after 36 minutes to leave time for this one. At that rate
the whole CI needs about 130 minutes on a 2-core machine against the 120
allowed. The march is the largest part: below 1 V it needs chgtol 1e-15 to run
through, a whole-macro time point evaluates about 4,400 PSP devices, and every
looser tolerance tried made it stop (design notes). This is listed in
``signoff/pending``.
