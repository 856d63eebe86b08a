Design notes
============

Failures met while building the macro, each with its cause and the fix that
was made. Figures name the run that gave them.

Timer start pulse too short to set the access latch
---------------------------------------------------

The first timer took its start pulse from three inverters after the delayed
clock. At ff_hot and 1.32 V the pulse was about 80 ps wide, the NAND3 output
reached only 0.18 V, and the access latch rose to 0.9 V and fell back, so no
access started (unit deck of the timer, ff, 1.32 V, 85 C). The pulse now comes
from two sd1 delay gates and an inverter, about 180 ps at ff_hot.

Replica outputs of the wrong polarity
-------------------------------------

The read and write replicas were followed by two inverters, so ``sense`` and
``write_done`` were high while the replicas were precharged, and ``finish``
held the access latch in reset from power-up. One inverter and a buffer now
follow each replica.

Access latch left set at power-up
---------------------------------

With idle levels the timer has no way to finish an access, because neither the
write replica nor the sense amplifiers run. A latch that powered up set would
have stayed set, and the next access would have started without its select and
release phases. The latch's reset gate now also takes the request, so an idle
cycle or power-up clears it.

Start delay that did not track the flops
----------------------------------------

Three sd1 delay gates gave 0.23 ns at ff_hot and 2.45 ns at ss_cold, a ratio of
10.6, while the sequencer's flops change their outputs 0.15 and 1.62 ns after
the clock. Four buf_1 stages match the flops within 10% at all five corners
(kit DFF and buffer chain, 10 fF load), so the start delay is now five buffers:
four that track the clock-to-output time and one for the margin.

Pattern benches too slow for CI
-------------------------------

With the project's gear integration at reltol 1e-4, an idle clock edge of the
whole macro cost about 150 time points at 25 ms of device evaluation each, and
a six-access pattern took over ten minutes. The maximum step was also held to
20 ps by the ``tran`` step. The benches now run at the default tolerance of
1e-3 with a 1 ns step bound, and start with ``uic`` with the array set by
``.ic``, which halves the time points. They judge logic levels and edges.
Trapezoidal steps took a third of the time points but stopped 10 of 30
mismatch samples of ``wtp`` at sf_cold with "timestep too small", so gear was
kept.

Operating point of the whole macro
----------------------------------

The operating point of the macro with 512 forced storage nodes and the
d_cosim bridges stalled in gmin stepping for more than ten minutes at tt and
1.2 V. The pattern benches start with ``uic`` and wait for the first access
until the replicas have precharged.

Write trip point held by the write pulse, not the cell
------------------------------------------------------

The first ``wtp`` bench starved the whole row driver from the swept WL level.
Its gate then switched too slowly at 0.6 V, so the trip point came out at
140 mV at ss_cold and at sf_cold whatever the cell did. The row driver now has
a pin of its own for the last stage of WL (``VWL``, tied to ``vdd`` in the
macro), and only that stage follows the swept level.

With that fixed, the trip point still stayed near 140 mV. At 0.75 V and -20 C
the access devices sit near their threshold at the trip point, so the write
runs on subthreshold current during the timer's write pulse, which is about
2 ns at sf_cold. A weaker pull-up (L of 1, 2 and 4 um) gave nothing, because
the floating node must then be lifted by that same pull-up once the foot is
cut. Doubling the access devices to 0.6 um moved the trip point from 0.598 to
0.574 V of WL at both cold corners (schematic, no mismatch), and doubling the
write replica's capacitor moved it less than the search's 12 mV step.

Phase separations lost in the drivers
-------------------------------------

The timer separated its strobes by 150 ps or more, but ``access`` at tt and
1.2 V measured 78 ps from WWL rising to the precharge release and 83 ps from
WL falling to WWL falling at the lines, because the column driver delays WWL
and the precharge gates take ``rel`` directly. Two buffers were added to the
release delay and two to the stop chain.

Separation measures that found the power-up edge
------------------------------------------------

``no_rwl_rgnd`` found the rise of RGND during the ``uic`` start and gave
-32.6 ns. Every separation measure now starts at the edge of its access.

Requests lost after a uic start at the cold corners
---------------------------------------------------

In ``read`` at ss_cold the first request, at the fourth edge after reset, was
not taken. After the ``uic`` start the tie cell of the synchroniser charges
its output slowly at -20 C, and it was still at 0.54 V at the first edge, so
the synchroniser took its first 1 one edge late. This is an artefact of
starting every node at 0 V. The pattern benches now hold reset and wait
100 ns at the 0.75 V corners (20 ns above 1 V) before the first edge.

Read access at ss_cold
----------------------

``read`` at ss_cold, 0.75 V and -20 C gives 17.0 ns from the clock edge to
``dout`` against the specification's 15 ns (schematic, first attempt). The
phases take, from the edge: start delay 2.4 ns, access latch 3.6 ns, release
8.1 ns, RWL 10.2 ns, sense amplifiers enabled 13.0 ns, ``dout`` 16.2 ns. Every
fixed separation of 150 ps at ff_hot costs about 1 ns at ss_cold, because the
kit gates that make them slow down about 6.5 times between the two corners.
An RC stage of the kit's rhigh resistor and a MIM capacitor was tried for
these delays and slowed down by the same ratio (292 ps at ff_hot, 1.9 ns at
ss_cold), because the buffer after it switches late on a slow ramp at
0.75 V. The next attempt will take each phase from a dummy of the driver that
it must follow, so that no separation is padded for the slowest driver, and
will shorten the sense amplifier's decision at ss_cold.

Clock period at 0.75 V
----------------------

At ss_cold an access with its restore takes about 35 ns, so the first 25 ns
period let the next edge arrive during the previous access. The pattern
benches now use 40 ns at 0.75 V and 5 ns above 1 V.

Clock period above 1 V
----------------------

After the release and stop delays were lengthened, a read at tt and 1.2 V
with its restore took about 5 ns, so with a 5 ns period the next access began
while the sense amplifiers' completion was still high, and the new access was
ended at once by the finish logic (``read`` at tt, 1.2 V: WWL pulsed for 0.2 ns
and the write of row 15 never happened). The pattern benches now use an 8 ns
period above 1 V.

Sense amplifier: input stage and reset
--------------------------------------

The plan's tail-selected input pairs gave a large built-in offset (finding 18
of the design review), so the word is selected at the pairs' drains. In the
second pass the internal nodes were found not to be fully reset when ``sel``
rose 1.5 ns before ``sae``: they shared charge with the select network that
the last read had discharged, and sat 16 to 44 mV apart depending on the
previous decision, which showed as an 11 mV band of history-dependent
decisions at ss_cold. The internal reset PMOS was widened from 0.5 to 1 um,
which brings that difference to 0.4 mV. The gates after the latch were given
longer PMOS and the clocked tail was stacked, which took the leakage from
24 nA to 8 nA per amplifier (ff, 0.75 V, 85 C, designer's deck). A read of 1
at ss_cold got slower, from 2.2 to 2.7 ns between ``sae`` and ``dout``.

Mismatch samples that stop at the default tolerance
---------------------------------------------------

In the full run at reltol 1e-3, 3 of 150 ``wtp`` samples and 2 of 150
``halfsel`` samples stopped with "timestep too small" on a resistor-fed level
node of the bench (``wl_level``, ``wwl_level``). The same decks rerun with the
project's 1e-4 finished, and so did the failing decks with 5 fF wire loads on
those nodes or with ``rshunt``. The wire loads were then run on all 30
``halfsel`` samples at ss_cold and 6 of them stopped on ``row_sel_a`` instead,
so they were not kept. Gear at 1e-4 doubles the time of both benches, which
the CI time cannot take yet. Both rows stand open until the samples run
through.

Whole-macro run cost
--------------------

The first whole-macro march took about 80 minutes of one core. A run of the first
six accesses at tt and 1.2 V was profiled with ``.option acct`` (designer's deck,
schematic): 803 time points and 5565 Newton iterations, 28 ms of device evaluation
for each iteration, so about 7 iterations a time point. Every clock edge cost about
21 time points even with no request, because the clock entered the timer's
five-buffer start delay and pulse generator; an access cost about 80. With
``set xtrtol=7``, KLU and ``.save`` of only the measured vectors, the same six
accesses took 186 s with trapezoidal integration and 163 s with gear at the same
tolerance on three of them. Trapezoidal integration stopped at ss_cold with
"timestep too small" on ``vref`` after four accesses, so the pattern benches keep
gear. The clock now reaches only the sequencer, and the timer starts from the
sequencer's access register.

Two Icarus runs in one ngspice
------------------------------

With the access-list tester and the sequencer as two ``d_cosim`` instances of
Icarus, ngspice stopped with a segmentation fault after "This VVP simulation has
already run and can not be reused": Icarus runs one simulation a process. The
march now compiles the tester and the sequencer into one Icarus top level
(``benches/honbit_march_logic.sv``). The other pattern benches run the sequencer as
transistors and hold the tester alone.

Plus-arguments of the tester
----------------------------

A ``d_cosim`` argument written as ``+vectors=PATH`` stopped ngspice with
"Undefined parameter", because the netlist parser reads ``=`` inside the list as
a parameter assignment. The tester takes ``+vectors:PATH`` instead.

Block currents through zero-volt sources
----------------------------------------

To split the standby current by block, each block of ``honbit_core`` was fed from
``vdd`` through its own zero-volt source. The ``standby`` run at ff_hot, which
takes 47 s of one core without them, had not finished after 8 minutes, and the
first six accesses of the march at tt and 1.2 V took over 290 s instead of 136 s
(the same deck with and without the five sources, ``uic`` start, KLU). The
sources were taken out again. Block leakage is measured on the blocks alone.

Upper-case letters in the checkout's path
-----------------------------------------

A pattern bench run from a checkout at a path with an upper-case letter stopped
with "cannot open access list": ngspice lowers the case of the whole netlist,
the strings of ``sim_args`` included, so the tester looked for the vector file
under a lower-cased ``$ROOT``. The project must be checked out at a path in
lower case. The README says so.

Timer at ss_cold
----------------

The first own-transistor timer read right at tt but lost the second read at
ss_cold (0.75 V, -20 C): an access took longer than the 40 ns clock period, so
the next request was dropped and the read of 0 returned the old 1. Three causes
were found in the waveforms. The shared header of the strobe drivers sagged to
0.52 to 0.58 V, because at ss_cold it passes only about 48 uA at an 80 mV drop.
The replica's detector was a small inverter that switched only once the replica
bitline was near 0.15 V, and its buffers added 2 to 3.7 ns before ``saen``. The
restore stages were weak, so ``done`` came 18 ns after the stop. The read-path
drivers (``rel``, ``rgnden``, ``saen`` and the dummy RWL and WL) now sit on
VDD with 0.25 um channels, the header feeds only ``wwlen``, ``rwlen``, ``wlen``
and ``relw``, the replica has two read ports (k = 2) and a larger detector, and
the restore stages are wider. At ss_cold the read now takes 15.21 ns on the schematic with the extracted tile (`read` in the last full run).

Long NMOS channels leak more at ff_hot
--------------------------------------

Stages made slow with long NMOS channels leaked more than short ones: at ff,
0.75 V, 85 C an NMOS leaks about 1.3 nA per um of width at L = 0.13 um and
9.9 nA per um at L = 0.5 um (device sweep, designer's deck). One such device in
the timer leaked 20 nA. Slow NMOS stages are now a long device stacked on a
short one.

Pattern runs that stop at low supply
------------------------------------

At 0.75 V the whole-macro march stopped with "timestep too small ... cause
unrecorded": at tt after 988 ns with the first own timer and after 2.03 us with
the present one, at ss_cold after 1.23 us. Each stop falls at the end of an
access, when the timer's ``done`` crosses into the sequencer in Icarus through
an ADC bridge and the access register clears ``start`` through a DAC bridge,
a loop of a few picoseconds through the event queue. At 1.2 V the same deck
runs through (``function_typical`` met). The same march with the sequencer as
transistors (the ``access`` arrangement) stopped earlier at ss_cold, after
326 ns, with "trouble with node vref", as did ``access`` at tt and 0.6 V after
437 ns with the first own timer. The read path's sense amplifier leaves the tails of its unselected input
pairs held only by off devices, and ``vref`` couples to them through the
reference devices. Neither stop is resolved; the rows that these runs feed
stand in ``signoff/pending``. Trapezoidal integration stopped at tt and 0.75 V
after the first access, so the pattern benches keep gear.

A fault that stops a run is not caught
--------------------------------------

The first circuit fault put the replica's read ports on ground, so the replica
started with the dummy RWL before RGND fell. At ss_cold it gave a swing of
-81 mV, but in the full run the read at sf_cold stopped with "timestep too
small" on ``vref``, and a row with a run that gives no value does not count as
failed, so the fault was not caught. The planted fault now halves the area of
the replica's capacitor: the sense point comes early and the swing at sf_cold
falls to 56 mV against 90 while every read still runs to its end.

Write trip point read from a WL ramp
------------------------------------

The ``wtp`` bench searched the WL level in five bisection steps, each a whole
write access through the timer and the sequencer's gates. A mismatch sample
took about 65 s of one core against the 12 s budget, and every step measured
the write within the timer's pulse of the corner, not the cell's trip point
that the specification asks for (WL swept, WWL high). The bench now opens a
write to word 0 with its strobes from sources in the timer's order and ramps
the WL level from 0 to VDD in 160 ns with WWL and the write drivers on. The
trip point is taken where each written cell crosses half the supply, read from
the waveform by ``honbit.wtp``. With a 1 ns bound on the time step a sample
takes about 4 s, and 0.2 ns moved one sample at sf_cold by 0.6 mV.

Near its trip point the cell flips slowly, so the figure depends on the ramp.
At ss_cold and 0.75 V (no mismatch) it gave 155.6 mV with a 160 ns ramp and
177.3 mV with 320 ns, and a DC sweep of the same circuit flipped the cells
written to 0 between 0.4 and 0.5 V of WL, about 300 mV. The 160 ns ramp is
kept because it understates the trip point. With 30 samples it gave a mean
minus 3 sigma of 217.0 mV at tt and 146.8 mV at sf_cold (``signoff sim``,
0.75 V, extracted cell), against 100 mV.

Half-select bench without the timer
-----------------------------------

The ``halfsel`` bench ran both of its writes through the timer and the
sequencer's gates, at about 15 s a sample against 8. The kit's cells were also
instantiated without their netlist, so ``signoff sim`` refused the deck ("the
schematic of sg13g2_dfrbpq_1 has no .subckt"). The strobes now come from
sources in the timer's order, with the line phase held 10 ns at 0.75 V, five
times the timer's write pulse at sf_cold, so the half-selected cells are
disturbed for longer than in the macro. At ss_cold and 0.75 V the largest move
went from 5.81% to 5.91% of VDD (no mismatch), and 30 samples at sf_cold gave
at most 6.33%. A sample still took about 10 s of one core while other runs
shared the machine, so the bench now integrates with trapezoidal steps, which
took 16% less and moved one sample's figure from 6.185% to 6.198%.

Timer dummies behind the drivers they follow
--------------------------------------------

After the row and column drivers were resized, the timer's dummy WWL and RWL
drivers still had the old sizes, and the dummy RGND sink was a 5 um, four-finger
device where the column has 1.5 um over a 1.5 um shared foot. The dummies now
copy the present sheets: the dummy WWL has the column driver's NAND (0.8 um
over a 1.5 um foot) and its 2.0/0.5 output PMOS, the dummy RWL the row driver's
NAND (0.8 um) and its 1.5/0.5 output PMOS, and the dummy RGND the column's sink
with its foot below. With its 28 fF wire load the exact copy of the WWL driver
switched 1.1 ns after the real WWL of column 15 at ss_cold, because the gates
of the release, RGND and write-replica stages sit on the dummy line as well, so
the wire load is now 10 fF (38 fF with those gates, as one column).
Read access at ss_cold rose from 15.2 to 17.1 ns with the copied dummies (read,
ss_cold, 0.75 V, -20 C, extracted tile).

Read access at ss_cold with the copied dummies
----------------------------------------------

With the copied dummies the read took 17.1 ns at ss_cold. In the waveforms the
selects reached the drivers 3.7 ns after the edge (1.4 ns clock to start, 2.3 ns
of decode in the sequencer), WWL of column 15 rose at 5.8 ns, RWL at 6.2 ns, the
release at 8.7 ns and RGND at 10.1 ns, so the bitline waited 4 ns for the release
and RGND. RGND now falls with the dummy RWL (RWL and RGND together open the read
port, and the precharge holds the bitline until the release), the release stage
has a 0.25 um rather than a 0.5 um NMOS, the RGND enable NAND has 0.13 um
channels, and the replica has three read ports (k = 3), so it trips earlier for
the same swing. The read takes 14.5 ns at ss_cold (read, schematic with full
strobe loads and the extracted tile) with 206 mV of swing for a 0 and 149 mV
for a 1. Of the rest, 3.7 ns are the sequencer's registers and decode and 2.1 ns
the sense amplifier from saen to dout.

Second read lost in the sampled read
------------------------------------

In the sampled read at ss_cold the second read returned the first one's data in
every sample. The timer's done was still high 1 ns after the second edge, so the
access register was held in reset and the request was dropped: the bench drove
the timer's wwl, rwl and sae pins and the header straight from the flop's output,
which then carried the 100 fF decoder dummy, and the access with its restore took
41 ns against the 40 ns period. The bench now makes those levels through the
kit cells that the synthesised sequencer uses (buf_1, nand2b_1, inv_1), and the
shorter access leaves 6 ns before the next edge at ss_cold. Three samples at
ss_cold and three at sf_cold read both values right.

Stops on vref in the pattern benches
------------------------------------

The access bench at sf_cold stops with "timestep too small ... trouble with node
vref" exactly at the clock edge at 260 ns, while the macro is idle and the
first request has not been taken yet. Replacing the macro's MIM capacitor on
vref (which carries a 55 mOhm series resistor in the kit's model) by an ideal
capacitor, and dropping the deck's reltol of 1e-3 for the configured 1e-4, gave
the same stop at the same time. A step bound of 1 ns moved it to 269 ns and a
bound of 2.5 ns to 431 ns, so the step history decides where it falls. vref is
the first node in the deck that no source fixes, so it is also where ngspice
names a step that fails on every node.

With the present timer the march at 0.75 V stopped with "timestep too small ...
cause unrecorded" at 1.43 us at tt and at 393 ns at ss_cold, and access at
sf_cold at the idle edge at 260 ns. None of these is resolved.

A shared header on the WL stages of the 16 row drivers, gated by ``pre`` so that
it is on only during an access, took the drivers' leakage from 142.8 to 126.6 nA
(``leakage``, ff_hot, 0.75 V, 85 C). With it, ``access`` at tt and 1.2 V stopped
on ``vref`` at 62 ns, where the same deck without it ran through with no wrong
bit, so the header was not kept.

Sequencer standby leakage over its budget
-----------------------------------------

The sequencer drew 261.8 nA from vddd in standby at ff_hot, 0.75 V and 85 C
against its budget of 230 nA. Fourteen kit flops took 189 nA of it (13.0 nA
each holding 0, 16.6 nA holding 1), and 37 gates the rest; an output that idles
low behind a single off PMOS (inverter, AND, buffer) leaked about 3 nA, one
behind two or three off PMOS in series (NOR with every input high) 0.7 to
1.1 nA (cell deck of the kit cells, ff, 0.75 V, 85 C). The address, write and
data registers are now kit latches (sg13g2_dlhrq_1, 9.3 to 10.3 nA closed),
open while clk is low, a request is asked and no access runs, so they are
closed in standby. The access register takes en directly and is cleared by
sync[1], which drops one AND gate. The word selects, wl, rgnd and the port
aliases wwl and sae are single NOR or NAND gates whose inputs idle at the
level that stacks their off devices. The sequencer now draws 213.8 nA
(standby at ff_hot, 0.75 V, 85 C).

Where the drivers' standby current goes
---------------------------------------

The leakage bench at ff_hot, 0.75 V and 85 C gives 142.8 nA for the row and
column drivers, write drivers and precharge together, against a budget of 60.
The drain currents of each device of row 0, column 0 and the timer were printed
after the settled transient (a copy of the bench with a ``print`` of each
device's ``ids``, 25 December 2026). Column 0's precharge devices deliver
4.77 nA into its bitlines, which are held up against the junction and
subthreshold leakage of 16 cells' ports, so the precharge of 16 columns accounts
for about 76 nA. The off WL pull-up of a row driver (2.5/0.25 um) leaks
1.28 nA, and the write drivers' pull-downs sit behind three off devices in
series. The precharge must stay on in standby, because the
bitlines gate the pull-down feet of every cell of their column.

Request latches without their reset pin
---------------------------------------

read_slang turned the reset of the request latches into a term of the latch
enable and a gate on every data input, so the latches were mapped to
sg13g2_dlhq_1 with eleven AND gates in front. Yosys' own reader keeps the
asynchronous reset and maps them to sg13g2_dlhrq_1, so scripts/synth_seq.sh
now reads the sequencer with read_verilog -sv.

Kit cells netlisted with guessed pin orders
-------------------------------------------

While the kit's sg13g2_stdcell.spice was truncated to one cell on this
machine, scripts/synth_seq.sh still wrote a SPICE netlist: Yosys found no
blackbox for the other cells, guessed their port order, and the netlist
connected flop pins in the wrong order without any error. The conversion now
runs hierarchy -check on the blackboxes, so a missing cell stops the build.

Power grid of the flow on a small block
---------------------------------------

At 30% utilisation the sequencer's core was 51 um wide, and the platform's
power grid stopped with PDN-0185, because its TopMetal straps start 13.6 um in
and need 40 um. The flow now runs at 8% utilisation, a core about 100 um wide.

Clock-gating check on the latch enable
--------------------------------------

OpenSTA took the NOR of clk, en and start that opens the request latches for a
clock gate and required en before the falling edge, 0.93 ns of negative slack
at the slow corner with the pins changing 1 ns after that edge. The latches
need only be closed by the rising edge, so the inferred gating checks are
disabled in flow/constraint.sdc and the latch setup checks time the path.

Power-up ramp stopped on vref
-----------------------------

The power-up bench stopped with "timestep too small ... trouble with node
vref" at about 705 ns of the 1 us ramp (tt, ramp to 0.75 V), when the supply
passed about 0.53 V. Gear integration stopped there at reltol 1e-3 with KLU
and at 1e-4 with the sparse solver, and with vref held at its final level
from the start. Trapezoidal steps run through the whole bench in 160 CPU-s,
so benches/powerup.sp sets method=trap for itself.

Read ends about 4 ns after the data
-----------------------------------

In a read of 0 at ss_cold (``read``, 0.75 V, -20 C, the waveform of
``make plots``) ``saen`` rises 12.5 ns after the clock edge and ``dout`` falls
at 14.5 ns, but RWL falls only at 18.4 ns and RGND rises at 20.5 ns, so the
bitline of column 15 is discharged to about 20 mV for some 3 ns before the
precharge returns. While it is low, the M1 feet of that column's cells are cut
and they hold their data on charge. The reads of 0 in ``access`` at tt and in
the 30 sampled reads at ss_cold left every other cell of the column with its
data. The end chain of the timer was not shortened.

Request latches and NOR gates undone
------------------------------------

With the request latches and the NOR output gates, ``read`` at ss_cold wrote
the second access to the wrong row: the read before it cleared the access
register 3.5 ns before the next edge, and the address latches, opened only
then, passed the new address 1.1 ns after that edge, so the write went to the
row of the read (``read``, ss_cold, 0.75 V, -20 C, waveforms of the latch
outputs). With flops in their place the read of 0 came back right but took
18.49 ns, because the NOR gates' series PMOS slowed the selects and the read
strobes. The sequencer again registers the request in flops at every edge and
decodes with the gates that synthesis chooses, which gives 14.52 ns and a
sequencer leakage of 258 nA (``standby``, ff_hot, 0.75 V, 85 C). The access
register still takes ``en`` directly and is cleared through ``sync[1]``.

Cause of the stops in the pattern benches
-----------------------------------------

The stops named ``vref`` or "cause unrecorded" are one time step that is too
long for Newton's method, which then diverges to NaN on every node; each
shorter retry starts from that iterate, so the step runs down to its minimum.
The node that ngspice names is only the first of its node list. This was found
on hand copies of ``access`` at sf_cold and ``march`` at ss_cold: the stop at
260 ns stayed with an operating-point start, with ``vref`` on a 1 mOhm source,
with the sense amplifiers replaced by their input capacitance, with the tester
replaced by PWL sources, with trtol 1, itl4 100, the sparse solver, tighter
abstol and vntol, and with a lower chgtol alone. Two steps fail. The first step
after a clock edge's breakpoint is a tenth of the step before it, 1 ns with
the quarter-period bound, and crosses the whole 100 ps edge and the flops at
once. At the end of an access the timer's stop latch regenerates within one
step, and at 0.75 V its nodes move a few fC, below the default chgtol of
10 fC, so the truncation error never shortens that step. At 1.2 V the charges
are larger, which is why the runs at 1.2 V went through.

``access`` and the sampled read now bound the step to 2 ns and set chgtol to
1e-15. ``access`` at sf_cold then runs through with no wrong bit and a
separation of 754.8 ps (762.1 ps with chgtol 1e-16, 1% away, and twice the
CPU). With chgtol 1e-16, ``access`` at ss_cold gave 1493 ps and at tt and
1.2 V 198.5 ps, which was 245.5 ps with the default chgtol, so the earlier
separations were not converged. A run of ``access`` at 0.75 V takes about 6 minutes of one core
against 4, and a sampled read about 30 s against 20; 30 samples at sf_cold
then all ran, with no wrong bit. The march at ss_cold and 0.75 V with chgtol
1e-16 ran through with no wrong bit (1.053 pJ a read, 0.781 pJ a write) in
2603 s of one core.

The clock-held-high bench stopped in the same way at sf_cold and 85 C (267 ns,
"cause unrecorded"). With chgtol 1e-15 and its 100 ns step bound kept for the
held stretches, ``signoff sim signoff/honbit.toml clkhigh --corner sf_cold --at
temp=85`` ran through with no wrong bit in 354 s of one core, so
``benches/clkhigh.sp`` sets chgtol 1e-15.

The march at ss_cold and 0.75 V with chgtol 1e-15 and the 2 ns step bound of
``access`` still stopped ("cause unrecorded", 1.11 us, after 714 s of one
core), so chgtol 1e-15 does not cure the march with its sequencer in Icarus.

The march then ran with trapezoidal integration, chgtol 1e-15 below 1 V and the
step bound of a quarter period (``signoff sim signoff/honbit.toml march``, one
core each, 25 December 2026): at 0.75 V it ran through with no wrong bit at tt,
ss_cold, sf_cold, fs_hot and ff_hot, and at tt and 1.2 V with the default chgtol,
also with no wrong bit, as it did again in the final CI run with chgtol set in
the deck's control block. The 2 ns step bound of ``access`` gave the same figures
at tt and ss_cold in 8 to 13% more time, and at 1.2 V chgtol 1e-15 took 1199 s
against 723 s. Gear with chgtol 1e-15 took over 25 minutes at tt and 0.75 V
without finishing. The same march on the schematic tile in place of the
extracted one stopped at tt and 0.75 V after 1.03 us ("cause unrecorded"), so
the cure is not robust: it is kept because each signed-off run is repeatable
and ran through, and a stop in CI voids the row rather than passing it.

The sampled read with trapezoidal integration ran all 60 samples at ss_cold and
sf_cold with no wrong bit, in 18.8 s of one core a sample on average (21.4 at
most) against 30 with gear, so ``benches/sampled_read.sp`` uses it. ``access``
with trapezoidal integration ran at tt, ss_cold, sf_cold, fs_hot and ff_hot with
no wrong bit in about the time that gear takes.

Misses at the crossings and at 0.6 V
------------------------------------

``make crossings`` (``doc/crossings.rst``) ran every bench with its figures at
every crossing except two. At ff, 1.32 V and -20 C with R and C bcs, ``access``
separated the column's WWL rising from the precharge release by only 116.7 ps
against the 150 ps of ``phase_nonoverlap``: the release is started from the dummy
column driver, which at the fast cold crossing leads the loaded column line by
more than at the signed-off corners. It is not mended and is listed in
``signoff/pending``. At ss, 0.75 V and 85 C, the stretch run at 0.6 V stopped
("trouble with node vref", 445 ns).

At 0.6 V, ``access`` wrote row 3 of word 1 back to 0 only in part: the four cells
of that word kept 1 while every read returned the expected word, at tt and 25 C
and at the crossings sf_hot, fs_cold and both R and C extremes (4 wrong cells
each). The stretch row ``function_0v6`` is therefore missed; it gates nothing,
and the sign-off reports it as a note rather than a failure.

``access`` with gear steps and chgtol 1e-15 still stopped at ss_cold ("trouble
with node vref", 473 ns), in a single run and again in CI. With trapezoidal
steps it ran through at every corner with no wrong bit, so ``benches/access.sp``
uses them. At ff_hot the separation of the column's WWL from the precharge
release is 143.3 ps, short of the project's 150 ps. The release stage's
pull-down at L = 0.4 um in place of 0.25 um gave 174.7 ps at ff_hot and 136.4 ps
at the ff, 1.32 V, -20 C crossing, with the read at ss_cold unchanged at
14.51 ns, but in a full CI run the march at sf_cold and 0.75 V then stopped
("cause unrecorded", 1.11 us), so it was not kept; at L = 0.6 um the read at
ss_cold stopped on ``vref``. The row stays open.

The power-up bench stopped in CI on ``vref`` at 708 ns, during its first write at
0.75 V, with trapezoidal steps and the default chgtol, and again with chgtol
1e-15 alone (710 ns). With chgtol 1e-15 and the 2 ns step bound of ``access``
it ran through with every power-up row met (``signoff sim signoff/honbit.toml
powerup``, 25 December 2026).

The model's planted fault (the read port at a third of its width) was not caught
in CI: the read bench inside the model bench stopped at ss_cold ("timestep too
small", 397 ns), and a row without a value does not count as a failure. With
chgtol 1e-15 in the read bench the patched copy ran at every corner, and the
model stayed within 1.8 to 11.7% of the transistors, inside the 15% limit. On
the earlier read path the same fault gave 19.7% at tt. The cause of the change
was not isolated, and the fault is listed in ``signoff/pending``. The read bench
kept the default chgtol then: with 1e-15 it gave 14.38 ns at ss_cold against
14.52, and every read row was met either way.

Looser tolerances in the march
------------------------------

The march is the largest part of the CI time (103 of 233 CPU-minutes in the CI
run before the sampled write and the heavier dummy column). Variants of the march deck were run on the first
13 accesses at ss_cold and 0.75 V (the deck of that CI run cut at 16 periods,
one core each, ``.option acct``):

.. list-table::
   :header-rows: 1

   * - Variant
     - CPU s
     - Time points
     - Result
   * - as signed off
     - 245
     - 2519
     - ran through
   * - vntol 1e-4
     - 133
     - 1052
     - stopped in the fifth write
   * - abstol 1e-10
     - 236
     - 2479
     - ran through
   * - reltol 2e-3
     - 181
     - 1504
     - ran through, energies within 0.6%
   * - xtrtol 15 in place of 7
     - 205
     - 1656
     - ran through, energies within 0.6%
   * - step bound of half a period
     - 249
     - 2518
     - ran through
   * - ``bypass=1``
     - 287
     - 2519
     - ran through; run beside other work, so its time is not comparable

On 29 periods, reltol 2e-3 with xtrtol 15, reltol 2e-3 with xtrtol 10 and reltol
3e-3 alone all stopped ("timestep too small", 308 ns). ``set xtrtol=15`` in the
deck's control block was then run on the whole march at every corner
(``signoff sim signoff/honbit.toml march``): the runs at tt and 1.2 V (101 ns),
ss_cold (713 ns), fs_hot (787 ns) and ff_hot (543 ns) stopped, so no looser
tolerance was kept. Matrix load, which is the PSP evaluation of about 4,300
devices, is 89% of a run's time; the march holds the whole macro, so its cost
is not cut further and ``ci_time`` stays open.

Where the march spends its steps
--------------------------------

The march was cut to its first 10.5 periods (about seven accesses) and run at
0.75 V with ``.option acct`` (``signoff sim signoff/honbit.toml march``, 25
December 2026). At tt it took 1465 time points, 269 of them rejected, and 5557
Newton iterations, 3.8 a point; matrix load was 118 of 134 s. An access costs
about 145 accepted points. About 40 of them follow the clock's rising edge, the
end of the access and the falling edge, where a breakpoint cuts the step to a
tenth of the one before and it then doubles back over eight to ten points.

Variants at ss_cold, counted in Newton iterations because the CPU seconds
depend on what else runs:

.. list-table::
   :header-rows: 1

   * - Variant
     - Iterations
     - Time points
     - Result
   * - as signed off
     - 5754
     - 1453
     - ran through
   * - itl4 6 or 20
     - 5754
     - 1453
     - identical, so no point fails Newton's limit and the rejections come from
       the truncation error
   * - bridge and tester delays 0.1 ps in place of 1 ps
     - 5754
     - 1453
     - identical
   * - the four MIM capacitors without their 55 mOhm series resistor
     - 5759
     - 1456
     - ran through
   * - vntol 1e-4
     - 5558
     - 1466
     - ran through
   * - reltol 2e-3
     - 4475
     - 1042
     - ran through
   * - xtrtol 12
     - 5824
     - 407
     - stopped
   * - xmu 0.4
     - 4312
     - 291
     - stopped on ``vref`` at 274 ns

A clock of smooth tanh edges (80 ps from 10 to 90%) in place of the pulse took
5153 iterations against 5557 at tt and 0.75 V. The only large saving is
the looser reltol, so the whole march was run with reltol 2e-3 at its six
corners (``signoff sim signoff/honbit.toml march``, 25 December 2026). It
stopped at four of them: tt at 1.2 V after 119 ns, and at 0.75 V tt after
1.07 us, ss_cold after 1.15 us and sf_cold after 710 ns (``vref``). None of
these variants was kept, because a stop voids a row in CI.

The same deck's CPU seconds moved with the load on the machine: 24.1 ms an
iteration when it ran alone, 25.1 ms with a few other runs and 30.9 ms with ten
runs on the eight threads, so the CPU time of a CI run on all eight threads is
inflated against a run on two cores. ``signoff`` follows the CPU affinity (two samples at a time under
``taskset -c 6,7``), so a run under ``taskset`` stands for the 2-core machine.

A self-timed read keeps its time with a narrow cell port
--------------------------------------------------------

With chgtol 1e-15 in the read bench, the model's planted fault (the bit cell's
read port at a third of its width) ran through at ss_cold: ``read_ns`` 14.49
against 14.38 without it, and a swing of 16.8 mV against 149.5 mV
(``signoff sim signoff/honbit.toml read --corner ss_cold`` on a patched copy).
The sense point comes from the replica, which the fault leaves as it is, so the
access time hardly moves and only the swing shows the fault; the model, which
takes the read time from the same timer, stays within 15%. The fault stays in
the configuration as a listed miss. A second fault narrows the replica's own read
ports to a third: the sense amplifiers then fire late, and the read at ss_cold
took 16.71 ns against the 15 ns of ``read_access``, which catches it. The read
bench now sets chgtol 1e-15 like the other pattern benches; every read row was
met at every corner with it (``read_ns`` 14.38 at ss_cold, swings 142.4 to
260.1 mV, sense margins 1381 to 12140 ps).

Release behind a heavier dummy column
-------------------------------------

The precharge release follows the timer's dummy column driver, whose output
carried one WWL column (38 fF). At ff_hot the real column's WWL crossed half
the supply only 143.3 ps before the release, and at the ff, 1.32 V, -20 C
crossing 116.7 ps, against the 150 ps of ``phase_nonoverlap``. The dummy now
carries 10 fF more (48 fF). With 5 fF more, ``access`` gave 172.9 ps at ff_hot
and 143.4 ps at the cold crossing; with 10 fF, 202.2 ps at ff_hot and 168.4 ps
at the crossing, and at tt, ss_cold, sf_cold and fs_hot 281.5, 1908, 1017 and
943.1 ps, every run with no wrong bit. The read at ss_cold stayed at 14.38 ns,
and the whole march ran through at every corner with no wrong bit (``signoff
sim signoff/honbit.toml access read march``, 25 December 2026). The longer
release pull-down tried before for the same row is not needed.

Routed sequencer in the benches
-------------------------------

The flow's port buffers (45 buf_1 and one buf_16, an upsized input buffer on
``addr[0]``) drew about 150 nA from ``vddd`` in standby, so the flow now leaves
the ports unbuffered (60 cells; no route violation, setup slack 3.096 and
3.045 ns, hold slack 0.296 and 0.125 ns at the slow and fast corners). With
that netlist in the benches, on the timer before the heavier dummy column,
every function, clock-held-high and power-up row was met, but the read at
ss_cold took 16.31 ns against the 15 ns of ``read_access`` (14.52 ns with the
synthesised netlist) and standby rose to 661.4 nA (sequencer 318.5). The sense
enable came 1.79 ns later: the two buf_4 stages of the clock tree and the
fanout buffer that the flow puts on ``start``, which drives nine loads against
the Liberty limit of eight. A clock tree of buf_1 gave 16.83 ns and 633.5 nA.

Two changes brought the read back. A copy of the access register
(``select_gate``) now gates the row and word selects, so ``start`` drives five
loads and the flow puts no buffer on it. Both registers carry ``keep``, because
Yosys merges equal registers. After clock tree synthesis a hook of the flow
(``flow/pin_clock.tcl``) moves the clock pins of ``start``, the select copy, the
write register and the two word-address registers from the tree to the ``clk``
pin. With ``start`` and the write register alone on the pin the read at ss_cold
took 13.99 ns, but the column WWL at ff_hot then crossed only 115 ps before the
precharge release, against the 150 ps of ``phase_nonoverlap``, because the
selects still came through the tree; with the select copy and the word address
on the pin as well it crossed 224.6 ps before. The row address stays on the
tree, since a row select that settles late can only lift an RWL, which moves no
charge while RGND is high. The tree then clocks only the row address, data and
reset registers, so it is built of buf_1, which leak 37 nA less than the buf_4
stages in standby at ff_hot and 0.75 V. The flow routes this netlist without a
violation, with setup slacks of 2.922 and 2.968 ns and hold slacks of 0.296 and
0.124 ns at the slow and fast corners, and every transistor bench now runs it.
The data registers stay on the tree, so ``din`` now needs 1055 ps of hold after
the edge at ss_cold (``make pins``), which the datasheet states. In the CI run
of commit bf7ba77 the read at ss_cold took 14.01 ns (14.38 on the synthesised
netlist) and every row but ``standby_leakage`` was met. Standby rose from 600.9
to 647.9 nA, of which the sequencer drew 305.0 nA against 258.0: the select copy
and eleven buf_1, four in the clock tree, five that the flow puts on ``rst_n``
and ``address[4:2]`` and two for the port aliases ``sae`` and ``wwl``. A tree of
buf_4 had drawn 342.3 nA in the sequencer and one of buf_2 317.6 nA. The
figures of the variants (13.99 ns, 115 ps, 37 nA, 342.3 and 317.6 nA) come from
single ``signoff sim`` runs of ``read`` at ss_cold, ``access`` and ``standby`` at
ff_hot on the schematic with each flow variant (25 December 2026); 224.6 ps and
the flow's slacks are those of the CI run of commit bf7ba77.

Sampled write
-------------

``sampled_write`` runs the critical column of the sampled read through two
writes (0 into row 14, which holds 1, then 1 into row 15, which holds 0) from
the timer's own pulse, with mismatch in every device, and checks all 16 cells of
the column before the next edge. With the sampled read's 2 ns step bound, 3 of
60 samples stopped on ``vref`` while a written cell flipped and a timer latch
regenerated in one step of about 0.5 ns; with a 1 ns bound one sample still
stopped, and with 0.5 ns all 60 ran, for about 8% more iterations. On the
present timer all 60 samples at ss_cold and sf_cold wrote with no wrong cell
(``signoff sim signoff/honbit.toml sampled_read sampled_write``, 25 December
2026), as did the sampled read.

The model's path bench stopped at fs_hot on ``vref`` after the dummy column
was made heavier; with chgtol 1e-15 and trapezoidal steps, as in the other
timer benches, the model bench ran at every corner, 6.9 to 10.7% from the
transistors.

``make crossings`` was run again on the present timer (25 December 2026,
``doc/crossings.rst``). Every locked and project row held at every crossing,
``phase_nonoverlap`` at 168.4 ps at the ff, 1.32 V, -20 C crossing. The stretch
runs at 0.6 V stopped on ``vref`` at ss_hot, sf_hot and fs_cold and missed by 4
bits at tt with R and C at either extreme.

Plot target refused its own default
-----------------------------------

``make plots`` stopped before any simulation: the plot names were an argument
with a list of choices and a list as its default, which Python 3.11's argparse
checks against the choices as one value and refuses. The script now takes any
names and refuses an unknown one itself. The plots were then drawn again on the
present timer (``make plots``, 25 December 2026, 5.7 minutes of wall time).
