Subdra datasheet
================

Subdra is a 16-word by 16-bit SRAM macro of 8T cells on two rails, in SKY130 with
1.8 V devices. A read boosts the selected read wordline and every column's cell
supply to VBOOST, 150 mV above the periphery rail VCC, which lowers the read VMIN.
Every figure below is from the final sign-off run (``.ci/run`` in a fresh clone) unless
its row says otherwise, and each names its bench.

Where the figures come from
---------------------------

.. list-table::
   :header-rows: 1

   * - Part
     - Simulated as
   * - Column (16 cells, read_sense, supply_mux, write_driver)
     - extracted layout (capacitance only), in every bench
   * - Row decoder (predecoders, row NAND gates, wordline drivers)
     - extracted layout (capacitance only), in the whole-macro benches and ``write``;
       the read, VMIN, model and ``boost_rail_off`` benches build their row path from
       its leaves' schematics, and the model's whole-macro energy run simulates its
       SPICE level with the estimated wires
   * - Bit slices (input latch, split shifter, output latch of each bit)
     - drawn and signed off alone; the macro's benches simulate their schematic,
       since their extraction takes the read energy over 5 pJ (section "Layout")
   * - Control, rail switch, well selector
     - schematic, kit devices with junction areas and wire loads estimated from the
       kit's metal capacitance
   * - Boost rail off mode and power-up
     - the critical column (extracted) with its row path, control, well selector, rail
       switch and split shifter, the other rows and columns as their loads
   * - Self-test (March C-)
     - RTL in Icarus, on the model and, for the four-word segment, on the transistor
       macro through ngspice's ``d_cosim``
   * - Shmoo and read delay against VCC
     - real-number model, characterised at each corner from block benches of the
       extracted column and the schematic periphery

The macro holds no feedback amplifier, so no stability row applies. The sense is a
precharged bitline with an inverter, the wordline drivers are cross-coupled level
shifters that are set by their inputs on every access, and every bias is a rail. The
one block that starts up by itself is the well selector, whose cross-coupled pair puts
the higher rail on the well rail VNW before any logic is powered. Its start-up is shown
by the ``boost_rail_off`` bench in three orders of power-up (section "Boost rail off
mode").

Supplies and bias scheme
------------------------

.. list-table::
   :header-rows: 1

   * - Rail
     - Range
     - Feeds
   * - VCC
     - 1.35 V to 1.8 V
     - periphery, cell supply in write and retention, keeper and sense
   * - VBOOST
     - VCC + 150 mV, at most 1.95 V; 0 V or open with RAIL_OFF high
     - wordline rail VWL, cell supply in read, well rail VNW
   * - VSS
     - 0 V
     - ground
   * - VNW (inside)
     - VBOOST, or VCC with the boost rail off
     - n-wells of the cells, the supply and rail switches, the split shifters and the
       well selector

The rails may come up and go down in any order. The well selector puts the higher of
VCC and VBOOST on VNW, so no p+ junction on VCC, VCS, VWL or VBOOST forward-biases into
its well in steady state. A boost-absent detector on VCC takes the macro into the boost
rail off state by itself whenever VBOOST falls well below VCC, with RAIL_OFF low too.
The detector trips only once VBOOST is a PMOS threshold below VCC: 0.7 V at ss and
-40 C, 0.3 V at ff and 125 C. Between that point and VCC, VNW follows VBOOST below
VCC, so VBOOST may cross that window on a ramp but must not be held in it.

.. list-table::
   :header-rows: 1

   * - Mode
     - Selected RWL
     - Selected WWL
     - Cell supply VCS
     - Wordline rail VWL
   * - Read
     - VWL
     - 0
     - VBOOST
     - VBOOST
   * - Write
     - 0
     - VWL
     - VCC
     - VBOOST
   * - Retention (CE low)
     - 0
     - 0
     - VCC
     - VBOOST
   * - BOOST_OFF high
     - as above
     - as above
     - VCC
     - VCC
   * - Boost rail off (RAIL_OFF high, CE low; VBOOST at 0 V, open or up)
     - 0
     - 0
     - VCC
     - VCC

VNW sits at VBOOST in every mode but the last, where it sits at VCC. With BOOST_OFF
high and RAIL_OFF low, VNW stays within 1 mV of VBOOST (``leakage``, ff, 125 C,
1.35 V), on its switch alone.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - access on the rising edge; high phase 6 ns to 10 ns, low phase precharges
   * - CE
     - in
     - access enable; low gives a retention cycle
   * - WE
     - in
     - 1 writes D into word A, 0 reads word A
   * - A[3:0]
     - in
     - word address
   * - D[15:0]
     - in
     - write data
   * - Q[15:0]
     - out
     - read data, held until just after the next read's rising edge
   * - BOOST_OFF
     - in
     - static margin screen: holds the cell supply and the wordline rail at VCC
   * - RAIL_OFF
     - in
     - static; high, with CE low, lets VBOOST go to 0 V or open while the cells keep
       their data on VCC
   * - VCC, VBOOST, VSS
     - supply
     -

A, CE, WE, D and BOOST_OFF must be stable from 4 ns before to 1 ns after the rising
clock edge. The ``array`` bench drives them with wrong values outside that window.

.. list-table::
   :header-rows: 1

   * - Timing
     - Value
   * - Clock period
     - 20 ns (50 MHz), one access a cycle
   * - High phase
     - 6 ns to 10 ns; the production self-test runs at 6 ns
   * - Setup of A, CE, WE, D, BOOST_OFF to the rising edge
     - 4 ns
   * - Hold after the rising edge
     - 1 ns
   * - Q valid after the rising edge
     - 6 ns at most
   * - Q held after the next read's rising edge
     - 0.37 ns at least, VCC 1.35 V to 1.8 V (ff, 1.8 V)

Every figure in this datasheet holds with each Q driving one ``sky130_fd_sc_hd__inv_1``
and 10 fF of wire, the load of every bench. A heavier load adds its charge to the read
energy and its delay to clock to Q. In the read that sets the read energy every Q
rises, so each femtofarad more on every Q adds about 16 x 1 fF x (1.35 V)^2 = 29 fJ.
The 0.49 pJ below the 5 pJ limit thus allows about 17 fF more on each Q, and a kit
flop's D pin with 50 fF of wire on each Q takes the read energy over 5 pJ: the D pin of
``sky130_fd_sc_hd__dfxtp_1`` is 1.68 fF against the inverter's 2.30 fF in the kit's
typical Liberty, so each Q carries 39 fF more, which adds about 1.15 pJ to the 4.51 pJ
(about 5.66 pJ).
These are estimates from the load's charge at VCC; no bench has run another load.

The output latch opens when the next read starts, while the bitline is still
precharged, so Q drops to 0 until the new word arrives. The old word therefore holds
only for the output hold time above, which the ``read`` bench measures from the
clock edge to Q leaving a stored 1 at VCC/2. The latch opens soonest at the top of the
supply, so the figure comes from ff at 1.8 V, with 10 fixed-seed mismatch samples at
each end of the temperature range, on the extracted column and the schematic periphery::

    signoff sim signoff/subdra.toml read --corner ff_hot --samples 10 --at vdd=1.8 --at temp=-40

and the same with ``temp=125``. Q held for 0.377 ns to 0.392 ns at -40 C and for
0.373 ns to 0.388 ns at 125 C. The same commands at 1.35 V gave 0.838 ns to 0.881 ns
at -40 C and 0.600 ns to 0.637 ns at 125 C. A flop that captures Q on the clock edge
of the next read must have a hold requirement below 0.37 ns less the skew by which
its clock arrives after the macro's CLK pin.

Clock to Q at each corner, from the ``read`` bench (critical column with its row path,
every bit toggling, VCC 1.35 V) and, at 1.8 V, from the transistor read path that the
``model`` bench runs beside the model, both in the final ``.ci/run``:

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C, 1.35 V
     - 125 C, 1.35 V
     - Output hold, -40 C and 125 C
     - Corner's own temperature, 1.8 V
   * - tt
     - 3.51 ns
     - 3.95 ns
     - 1.06 ns, 0.74 ns
     -
   * - ss
     - 4.41 ns
     - 4.84 ns
     - 1.33 ns, 0.89 ns
     -
   * - sf
     - 3.55 ns
     - 3.84 ns
     - 1.28 ns, 0.74 ns
     -
   * - ff
     - 2.81 ns
     - 3.24 ns
     - 0.85 ns, 0.62 ns
     - 2.45 ns (125 C)
   * - fs
     - 3.63 ns
     - 4.13 ns
     - 0.95 ns, 0.76 ns
     - 2.92 ns (125 C)

The long read stack loses current with mobility when hot, while the periphery speeds
up, so every corner reads slowest at 125 C. At ss and 125 C the discharge takes
3.94 ns and the periphery 0.90 ns.

Timing and function
-------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Bench, corner
   * - Read delay, CLK to Q
     - 6 ns
     - 4.84 ns at ss and 125 C (worst of five corners at -40 C and 125 C);
       over 10 fixed-seed samples at ss, 4.31 ns to 4.46 ns at -40 C and
       4.76 ns to 4.92 ns at 125 C
     - ``read``, VCC 1.35 V
   * - Write, CLK to 90 % of the rail
     - 10 ns
     - 3.41 ns to 3.94 ns over 10 samples, 6 ns and 10 ns high phases (last
       ``.ci/run``, drawn row decoder)
     - ``write``, ss_cold, VCC 1.35 V
   * - Checkerboard and inverse, whole macro
     - 512 bits
     - 512 bits at every corner, rows 0, 1, 14 and 15 at ff_hot and fs_hot
       at 1.8 V, and at ss and 125 C at 1.35 V
     - ``array`` at VCC 1.35 V, ``array_short``

VMIN
----

VMIN is the lowest VCC, found by 10 mV bisection from 0.6 V to 1.8 V, at which the
critical column reads a 1 after a 0 within 6 ns, at ss and -40 C. VBOOST follows
VCC + 150 mV in both searches, and the boost-off search asserts BOOST_OFF.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value over 5 fixed-seed samples
   * - VMIN with boost
     - 1.23 V
   * - VMIN with the boost held off
     - 1.33 V to 1.34 V
   * - Gain (limit at least 80 mV)
     - 100 mV to 110 mV
   * - Periphery share of the access at the boosted VMIN
     - 25.1 % to 25.7 %

Each sample, from the ``vmin`` bench of the final ``.ci/run`` (extracted column,
10 mV bisection):

.. list-table::
   :header-rows: 1

   * - Sample
     - With boost
     - Boost off
     - Gain
     - Periphery share
   * - 1
     - 1.23 V
     - 1.34 V
     - 110 mV
     - 25.1 %
   * - 2
     - 1.23 V
     - 1.33 V
     - 100 mV
     - 25.5 %
   * - 3
     - 1.23 V
     - 1.34 V
     - 110 mV
     - 25.7 %
   * - 4
     - 1.23 V
     - 1.34 V
     - 110 mV
     - 25.2 %
   * - 5
     - 1.23 V
     - 1.33 V
     - 100 mV
     - 25.5 %

.. image:: vmin_samples.png

The plots in this datasheet are drawn by ``doc/plots.py`` from the figures that the
benches of the final ``.ci/run`` printed. This one is from ``vmin`` at ss_cold,
extracted column, 5 fixed-seed samples.

At ss and 125 C, without mismatch, the search gives 1.21 V with boost and 1.39 V with
the boost held off, a gain of 180 mV with the periphery at 20.5 % of the access
(``signoff sim signoff/subdra.toml vmin --corner ss_cold --at temp=125 --samples 0``,
final design, extracted column). The cold end therefore binds the gain. The widened
read stack of ``make vmin-wide-stack`` bisects 1.12 V against 1.23 V (no mismatch),
110 mV lower, which shows that the discharge and not the periphery sets the VMIN.

The unboosted VMIN can lie at the lowest VCC of 1.35 V at ss and -40 C. The weak cell
needs its boost there, and the boost-off screen runs at a VCC chosen from this figure.
The shmoo below is the model's at ss_cold, with a 6 ns high phase, in 50 mV steps. The
bars mark the VMINs that the ``model`` bench bisected on transistors without mismatch
(1.23 V and 1.34 V).

.. image:: shmoo_ss_cold.png

Shmoo from the ``model`` bench at ss_cold (model, characterised on the extracted
column and the schematic periphery).

Write VMIN
~~~~~~~~~~

Write VMIN is the lowest VCC, by 10 mV bisection, at which the critical column writes
1 over 0 and 0 over 1 so that each cell has flipped as the write wordline falls in a
6 ns high phase, keeps the value, and has both storage nodes past 90 % of the rail
within 10 ns of the clock edge, as the write row asks. The VMIN with both nodes settled
inside the 6 ns high phase is given beside it. It is a recorded run (``make
write-vmin``, ss_cold, 5 fixed-seed samples, extracted column, final design), not a
row of the sign-off.

.. list-table::
   :header-rows: 1

   * - Sample
     - Write wordline boosted
     - BOOST_OFF
     - Gain
     - Settled in the high phase, boosted and BOOST_OFF
     - Write of 1 at 1.35 V
   * - 1
     - 1.12 V
     - 1.15 V
     - 30 mV
     - 1.19 V, 1.22 V
     - 2.65 ns
   * - 2
     - 1.15 V
     - 1.17 V
     - 20 mV
     - 1.21 V, 1.23 V
     - 2.94 ns
   * - 3
     - 1.15 V
     - 1.16 V
     - 10 mV
     - 1.21 V, 1.22 V
     - 3.03 ns
   * - 4
     - 1.16 V
     - 1.18 V
     - 20 mV
     - 1.23 V, 1.25 V
     - 3.11 ns
   * - 5
     - 1.16 V
     - 1.17 V
     - 10 mV
     - 1.22 V, 1.24 V
     - 3.14 ns

Below VMIN the write of 1 misses first, by settling late, never by failing to flip. The
write driver lifts the bitline only part of the way, so Q finishes its rise through the
cell's own Q-side pull-up after the wordline falls. That pull-up is a 0.42/0.22
standard-threshold device, stronger than the cell's other pull-up (design notes). The
boosted wordline gains 10 mV to 30 mV, and the worst sample writes down to 190 mV below
the lowest VCC, 180 mV with BOOST_OFF.

Energy and leakage
------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Bench, corner
   * - Read energy, both rails, one clock period
     - 5 pJ
     - 4.51 pJ (read after a write, from the write's falling edge); 3.03 pJ (all
       bits discharging after a read); 2.34 pJ (all bits holding after a read)
     - ``energy``, tt, VCC 1.35 V, 50 MHz (``signoff sim`` on the final design)
   * - Read energy with WE pulsed in the low phase before it
     - none
     - 5.78 pJ
     - ``energy``, tt, VCC 1.35 V (``signoff sim`` on the final design)
   * - Retention current, boost off, clock stopped low (stretch)
     - 2 uA
     - 0.98 uA (VCC 0.96 uA, VBOOST 0.02 uA), met
     - ``leakage``, ff_hot, VCC 1.35 V (last ``.ci/run``)

The read energy holds for inputs that change once a cycle, on the falling edge, as the
self-test drives them. It is the worst of four windows of one clock period, and the
worst is a read of a word that discharges every bitline right after a write of all
ones, taken from the write's falling edge so that it holds the cell supplies rising
to VBOOST. The cell supplies follow the mode pins through the low phase, so a WE
pulse there moves them down and up again. The second row pulses WE high from 3 ns to
5 ns after the read's inputs are launched, which costs 2.4 pJ more, most of it in the
split shifters and the well selector (2.09 pJ against 0.75 pJ) and the control
(1.06 pJ against 0.62 pJ).

The ``energy`` bench splits the locked window by block through supply meters, and the
parts add up to the rail totals (``signoff sim signoff/subdra.toml energy --corner tt``
on the final design, extracted column and row decoder):

.. list-table::
   :header-rows: 1

   * - Part
     - Energy
   * - Bit slices (split shifters, data and output latches, Q and the load's gate)
     - 1.24 pJ
   * - Cell supplies, through both supply switches
     - 1.11 pJ
   * - Control (clocks, PRE_N, latch enables, mode select, latches)
     - 0.63 pJ
   * - REN's driver
     - 0.40 pJ
   * - Wordline rail, its switch and shifter, and the read wordlines
     - 0.34 pJ
   * - Well selector (VNW and its stages)
     - 0.31 pJ
   * - Sense, bitlines and write drivers
     - 0.29 pJ
   * - Row decoder
     - 0.22 pJ
   * - Output loads' own supply
     - -0.01 pJ
   * - VCC, VBOOST
     - 2.33 pJ, 2.18 pJ

The drawn row decoder's wires added 0.26 pJ to the 4.25 pJ of the estimates (design
notes, "Read energy with the row decoder drawn"). Its extraction renumbers the read
wordline pull-ups, so the wordline rail's part now holds the read wordlines.

The data latches stay shut in a low phase ahead of a read, so a read does not flip
them and the write drivers behind them. That took the figure from 4.77 pJ to 4.15 pJ
before the well rail (design notes). With the well selector, and the split shifters'
output stages on VNW, it was 4.25 pJ with the estimated row decoder.

The retention current is the worse of all ones and all zeros stored, with the clock
stopped low. A clock stopped high draws more; the ``leakage`` bench does not run that
state, so no figure is given for it. Of the current, the
wordline rail draws 0.18 uA and the cell supplies 0.07 uA (all zeros). Most of the rest is the
off PMOS of the periphery on VCC, lengthened or high-threshold wherever they are off
in retention.

Data retention voltage
~~~~~~~~~~~~~~~~~~~~~~

``make retention`` finds the lowest VCC at which every cell of the whole macro keeps a
checkerboard, and then its inverse, through 10 us in retention (CE low, the clock
stopped low, BOOST_OFF high, the wordlines low), with VBOOST at its nominal level. VCC
steps down from 0.60 V, first in 50 mV and then in 10 mV steps below the last level
that held, ramping down and back up over 200 ns around each 10 us hold and recovering
for 1 us at the corner's VCC before the next. A cell counts as lost once its two
storage nodes cross. The current is the mean over the last 2 us of the hold at the
retention voltage. Runs of ``signoff sim signoff/subdra.toml retention`` (extracted
column and row decoder, the rest schematic, no mismatch):

.. list-table::
   :header-rows: 1

   * - Corner
     - Retention voltage
     - Cell supply there
     - Current there (VCC, VBOOST)
   * - ff_hot (VCC 1.8 V)
     - 0.32 V
     - 0.321 V
     - 0.147 uA, 0.034 uA
   * - fs_hot (VCC 1.8 V)
     - 0.19 V
     - 0.202 V
     - 0.031 uA, 0.037 uA
   * - sf_cold
     - held at 0 V
     - 0.641 V
     - -0.029 uA, 0.003 uA

Both patterns gave the same voltage at each corner. At sf_cold every cell held with
VCC at 0 V, because the cell supply's VCC switch stops conducting once VCS is a PMOS
threshold above VCC and nothing discharges VCS further within 10 us when cold. The
figure is therefore the macro's, not the bare cell's, and a longer hold would lower
VCS further. The runs at tt and ss_cold stopped in their fine search when the macro's
SPICE level changed under them and are still to be repeated.

Boost rail off mode
-------------------

With CE low the system may raise RAIL_OFF and then switch VBOOST off, to 0 V or open,
while the cells keep their data on VCC. RAIL_OFF high holds every cell supply and the
wordline rail on VCC through their VCC switches, holds every VBOOST switch off with its
gate at VNW, and moves VNW from VBOOST to VCC. The same state is entered by itself when
VBOOST is lost with RAIL_OFF low, through the boost-absent detector.

.. list-table::
   :header-rows: 1

   * - Step
     - Condition
   * - Enter
     - CE low, then RAIL_OFF high, then VBOOST may go to 0 V or be left open
   * - Leave
     - VBOOST back at VCC + 150 mV and settled, then RAIL_OFF low, then at least the
       wake-up time of 1 us before CE rises
   * - RAIL_OFF high with VBOOST still up
     - a transition on the way in and out, tested for 20 us each way
   * - VBOOST lost with RAIL_OFF low
     - the macro holds its data as in the mode; once VBOOST is back and settled,
       the wake-up time before CE rises. At the slow corner, -40 C and VCC 1.8 V a
       stored 1 was lost as VBOOST came back with RAIL_OFF low (design notes), so a
       system that can raise RAIL_OFF keeps it high while VBOOST returns

The wake-up time is a limit of the sequence, far above the measured settling: after
RAIL_OFF falls, VNW is within 50 mV and the wordline rail within 20 mV of VBOOST in
15.7 ns at ss_cold and 8.7 ns at ff_hot (``boost_rail_off``). An access in the mode or
inside the wake-up time is not defined, and the model refuses it.

Retention current at ff, 125 C and VCC 1.35 V with the clock stopped low, the worse of
all ones and all zeros stored (``leakage``, whole macro):

.. list-table::
   :header-rows: 1

   * - State
     - VCC
     - VBOOST
     - Together
   * - BOOST_OFF high, RAIL_OFF low (normal retention)
     - 0.96 uA
     - 0.02 uA
     - 0.98 uA
   * - RAIL_OFF high, VBOOST still up (transition)
     - 0.94 uA
     - 0.12 uA
     - 1.06 uA
   * - RAIL_OFF high, VBOOST at 0 V
     - 1.01 uA
     - -0.008 uA
     - 1.01 uA
   * - RAIL_OFF high, VBOOST open
     - 1.39 uA
     - 0 (floats at 0.89 V)
     - 1.39 uA

The figures are the worse of all ones and all zeros in the last ``.ci/run``, with the
drawn row decoder, which raised each by about 0.23 uA on VCC.

A negative VBOOST current flows into the rail held at 0 V, and the total then counts
VCC alone. The mode's aim is 2 uA or less.

Power-up
~~~~~~~~

The rails may come up in any order. The ``boost_rail_off`` bench ramps each rail in
2 us and runs three orders: VCC first with VBOOST held at 0 V for 20 us, VBOOST first
with VCC at 0 V for 10 us, and both together. Each is followed by a write and a read of
a 1 and a 0, because the contents after power-up are not defined. VNW is within 50 mV
of the higher rail by the end of every ramp.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold (1.35 V)
     - ff_hot (1.8 V)
   * - Peak current from VCC, VBOOST at power-up
     - 0.82 mA, 0.17 mA
     - 3.77 mA, 0.98 mA
   * - Lowest VNW - VCC, while VBOOST ramps through the detector's window
     - 441 mV
     - 244 mV
   * - VCS and VWL below VCC with the boost rail off
     - 0.6 uV, 0.02 uV
     - 10 uV, 7 uV
   * - VNW below VBOOST while a read lifts the cell supplies
     - 31 mV
     - 70 mV

Figures from ``boost_rail_off`` (the critical column, extracted, with its row path,
control, well selector, rail switch and split shifter, the other rows and columns as
loads). The same bench passed at the crossings of the supply and temperature ranges
(``doc/crossings.rst``).

Model
-----

The real-number SystemVerilog model in ``model/`` is characterised at each corner by
the ``model`` bench, from runs of the row path, the extracted column and the output
stage at 1.35 V, 1.575 V and 1.8 V in both boost modes. Its read delay is the sum of
clock to wordline, wordline to sense output and sense output to Q. The bench compares
it with the whole read path on transistors at the corner's own supply and at 1.35 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model at the corner supply
     - Transistors
     - Error (limit 15 %)
     - VMIN, model (transistors), boost and off
   * - tt
     - 3.708 ns
     - 3.727 ns
     - 0.52 %
     - 1.13 V (1.13 V), 1.25 V (1.25 V)
   * - ss_cold
     - 4.389 ns
     - 4.412 ns
     - 0.53 %
     - 1.23 V (1.23 V), 1.33 V (1.34 V)
   * - ff_hot
     - 2.431 ns
     - 2.449 ns
     - 1.09 %
     - 1.02 V (0.96 V), 1.10 V (1.12 V)
   * - sf_cold
     - 3.528 ns
     - 3.548 ns
     - 0.55 %
     - 1.18 V (1.18 V), 1.25 V (1.25 V)
   * - fs_hot
     - 2.914 ns
     - 2.924 ns
     - 1.41 %
     - 1.09 V (1.11 V), 1.32 V (1.33 V)

Figures from the ``model`` bench of the final ``.ci/run``. At ff_hot and fs_hot the
error is the larger of the two supplies (1.8 V and 1.35 V). The model's VMIN is the
lowest VCC at which its own timing fits a 6 ns high phase, in 10 mV steps, so a model
with wrong stage delays gives a wrong VMIN. At ss_cold it lies within 10 mV of the
bisection on transistors, the most that the project's row ``model_vmin_agreement``
allows. At ff_hot and fs_hot the VMINs lie below the characterised 1.35 V, where the
model extrapolates its stage speeds, and it misses by up to 60 mV (ff_hot, boosted).
A read below the VMIN of its mode or slower than the high phase returns the complement
of the stored word, so an 8 ns read passes with a 10 ns high phase and fails with a
6 ns one (``tests/test_model.py``).

.. image:: read_delay_vcc.png

Read delay from the ``model`` bench at each corner: the model at its three
characterised supplies (lines), and the whole read path on transistors at 1.35 V and
at the corner's own supply (crosses).

The model books energy by the part of the cycle that draws it: a fixed part and a part
per discharging bit for a read, the bitline recharge, a write, the cell supplies rising
to VBOOST or falling to VCC with a part per stored 1, and a part per address pin and
per data bit that an open latch takes (``model/README.rst``). The parts are fitted at
tt from a whole-macro run whose first cycles replay the ``energy`` bench and whose
other cycles and words give the fit. Against the replayed windows the model reads
2.72 pJ (bench 2.71 pJ) for a discharging read after a read, 2.14 pJ (2.04 pJ) for a
holding one, and 4.25 pJ (4.19 pJ) for the read after a write, 4.8 % at most (project
row ``model_energy``, final ``.ci/run``).

Self-test
---------

``rtl/self_test.sv`` runs March C- with a checkerboard background: up (w0),
up (r0 w1), up (r1 w0), down (r0 w1), down (r1 w0), up (r0), one operation a cycle.
The background 0 is 0x5555 at even addresses and 0xAAAA at odd ones. It launches the
macro's inputs on the falling edge and compares Q on the rising edge that ends the
cycle, while the output latch still holds what it sensed by the end of the 6 ns high
phase. A part whose read is slower than the high phase therefore fails the march.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - in
     - the macro's clock; asynchronous reset, active low
   * - start
     - in
     - a rise, seen on a falling clock edge, starts a march
   * - segment
     - in
     - 1 limits the march to words 0 to 3 (40 operations)
   * - boost_off
     - in
     - passed to the macro's BOOST_OFF, the margin screen
   * - mem_ce, mem_we, mem_addr[3:0], mem_data[15:0], mem_boost_off
     - out
     - the macro's inputs
   * - mem_q[15:0]
     - in
     - the macro's Q
   * - done, fail, fail_addr[3:0]
     - out
     - end of the march, any read mismatched, first failing address

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Bench
   * - bist_bench
     - 0 failures
     - 0: the full march on the model passes, a cell held stuck by the testbench
       is reported at its address, and every operation matches March C- written
       out in the testbench
     - ``bist``, model characterised at tt in the same run
   * - bist_reset
     - 0 unknown outputs
     - 0
     - ``reset``, Icarus
   * - march_segment
     - passed
     - passed, 44 cycles, words 0 to 3 on the whole macro as transistors
     - ``segment``, tt, VCC 1.35 V, ngspice with the self-test in Icarus
       through ``d_cosim``
   * - flow_violations
     - 0
     - 0 routing and antenna violations
     - ``flow``, stock OpenROAD flow on sky130hd
   * - flow_setup_slack, flow_hold_slack
     - at least 0 ns
     - 1.77 ns setup (ss_n40C_1v35), 0.14 ns hold (ff_n40C_1v95), 5 % derate
     - ``flow``

Layout
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Bitcell pitch
     - 5.80 um by 3.495 um (20.3 um2)
   * - Column (16 cells, sense, supply switches, write driver)
     - 5.80 um by 70.9 um, 442.7 um2 with the well and dummy poly (``signoff run
       signoff/column.toml``)
   * - Extracted wire of one column
     - RBL 9.34 fF, WBL 19.95 fF, WBLB 16.50 fF, VCS 24.90 fF, SO 2.54 fF, and
       1.47 fF of RWL and 1.92 fF of WWL a row (``signoff extract signoff/column.toml
       column``)

   * - Bit slice (input latch, split shifter, output latch)
     - 5.80 um by 21.95 um, below its column (``signoff run signoff/bit_io.toml``)
   * - Row decoder (2 predecoders, 32 row NAND gates, 32 wordline drivers)
     - 70.50 um by 63.31 um, left of the array, 4,484 um2 (``signoff run
       signoff/rowdec.toml``)

The control corner and the assembly with its straps, pins and LEF are not drawn yet,
so the macro's size, its pin positions and its layout picture will follow them. The
bit slice is drawn and signed off, but with its extraction in the macro the read
energy came to 5.21 pJ at tt, over the 5 pJ of the specification, so the macro's
benches simulate its schematic until its wiring is tightened.

.. image:: column_layout.png

Column layout drawn by ``layout/column.tcl`` and rendered by ``make render``.
