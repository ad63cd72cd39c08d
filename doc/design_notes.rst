Design notes
============

Each note below records a design failure met while building Subdra, its cause and
the fix. Figures are from the schematic (with junction areas and estimated wire
loads) unless a note says otherwise, and name the bench and corner that made them.

Read stack too fast for the boost to matter
-------------------------------------------

With both read-stack devices at L = 0.5 um the bitline discharge took about 1.0 ns
at ss, -40 C, boosted (``column_read``), so the periphery would have set the
access and the boost would have bought little VMIN. The access device (gate RWL)
went to L = 1 um, which keeps the read wordline near 70 fF, and the driver device
(gate Q) was lengthened in three steps. Each step was measured with ``vmin`` at
ss_cold without mismatch, and with ``read`` at ss_cold and 1.35 V.

.. list-table::
   :header-rows: 1

   * - Read driver L (um)
     - VMIN with boost (V)
     - VMIN, boost off (V)
     - Gain (mV)
     - Periphery share at boosted VMIN
     - Read delay at 1.35 V (ns)
   * - 3
     - 1.17
     - 1.24
     - 70
     - 31 %
     - 3.50
   * - 4.5
     - 1.22
     - 1.32
     - 100
     - 26 %
     - 4.31
   * - 6
     - 1.28
     - 1.39
     - 110
     - 22 %
     - 4.99

L = 4.5 um was kept. It meets the 100 mV design target and leaves 1.7 ns of the
6 ns read limit at ss_cold for mismatch and the extracted column, where L = 6 um
would leave 1 ns. The trend is the one the plan predicts: the longer the stack
takes, the smaller the periphery's share and the closer the gain gets to the
150 mV of boost.

The keeper cannot set the unboosted VMIN at ss, -40 C
-----------------------------------------------------

The plan counts the keeper, which stays on VCC, as a second lever: at low VCC the
unboosted stack should lose to it. At ss and -40 C the PMOS threshold is close to
1 V. Measured in a one-off DC deck that was not kept, with RBL held at 0.7 VCC, an
L = 1 um keeper gives 1.8 uA at 1.35 V
and 18 nA at 1.0 V, while the boosted stack only goes from 17 uA to 6 uA. The
keeper therefore weakens much faster than the stack as VCC falls, and contention
can never decide the unboosted read there. We made the keeper weak (0.42/4), just
strong enough to hold a precharged RBL against 15 leaking cells at ff, 125 C and
1.8 V (RBL stays at 1792 mV through a 10 ns high phase), and left the VMIN gain to
the discharge time.

Sense inverter floor near 1.0 V
-------------------------------

At ss, -40 C and VCC 1.0 V (``column_read``), RBL falls to 69 mV in a boosted read, but SO reaches
only 0.33 V in 8 ns because the sense PMOS is below threshold. Every VCC-powered
PMOS in the periphery shares this floor, so neither VMIN can fall much below
1.0 V at that corner. With the stack above, both VMINs sit well above it (1.22 V
and 1.32 V), so the floor does not limit the gain. It is not fixed.

Split shifter slow at VCC 0.8 V, ss, -40 C
------------------------------------------

Into 20 fF, in a one-off deck that was not kept, the split shifter turns the boost switch on in 20 ns and the VCC
switch back on in more than 60 ns at VCC 0.8 V, ss, -40 C, because its PMOS
devices are below threshold on a 0.95 V rail. At tt and 0.8 V it works in 6.6 ns,
and at 1.35 V in under 1 ns at every corner. The VMIN search never goes below the
1.0 V floor above, so this does not touch a specified figure. It is not fixed.

Column read bench wrote 16 rows at once
---------------------------------------

An early ``column_read`` deck wrote all 16 rows in one cycle to set them up. At ff
and 125 C this dragged WBL to 0.1 V and left WBLB at 0.9 V, so row 0 kept its old
value and the read found no edge. The write driver is sized for one row at a time,
so the bench now presets the other rows with ``.ic`` and writes row 0 only.

Stored word lost at the operating point
---------------------------------------

The first ``read`` deck ramped the rails from 0 V and preset the two cells with
``.ic``. With every rail at 0 V the operating point holds no data, the cells came
up symmetric, and row 0 read as empty at tt. The rails now start at their DC
levels, so the preset word holds from the operating point on.

Energy window beyond the end of a run
-------------------------------------

ngspice integrates a window that lies beyond the last time point as zero, so a
mistyped window would have read as zero energy and passed. The energy and current
measures of the whole-macro decks now print a word in place of the figure when
the run ended before the window did, which fails the row
(``tests/test_bench_measures.py``).

VWL droop near its limit at ff_hot
----------------------------------

With 0.7 pF and then 1.4 pF of MOS decoupling on the wordline rail, one RWL rise
pulled VWL down by 45 mV to 47 mV at ff_hot (``row_path``), against 50 mV. At the
fast corner the RWL takes about 116 fC at 1.95 V in under 0.15 ns, far faster than
a 40 um switch can refill the rail, so the decoupling supplies nearly all of it.
The decoupling is now an nfet_01v8 of W = 80 um and L = 4 um (about 3.5 pF), and
the droop is 30 mV.

Slow wordline fall
------------------

The first wordline driver let its wordline fall in 1.4 ns at ss_cold, because of
a weak long-channel pull-up on the shifter node and a minimum PMOS on the row
NAND's enable input. The shifter pull-up is now 0.84/0.15, the NAND's enable PMOS
0.84 um and the output NMOS 3.0 um, which gives 0.89 ns (``row_path``, ss_cold)
while the select still works at VCC 1.0 V. A series PMOS gated by the input, tried
to remove the shifter's contention, did not help at low VCC, where the input
inverter is the limit, and slowed the fall to 1.16 ns, so it was dropped.

Delayed clock far too long
--------------------------

The first clock delay chain used 0.42/2.0 um inverters and took 4.4 ns at tt, so
it did not finish inside a 6 ns high phase. The delay grows about as L squared.
Two stages at L = 0.8 um with a 0.84 um PMOS now give 1.32 ns at tt and 0.63 ns
at ff_hot (``control``), which still covers the wordline fall there.

Periphery leakage 20 to 50 times too high
-----------------------------------------

The first control cut, with minimum-length PMOS, drew 5.6 uA in the control,
6.1 uA in the 16 output latches and 2.6 uA in the 16 data latches at ff, 125 C
and 1.35 V (``control``). A minimum-length pfet_01v8 leaks about 66 nA/um there
(a one-off device sweep, not kept),
against 6 nA/um at L = 0.18 um and 0.04 nA/um at L = 0.25 um. Every PMOS of the
control and the latches that is off in retention is now 0.25 um long, or 0.18 um
on the read path, which brings the control and its 32 latches to about 0.11 uA
(``control``, ff_hot at 1.35 V).
The bitcell pull-ups are still minimum length, so the array's leakage is open.

Output latch and enables too slow
---------------------------------

An inverter, transmission gate and inverter took 0.34 ns from SO to Q at
ss_cold. A clocked inverter with a low-threshold NMOS stack and the output
inverter now take 0.23 ns. REN needed 0.39 ns against its 0.4 ns budget with a
22 um driver PMOS and now takes 0.33 ns with 34 um. VCS_BOOST took 3.4 ns from
the inputs after the long-PMOS change, most of the 4 ns setup, and now takes
1.74 ns with a NAND3 in place of two NAND2 levels and wider input-latch PMOS.

Kit MOSFET bins hidden by the sign-off start-up file
----------------------------------------------------

The lumped gate loads of the first read bench used 15 fingers of 0.42 um, and the
write-enable driver 2 fingers of 3 um. With nf above 1 these fall into model bins
with negative mobility, and ngspice refuses them, but the sign-off command starts
ngspice with ``ng_nomodcheck`` and the decks ran without a word. Every such device
now has one wide finger. ``tests/test_device_forms.py`` runs each distinct device
form of the design and its benches through the kit's model check at all five
process corners.

Print step holding back the transient
-------------------------------------

ngspice never takes an internal step longer than the ``.tran`` print step, so
20 ps forced at least 35,000 steps on the 700 ns write bench. With 0.1 ns the read
deck ran in 9.2 s instead of 24.3 s with the read delay within 0.7 %, and KLU took
it to 6.7 s. Every deck now uses a 0.1 ns step and the configuration turns KLU on.

Output load wired with the kit's port order wrong
-------------------------------------------------

The first energy and leakage runs drew about 50 mA from VCC: 2049 pJ per read at
tt and 26 mA in retention at ff_hot. The kit inverter that loads each Q pin had
been connected as if its ports were A, Y, grounds, supplies, while the kit's order
is A, VGND, VNB, VPB, VPWR, Y. Its output sat on VCC and its PMOS body on ground,
so every load forward-biased a junction. The loads now follow the kit's order in
every deck, and the array, energy and leakage runs were repeated.

Read energy window longer than a clock period
---------------------------------------------

The first energy deck charged a read that follows a write with 30 ns, from the
write's falling edge to the rising edge after the read, and read 4.95 pJ at tt
against 5 pJ. That window holds one and a half clock periods, and half a period of
it belongs to the write. Read energy is the energy of one clock period of a read,
so every window is now 20 ns. A read after a write is taken twice, from its own
rising edge and from the write's falling edge, which holds the cell supplies
rising to VBOOST, and the worst of the four windows is the figure. The 30 ns sum
is still printed as ``write_low_phase_and_read_pj``.

Planted wordline fault not counted as a catch
---------------------------------------------

The fault that keeps every wordline low was first aimed at ``vmin_gain``. The
``vmin`` command then exits non-zero, as it must when the top of the search fails,
but the sign-off command counts a command that exits non-zero as a crash and not
as a caught fault, so the first CI run failed its faults check. The fault now aims
at ``read_delay``, whose measures find no wordline and fail, and
``tests/test_vmin_fault.py`` applies the same patch to a copy and checks that
``vmin`` exits non-zero.

Critical column preset rather than written
------------------------------------------

The plan writes the critical column at 1.35 V and then reads it at the candidate
VCC. With two write cycles and a supply ramp the read deck ran 110 ns and took
100 s at tt, which put a 5-sample bisection far beyond the CI budget. The ``read``
and ``vmin`` decks now start with the rails at their read levels and preset the
two cells with ``.ic``, then read the complement and the measured word (50 ns,
about 10 s). Writing is covered by the ``write`` and ``array`` benches, and a cell
holds the same state whether it was written at 1.35 V or preset at the read supply.

Unselected cells left at their symmetric point
----------------------------------------------

The ``read`` and ``vmin`` decks preset rows 0 and 1 of the critical column only.
The other 14 cells came up at their symmetric point and resolved several
nanoseconds into the measured read, drawing crowbar current from VCS. Every cell of
the column is now preset in one ``.ic`` statement of ``benches/read_path.cir``. We
ran both fills of rows 2 to 15 once (``read``, schematic, VCC 1.35 V) and kept the
slower one, all ones, which turns every unselected read driver on.

.. list-table::
   :header-rows: 1

   * - Rows 2 to 15
     - Read delay at ff_hot (ns)
     - Read delay at ss_cold (ns)
   * - at their symmetric point (first circuit)
     - 2.890
     - 4.33
   * - all ones (kept)
     - 2.939
     - 4.321
   * - all zeros
     - 2.938
     - 4.321

The generated decks (``array``, ``energy``, ``leakage``, ``write``,
``write_after_write``) now preset every cell too. A row that a deck writes starts
from the complement of its first write, so that write flips every cell, and a row
that it never writes holds all ones. Their rails used to ramp from 0 V, which left
the ``write`` deck's preset nothing to hold at the operating point, so every
generated deck now starts with its rails up, as the ``read`` deck does. The cell
node names come from one function of ``benches/gen_benches.py`` (``cell_node``),
which is the line to change for the extracted column's flat names.

Read energy depends on the stored word
--------------------------------------

With every cell preset, the ``energy`` row reads 4.39 pJ at tt (``energy``,
schematic), against 3.70 pJ when the power-up state left the unwritten rows at 0.
The worst window is still the read after a write, taken from the write's falling
edge. When VCS rises by 150 mV for the read, every cell that holds 1 lifts its Q
node with it, and Q carries the read driver's 0.42/4.5 gate. With 256 cells holding
1 that is about 0.7 pJ more. All ones is the worst stored word, and the figure
stays under 5 pJ. After the three leakage attempts below it is 4.57 pJ (``energy``,
tt, schematic).

Retention leakage was not in the cells
--------------------------------------

The first circuit's 28.3 uA was booked to the cells. The ``leakage`` bench now
presets every cell to all ones and then all zeros in one run, as two transients with
``alterparam`` and ``reset`` between them. It counts the cells that held each
pattern (256 of 256 both times, which shows that ngspice re-evaluates the preset),
prints its figures as a word if any cell did not, and splits the current of each
rail into the wordline rail VWL, the cell supplies VCS and the rest of each rail,
from the currents of the switches that feed VWL and VCS. On the first circuit (``leakage``, ff_hot, VCC
1.35 V, BOOST_OFF high, schematic) it gave:

.. list-table::
   :header-rows: 1

   * - Pattern
     - Total (uA)
     - VWL (uA)
     - VCS (uA)
     - rest of VBOOST (uA)
     - rest of VCC (uA)
   * - all ones
     - 28.25
     - 13.61
     - 1.53
     - 3.13
     - 9.98
   * - all zeros
     - 28.25
     - 13.61
     - 1.53
     - 3.13
     - 9.98

The cells drew 1.5 uA. The 32 wordline drivers drew the 13.6 uA of VWL and about
5.7 uA more from VCC. In a one-off deck of one unselected driver at ff, 125 C and
1.35 V (not kept), the driver drew 0.53 uA from VWL, 0.51 uA of it through its
10 um output PMOS, and 0.18 uA from VCC through its 3 um input PMOS. Most of the
rest of VCC was the 16 sense inverters and write drivers, and most of the rest of
VBOOST the 17 split shifters (see the attempts below).

Switch current read without its direction
-----------------------------------------

The first split read the cell supplies at 0.57 uA once the cells leaked only
0.03 uA. The kit's BSIM4 devices give ``[id]`` the same sign whichever way the
channel conducts, and in retention the VCC switch of each column carries the
VBOOST switch's leakage back into VCC. The split now takes each switch's direction
from the voltage across it, and ``tests/test_leakage_measures.py`` checks it on a
stand-in with both switches of every column on.

Pull-up length against the rising node
--------------------------------------

At ss_cold the write driver lifts WBL only to about VCC less a threshold, so the
rising storage node climbs the rest of the way through the unboosted cell pull-up.
We ran the ``write`` bench at ss_cold over 10 fixed-seed samples with the pull-up
changed in a copy of the project (schematic), and printed the 90 % time of the
rising node (``rise_90_ns``). The leakage is that of one cell in a one-off deck at
ff, 125 C and 1.35 V (not kept).

.. list-table::
   :header-rows: 1

   * - Pull-up
     - Rising node at 90 % (ns)
     - Cell leakage (nA)
   * - pfet_01v8, L 0.15 um
     - 1.84 to 2.07
     - 6.0
   * - pfet_01v8, L 0.18 um
     - 2.06 to 2.33
     - 1.3
   * - pfet_01v8, L 0.25 um
     - 2.94 to 3.56
     - 0.15
   * - pfet_01v8_hvt, L 0.15 um (kept)
     - 3.16 to 3.75
     - 0.1

A longer pull-up slows the rising node far less than the several times that the
design review estimated (finding 15), and every case stays well inside 10 ns. The high-threshold pull-up at minimum length leaks 13 times less
than L 0.18 um, and the write at sf_cold, where the pass gate is slow and the
pull-up fast, settles in 3.69 ns (``write``, no mismatch). The storage NMOS and the
pass gates stay at minimum length, because at 0.42 um a longer channel leaks no less
in the kit (0.044 nA at L 0.15 um, 0.055 nA at L 0.25 um, one-off deck).

Retention leakage, three attempts
---------------------------------

Each attempt took the largest block left in the split, and was followed by
``write`` (ss_cold, 10 samples), ``vmin`` (ss_cold, 5 samples) and ``read`` at the
five corners. Every figure is from the schematic. Leakage is the worse of all ones
and all zeros (``leakage``, ff_hot, VCC 1.35 V, CE low, BOOST_OFF high, clock
stopped). The first row is the first circuit with every cell preset.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Leakage (uA)
     - VWL, VCS, rest of VBOOST, rest of VCC (uA)
   * - first circuit
     -
     - 28.25
     - 13.61, 1.53, 3.13, 9.98
   * - 1
     - wordline drivers, bitcell pull-ups
     - 7.83
     - 0.18, 0.03, 3.13, 4.50
   * - 2
     - sense pull-up, write driver, predecoders
     - 3.79
     - 0.18, 0.03, 3.13, 0.45
   * - 3
     - split shifters
     - 0.66
     - 0.18, 0.03, 0.02, 0.44

.. list-table::
   :header-rows: 1

   * - Attempt
     - Read delay tt, ss_cold, ff_hot, sf_cold, fs_hot (ns)
     - VMIN with boost, boost off (V)
     - Gain (mV)
     - Periphery share at boosted VMIN
     - Write settle (ns)
   * - first circuit
     - 3.479, 4.321, 2.939, 3.333, 3.839
     - 1.21 to 1.22, 1.31 to 1.33
     - 100 to 110
     - 26 %
     - 1.84 to 2.07
   * - 1
     - 3.493, 4.348, 2.947, 3.357, 3.867
     - 1.22 to 1.23, 1.32 to 1.33
     - 100 to 110
     - 25.8 % to 26.5 %
     - 3.43 to 4.64
   * - 2
     - 3.892, 4.709, 3.305, 3.738, 4.320
     - 1.24 to 1.26, 1.35 to 1.36
     - 100 to 110
     - 22.8 % to 23.8 %
     - 3.40 to 4.65
   * - 3
     - 3.892, 4.707, 3.305, 3.741, 4.320
     - 1.24 to 1.26, 1.35 to 1.36
     - 100 to 110
     - 22.8 % to 23.8 %
     - 3.40 to 4.65

Attempt 3 is the final circuit, with the rail decoupling of the crossing runs (see
the last note). The first circuit's VMINs and periphery share are those of its
sign-off run, whose
``vmin`` decks preset two cells only. It was not run again with every cell preset.
Its write settling is the ``write`` run of the pull-up study above.

Attempt 1 took the wordline drivers, which drew 19 uA of the 28.3 uA, and the
bitcell. We weighed two ways of stopping the drivers' off PMOS from leaking. A
wordline rail cut off from both supplies in retention removes the whole VWL
current, but it changes the bias scheme: every wordline then floats with its rail,
and VWL has to come back from near 0 V within the low phase before the first access
after retention, through the rail switch and the 3.5 pF decoupling. It also leaves
the drivers' input PMOS on VCC, which drew 5.7 uA, untouched. High-threshold PMOS
keep the bias scheme and cut the driver's VWL current from 0.53 uA to about 10 nA
(one-off deck), so we took them. The read wordline driver's output PMOS became a
16 um pfet_01v8_hvt (from 10 um standard threshold) and its shifter release PMOS
became high threshold too. Its input PMOS went to 0.18 um, since a high-threshold device
there would be nearly off at the boosted VMIN. Together these moved the RWL rise at
ss_cold from 0.49 ns to 0.54 ns (``row_path``). The write wordline drivers are not on
the read path, so they became a cell of their own, ``write_wordline_driver``, with
0.25 um PMOS and a standard-threshold select NMOS. Their rise at ss_cold grew from
0.43 ns to 0.68 ns, and the write settles later (3.43 ns to 4.64 ns, against 10 ns).
The wordline fall at ff_hot grew from 0.40 ns to 0.47 ns (``row_path``), which
the write-after-write run checks against the delayed clock. The bitcell took its
high-threshold pull-ups (see the pull-up study above).

Attempt 2 took the rest of VCC. A one-off run of the ``leakage`` deck with a meter on
each block's supply (not kept) put 1.84 uA in the 16 sense inverters, 1.84 uA in the
16 write drivers and about 0.4 uA in the predecoders. The write driver's pull-ups and
every predecoder PMOS went to 0.25 um, with the predecoder outputs widened from
1.5 um to 2.5 um. The sense pull-up is on the read path. At 0.18 um it moved the
trip point so far that the read at ss_cold took 0.55 ns longer, and a wider or
longer device did not bring it back (a longer pull-down loads RBL), so it went to
0.17 um (11 nA off, against 116 nA), for 0.36 ns. The unboosted VMIN now sits at
1.35 V to 1.36 V at ss_cold, just above the lowest VCC. That is allowed, because the
boost-off screen runs at a VCC chosen from the unboosted VMIN, and the gain holds at
100 mV to 110 mV.

Attempt 3 took the 17 split shifters on VBOOST, 184 nA each. The shifter's load
PMOS and the two PMOS of the NAND that drives the VCC switch are off in retention
and went to 0.25 um. We first doubled the NAND's width as well, which raised the read
energy from 4.57 pJ to 4.69 pJ and slowed the cell supply (2.65 ns instead of 2.55 ns
at ss_cold, ``column_write``), so it kept its 1 um and the supply settles in
2.56 ns. The row is met at
0.66 uA, of which 0.44 uA is the rest of VCC (sense pull-ups, wordline driver
input PMOS, control and latches) and 0.18 uA the wordline drivers on VWL, most of
it the read drivers' low-threshold select NMOS.

The final circuit wrote and read back the checkerboard and its inverse, 512 of 512
bits with never more than one wordline above VCC/2, at ss_cold, sf_cold and ff_hot at
VCC 1.35 V and at ff_hot at 1.8 V (``array``, schematic, 11 to 14 minutes and 2.6 GB
each). Its read energy is 4.57 pJ and its read delay over 10 fixed-seed samples at
ss_cold is 4.60 ns to 4.83 ns (``read``). The arrays at tt and fs_hot were not run
again.

Column layout: read bitline three times its estimated load
----------------------------------------------------------

The first column layout ran RBL on a 0.26 um met2 line at the same pitch of about
0.6 um as WBL and the supply lines, and put the keeper at the far end of the
periphery. Magic's extraction (``signoff extract signoff/column.toml column``)
gave RBL 16.5 fF of wiring against the 5 fF that ``spice/column.spice`` had
assumed, and the ``column_mismatch`` bench read a stored 1 in 5.44 ns at ss_cold (extracted, no
mismatch) against the 4.5 ns row. The estimate took 48 um of bitline. The drawn
bitline is about 70 um long, and a line of any width carries about 0.08 fF/um of
fringe to the substrate before its neighbours and the 32 wordline crossings are
counted. The stack sizes are not the layout's to change, so we took the load out
of the layout:

- RBL is a 0.14 um met2 line with no parallel wire within 1 um. VSS and VBOOST
  run on met3 and the wordlines on met4, and the gap between the read stack and
  the storage core is 0.2 um wider than the rules need.
- The met1 of the VSS and VBOOST rails stops 0.35 um either side of RBL, and the
  taps' li carries the rails under it.
- Q reaches the read driver's gate through the right inverter's poly, which
  removed a contact row, and the taps shrank to 0.29 um. The cell went from
  3.915 um to 3.495 um tall.
- The keeper, the precharge device and the sense PMOS sit right under row 0, and
  SO runs to its pin away from D.

RBL now carries 9.3 fF of wiring. The bench also drives RWL0 from an inv_12 rather
than an inv_4, which is nearer the wordline driver's 10 um pull-up since the kit
cells' PMOS are high-threshold, and that alone took 0.14 ns. The read takes
4.26 ns at ss_cold, 3.50 ns at tt and 2.34 ns at ff_hot (``signoff sim
signoff/column.toml column_mismatch --corner CORNER --samples 0``, extracted), and
4.14 ns to 4.35 ns over the 10 fixed-seed samples of ``signoff run
signoff/column.toml`` at ss_cold. In one-off copies of the deck that were not
kept, each extra femtofarad cost 0.18 ns at ss_cold on RBL and 0.04 ns on SO. Note
that ``spice/column.spice`` no longer holds the bitline estimates, so a schematic
run of the column has no wire load at all.

Column layout: n-well notch at the pull-ups
-------------------------------------------

The kit's PMOS generator draws its own n-well 0.31 um beyond the pull-up's
diffusion, past the 0.18 um that our well strip allowed. The two wells left a notch
that Magic's full rules report as n-well spacing (nwell.2a), and the generator's
well came within 0.34 um of the core NMOS (diff/tap.9). Our well now starts at the
generator's edge, and the pull-ups sit 0.65 um above the core NMOS.

Column layout: columns side by side
-----------------------------------

Two columns placed side by side in a one-off GDS (``signoff run`` with only
``drc`` on it) showed the bitcell taps, which then stopped 0.13 um short of each
side, 0.26 um apart, and their implants closer than 0.38 um (difftap.3, nsdm.1 and
psdm.1). Both taps now run to the side edges and join the next column's, so their
implant reaches 0.125 um and the n-well 0.18 um past the 5.8 um pitch, and the
periphery's VSS tap stops 0.32 um short of each side. Three columns side by side
now pass both decks. A mirrored neighbour still fails nsdm.1 at the VCC tap and
the WBLB pass gate of the periphery, so the columns abut in one orientation.

Column layout: read driver gate at the longest lengths
------------------------------------------------------

The bitcell must stay clean with the pull-ups and pull-downs at 0.35 um and the
pass gates at 0.25 um. At those lengths the right inverter's gate, which carries Q
down to the read driver, landed past the driver's gate onto its source diffusion
(poly.4 in Magic's rules). The read driver now starts 0.2 um further right, and
the cell passes DRC and LVS at both the drawn and the longest lengths, alone and
as the whole column.

Column layout: output latch listed as a cell
--------------------------------------------

The column's row loads SO with the output_latch leaf cell. Listed in
``signoff/column.toml`` as a cell without a layout, it made the sign-off command
count the row as a schematic result, and the row failed although its figure was
met. The bench now includes the latch's netlist itself, and the sign-off command
notes the 27 kit devices of the bench that lie in no layout (the latch and the 15
read access gates loading RWL0).

Read too slow on the extracted bitline
--------------------------------------

With the column extracted, RBL carries 9.3 fF of wire instead of the 5 fF estimate,
and the read at ss_cold took 5.31 ns (``read``, extracted column, wordline drivers
of leakage attempt 1). The sense pull-up of leakage attempt 2 adds about 0.36 ns,
which left under 0.3 ns of the 6 ns for mismatch. We shortened the read driver
(gate Q) and measured each length on the schematic with the extracted wire of
RBL, WBL, WBLB, VCS and SO lumped onto the column (``read`` and ``vmin``, ss_cold,
no mismatch, all three leakage attempts in).

.. list-table::
   :header-rows: 1

   * - Read driver L (um)
     - Read delay at 1.35 V (ns)
     - VMIN with boost, boost off (V)
     - Gain (mV)
     - Periphery share at boosted VMIN
   * - 4.5
     - 5.76
     - not run
     - not run
     -
   * - 4
     - 5.39
     - 1.31, 1.42
     - 110
     - 20.1 %
   * - 3.5
     - 4.99
     - 1.28, 1.38
     - 100
     - 21.9 %
   * - 3
     - 4.59
     - not run
     - not run
     -

L = 3.5 um was kept. It keeps the 100 mV design target for the gain and leaves
about 1 ns of the read limit at ss_cold. The access device stays at 0.42/1.

Column layout: sizes of the leakage attempts and the shorter read driver
------------------------------------------------------------------------

Leakage attempt 2 and the 3.5 um read driver left the drawn column behind its
schematic. The read driver was still drawn 4.5 um long, the sense pull-up 0.15 um
and the write driver's two pull-ups 0.15 um. They are now drawn as the schematic has
them (0.42/3.5, 2/0.17 and 2/0.25).

The read driver now ends where it ended before, under the right inverter's gate at
its longest length, and its RS end moved 1 um right. Drawn from the old left end, the
shorter gate would have stopped short of the poly that brings Q down, which would
then have landed on the driver's source. The cell's width is set by the storage
core, so the pitch stays 5.8 um by 3.495 um. The column is 5.8 um wide and 70.9 um
tall from the periphery's bottom edge to the top of row 15. Its bounding box, with
the n-well and the dummy poly beyond row 15, is 6.16 um by 71.87 um (442.72 um2,
the ``column.area_um2`` figure of ``signoff run signoff/column.toml``).

The longer PMOS grow away from the source that each inverter shares with its NMOS,
so the gates stay in line on that side. DT and DB cross over in li halfway between
the PMOS and NMOS rows.

Wire capacitance of one column, summed over every capacitor on the net (to VSS and
coupling), from ``signoff extract signoff/column.toml column``:

.. list-table::
   :header-rows: 1

   * - Net
     - Read driver 4.5 um, earlier sizes (fF)
     - Now (fF)
   * - RWL0
     - 1.47
     - 1.47
   * - WWL0
     - 1.92
     - 1.92
   * - PRE_N
     - 1.21
     - 1.22
   * - WEN
     - 2.32
     - 2.32
   * - RBL
     - 9.33
     - 9.33
   * - WBL
     - 19.91
     - 19.92
   * - WBLB
     - 16.50
     - 16.50
   * - VCS
     - 24.88
     - 24.88
   * - SO
     - 3.32
     - 3.31

RWL0 did not change, so ``benches/column_mismatch.sp`` keeps 22 fF for the other
15 columns. The read of a stored 1 at ss_cold takes 3.97 ns on the extracted column
without mismatch (``signoff sim signoff/column.toml column_mismatch --corner ss_cold
--samples 0``) and 3.87 ns to 4.10 ns over the 10 samples of ``signoff run
signoff/column.toml -j 2``, against the 4.5 ns row.

Column layout: RBL load from the longer sense gate
--------------------------------------------------

With the sense pull-up at 0.17 um, we first drew its gate stub up to the RBL contact
and its gate through the gap to the NMOS at the full 0.17 um. RBL then carried
9.344 fF of wire against 9.334 fF before (``signoff extract signoff/column.toml
column``), because the wider poly sits closer to the VCC and SO contacts. The stub and
the poly through the gap are now 0.15 um wide, as the NMOS gate is, and RBL is back
at 9.334 fF. The moved read driver adds about 0.014 fF a cell of coupling from RBL
to RS and takes about 0.016 fF a cell from RBL to Q.

Column layout: read stack four times wider
------------------------------------------

``make vmin-wide-stack`` now widens the copy's layout too, with the read access and
read driver at 1.68 um. At that width the copy first failed both decks and LVS
(``signoff run signoff/column.toml --only drc,lvs`` in the copy):

- The access device, which must reach down towards the driver, brought its poly end
  cap within 0.2 um of the driver's (poly.2), and the two diffusions overlap in x.
  The core row now starts high enough that the end caps are 0.21 um apart.
- The dummy poly below row 0 follows the driver's width and ran into the keeper,
  which shorted D, SO and VSS through the substrate in LVS and broke diff/tap.2 and
  the contact rules licon.5, licon.8, licon.11 and licon.14. The periphery now starts 0.385 um below that dummy poly,
  which leaves the drawn column where it was.

The widened copy then passed DRC in both decks and LVS. Its cell is 5.73 um tall
against 3.495 um, and its RBL carries 14.64 fF of wire against 9.33 fF (WBL 23.28 fF,
WBLB 20.36 fF, VCS 30.59 fF, ``signoff extract signoff/column.toml column`` in the
copy).

Wide read stack bisects 90 mV lower
-----------------------------------

With both searches on the extracted column (``make vmin-wide-stack``, ``vmin`` at
ss_cold without mismatch), the wide stack does not reach the 100 mV margin:

.. list-table::
   :header-rows: 1

   * - Read stack
     - VMIN with boost, boost off (V)
     - Gain (mV)
     - Periphery share at boosted VMIN
     - Read at 1.35 V (ns)
   * - 0.42 um, as designed
     - 1.28, 1.38
     - 100
     - 21.8 %
     - 4.98
   * - 1.68 um, widened copy
     - 1.19, 1.21
     - 20
     - 46 %
     - 2.80

The design's own figures match those of the lumped schematic run in the read
driver table above. The boosted VMIN of the wide stack is 90 mV lower. The boost gains only 20 mV on the wide stack, which
leaves the periphery setting its VMIN, while the design's own stack gains 100 mV. So
the discharge still sets the design's VMIN, and the margin is 10 mV short of the
100 mV check. Note that the widened copy pays for its taller cell with 5.3 fF more
wire on RBL, which works against it. We did not tune the copy to recover the margin.

Wordline rail droop at a passives crossing
------------------------------------------

The 16 um high-threshold RWL pull-up of attempt 1 raised the VWL droop of one read
at ff_hot from 38 mV to 42 mV (``row_path``). In the crossing runs, with the wire
estimates and the decoupling scaled by 0.7 and fast devices at 125 C and 1.8 V, it
reached 50.9 mV, over the 50 mV that the rail switch is sized for. The decoupling
went from W 80 um to 100 um (about 4.4 pF), which gives 36 mV at ff_hot and 44 mV at
that crossing (``doc/crossings.rst``).

Planted bitcell fault invisible on the extracted column
-------------------------------------------------------

The planted fault ``read_driver_on_qb`` gates the read driver by QB in the bitcell's
schematic and was aimed at ``read_delay``. Once every macro bench simulated the
column from its extraction, the schematic no longer reached any simulation, so the
fault could not move the read. It now sits in ``signoff/column.toml``, where LVS
against the drawn column catches it. The macro's configuration took a fault in a
block that stays schematic: the read enable driver PMOS entered 1.8 um long instead
of 0.18 um, which took the read to 6.54 ns at tt and 8.70 ns at ss_cold (``read``,
patched copy, extracted column).

Cell supply probes renamed by the layout
----------------------------------------

The leakage split reads the currents of the cell supply switches. In the extracted
column they are flat devices numbered by Magic (x1 and x129 from VBOOST, x18 and x45
from VCC after the read driver change), and an edit of the layout renumbered them.
The leakage deck now checks that every probed device is 2 um by 0.15 um, as only the
switch fingers are, and prints a word in place of the split when one is not
(``tests/test_leakage_measures.py``). The names must follow any layout change.

Model's output stage fed too sharp a sense output
--------------------------------------------------

The first output-stage deck of ``model/characterise.py`` drove SO from a kit
inverter whose input had a 0.2 ns edge. SO then rose in 60 ps (20 % to 80 %), where
the column's own sense inverter, driven by the slowly falling RBL, takes 0.78 ns. SO to
Q came out at 0.17 ns against 0.32 ns in ``read_path.cir`` at tt and 1.35 V. The
inverter's input now falls as slowly as RBL does at the sense trip in the column
deck of the same point and mode, which gives 0.33 ns and a model read within 0.2 % of
the transistors' at tt.

Model's VMIN above the bisection at ss_cold
-------------------------------------------

With the stage delays interpolated linearly in VCC, the model read 60 ps too slow at
1.38 V with the boost off at ss_cold, because the delay curve is convex between the
characterised 1.35 V and 1.575 V. The model's VMIN came out at 1.39 V against 1.38 V
from the bisection, 10 mV, which is exactly the limit of ``model_vmin_agreement``.
The speed (inverse delay) of every stage is close to linear in VCC (0.240, 0.329 and
0.413 per ns for the whole boosted read at tt), so the model now interpolates the
speed, and both VMINs agree at ss_cold (``model`` bench, no mismatch). Below the
characterised range the agreement is looser: 10 mV at tt (1.18 V against 1.17 V,
boosted) and 30 mV at ff_hot (1.04 V against 1.01 V, boosted), where the model
extrapolates the speed 340 mV below its lowest point. That is not fixed, and
``model_vmin_agreement`` holds at ss_cold only.

Model refused every access in Icarus
------------------------------------

Icarus 13 returns 1 for ``$isunknown`` of a concatenation even when every bit is
known, so the first model took every address as unknown and read X. The model tests
the reduction XOR of the control inputs against X instead.

Self-test held in reset by the co-simulation
--------------------------------------------

The first bring-up of the ``segment`` bench's bridge, with the self-test under
Icarus in ngspice's d_cosim, left every output of the self-test unknown. The Icarus
shim sets each input of the top module to 0 at the start of simulation, before the
always blocks wait on their edges. A ``rst_n`` that is low from time 0 therefore
never gives the asynchronous reset its falling edge. The bench now holds ``rst_n``
high at the operating point and pulses it low from 2 ns to 12 ns, well before the
first clock edge at 20 ns.

Segment bench slowed by the XSPICE time step
--------------------------------------------

The first whole run of ``segment`` at tt took 915 s of CPU time for 44 clock
cycles. Any XSPICE device in a circuit makes ngspice lower ``trtol``
from 7 to 1 for the whole circuit, so the transistors were stepped much finer than in
the other macro decks. The deck sets ``xtrtol`` back to 7, which gave the same
figures (``passed`` 1) in 419 s.

Segment figures read as a window beyond the run
-----------------------------------------------

In the measurement tests the figures came out as ``window_beyond_run`` although the
run was complete. The guard compared the last time point with the ``.tran`` stop
time, which the last point misses by rounding. The guard now sits at the last
falling clock edge, 4 ns before the end of the run.

Short array bench without presets
---------------------------------

``array_short`` was generated without the ``.ic`` line that every other whole-macro
deck carries, so rows 2 to 13, which it never writes, started wherever the operating
point left them. The rows it reads are written first, so its figure did not depend on
it, but the unwritten cells could sit near their symmetric point and draw crowbar
current from VCS during the run. The generator now presets the written rows to the
complement of their first word and the others to 0xFFFF, as ``array`` does. Rerun at
ff_hot and fs_hot (``signoff sim signoff/subdra.toml array_short --corner
ff_hot,fs_hot``): 128 of 128 bits at both, as before.

Segment test image not found from a path with capitals
------------------------------------------------------

``tests/test_segment.py`` runs the compiled self-test in a small XSPICE deck of its own.
It named the Icarus image by its absolute path, and ngspice lowercases the ``.model``
line, ``sim_args`` included. In a clone whose path held capitals the image was not
found, and ngspice either ran with the self-test's outputs at their defaults (a
wrong ``fail_addr``) or hung until the test's 300 s time-out. The test now links the
image beside its deck and names it there. The ``segment`` bench is not affected,
because signoff links the image into each run folder under a lowercase name.

The kit's model check in the sign-off runs
------------------------------------------

The sign-off command writes ``set ng_nomodcheck`` into ngspice's start-up file and then
appends our own ``[spice] init`` lines, so ``init = ["unset ng_nomodcheck"]`` switches
the check back on. We tried it with a one-off deck through ``signoff sim`` at tt: a
BSIM4 card of our own with a negative saturation velocity simulated silently without
the line and voided its run with the line ("Vsat ... is not positive"). Both
configurations now carry it, so every bench and command bench runs with the check.

The form that the first note on this check called invalid (15 fingers of 0.42 um at
L = 1 um) passed with the check on. The sign-off runs use ngspice's HSPICE
compatibility mode, which picks the kit's bin by the width of one finger, and the form
drew 382 uA at tt against 25.5 uA for one 0.42/1 finger, exactly fifteen times as
much. Without that mode ngspice picks the bin by the total width, which gives the
negative mobility that the first note saw. ``tests/test_device_forms.py`` was running
in that mode, so it now runs in the compatibility mode too, and covers the model's
block decks. A wrapped card with invalid parameters checks that it still finds a bad
form, in either order.

Model's VMIN copied from the bisection
--------------------------------------

The ``model`` bench found the model's VMIN by reading through the model, and the model
refuses every read below the bisected VMINs that its header holds. The search could
never go below those figures, so ``model_vmin_agreement`` read 0 mV by construction.
With every read stage of ``tests/cases/model_params_sloped.svh`` halved, a model twice
too fast, the probe still printed the header's own 1.25 V and 1.45 V (Icarus, test
header). The probe now searches on the model's timing alone: a read counts at a VCC
when the model's own delay fits a 6 ns high phase, in 10 mV steps down from 1.8 V, as
the bisection counts a transistor read. The halved header now gives 1.03 V and fails
the row. With the extracted column and no mismatch (``model``), the model gives 1.28 V
and 1.38 V at ss_cold, the bisection's figures, so the row holds at 0 mV. At tt it
gives 1.18 V against 1.17 V boosted (10 mV), and at ff_hot 1.04 V against 1.01 V
boosted and 1.15 V against 1.17 V with the boost held off (30 mV). These VMINs lie
below 1.35 V, where the model extrapolates its stage speeds, and the row is held at
ss_cold only, where read VMIN is specified.

Model's read delay printed for a refused read
---------------------------------------------

Where the model refused a read, the probe printed the model's sum of stages in place
of a delay, so ``model.read_delay_ns`` could pass for a read that never reached Q.
With ``READS_BOOST_0 = 0`` in the sloped test header it printed 4.27 ns beside
``delay_boost_1350mv_ns = no_read`` (Icarus, test header). Every read that fails now
prints ``no_read``, which fails the rows that read it.

Output deck's RBL ramp out of order
-----------------------------------

The output-stage deck of ``model/characterise.py`` ramped its SO driver's input over
the column's own RBL fall time, centred on 33 ns, and returned it high at 41.5 ns. At
the 20 ns limit of that fall time, its PWL points ran 23, 43 and 41.5 ns. ngspice only
warns about a PWL source whose times go backwards and runs it anyway. The fall time is
now clamped to 16 ns (25 ns to 41 ns), the points are checked in order before the run,
and a column that gave no read runs no output stage at all, since it has no slope to
give.

Boost-off test read the word that Q held
----------------------------------------

``test_short_boost_rail_fails_only_boosted_reads`` read row 3 with VBOOST short, which
leaves the complement of row 3 on Q, and then read row 4, which holds that
complement, with the boost held off. The second read would have passed with the
model refusing it. It now reads row 3 again and expects the word itself.

Icarus miscounts ``$countones`` of an expression
-------------------------------------------------

Icarus 13 gave 27 for ``$countones(cells[address * 16 +: 16])`` with 16 ones in the
word and one in the next, and wrong counts for ``$countones(d ^ data_before)``, so the
model's energy came out high in ``tests/test_model_energy.py``. Each count now takes a
variable of its own.

Model's read energy left out the cell supplies
----------------------------------------------

The model booked a read as the charge of its blocks run alone (row path, column and
output stage at one VCC point), which leaves out the step of the cell supplies to
VBOOST before a read that follows a write (design review, finding 23). The energy is
now taken at tt from one whole-macro run that holds the energy bench's cycles first,
exactly as ``benches/energy.sp`` runs them, and then ten cycles on words with 4 and 12
discharging bits. Each half cycle of those ten is one equation in the model's parts,
which are their least-squares fit, and the model is compared with the bench's own
windows in the same run through a replay of the bench's cycles.

A first fit with a fixed part and a part per discharging bit for each read, a part for
each write, and a fixed part and a part per stored 1 for each step of the cell
supplies, missed the all-hold read by 14.8 % and ``read_pj`` by 10.0 % (``model``, tt,
extracted column). On VCC it put -7.2 pJ into the fixed part of the step up and 33 fJ
into each stored 1, against 4 fJ in the fit below. The windows also hold the input pins moving on the falling edge: the
all-hold read's window ends with the write's 16 data bits and 2 address bits moving,
and the read after a write starts with 16 data bits moving back. At tt an address pin
costs 64 fJ and a data pin 28 fJ, about 0.5 pJ in each of those windows. The model
now books a part per address and data pin that changes, and the characterisation
moves the address by one and by three bits between its reads so that the two stand
apart. The energy bench's cycles in the model's run give 3.12 pJ (all discharge),
2.06 pJ (all hold) and 4.79 pJ (``read_pj``, a read after a write from the write's
falling edge), and the model 3.13 pJ, 2.14 pJ and 4.84 pJ, 3.7 % at most
(``model``, tt, extracted column). The energy bench itself gave 3.11 pJ, 2.03 pJ
and 4.77 pJ in its own run. The step up of the cell supplies costs the model 2.0 pJ
of the 4.84 pJ.

The whole-macro run makes the ``model`` bench take 7.6 to 8.0 CPU-minutes at tt (459 s
and 479 s of user and system time in two runs under ``/usr/bin/time``), against 1.7 to
1.9 at ss_cold and ff_hot, and it runs at tt only. The
``bist`` bench judges no energy, so it characterises the model without the run.

Hot read slowed by the keeper
-----------------------------

With the locked read row at both ends of the temperature range, the read at ss,
125 C and VCC 1.35 V took 5.45 ns (discharge 4.53 ns) against 4.98 ns at -40 C
(``signoff sim signoff/subdra.toml read --corner ss_cold``, extracted column, the
rest schematic). The read stack loses current with mobility when hot, while the
keeper (0.42/4, gate SO) gains it. In a one-off DC deck that was not kept, with RBL
held at 0.6 VCC, the keeper gave 0.79 uA against 4.77 uA from the boosted stack at
ss, 125 C (17 %), and 0.50 uA against 7.68 uA at -40 C (6.5 %).

A longer, weaker keeper was our first try, and it made the read slower at both
temperatures. The keeper is in its linear region until the sense inverter trips, so
its whole channel loads RBL, and at 4 um that channel is comparable to RBL's 9.3 fF of
wire. What the keeper has to hold is small: one unselected cell holding 1 leaks
27 pA onto a precharged RBL at ff, 125 C and 1.8 V (same one-off deck), about 0.4 nA
for 15 cells. We therefore went for less channel rather than less current, first with
a high-threshold device, then with the keeper split in two: a high-threshold 0.42/1.8
device on the RBL side with its gate on VSS, in series with a high-threshold 0.42/0.15
switch gated by SO at the VCC end. The long device takes its gate from the dummy poly
below row 0, which is already tied to VSS, so the keeper stays in its row and the
column keeps its size.

Each step was drawn and simulated on the extracted column. The 7.6 um keeper ran
past the column's edge and was drawn for this run only. Read delays are nominal
(``read --corner ss_cold``, both temperatures), the VMIN search is ``vmin --corner
ss_cold --samples 0``, and the RBL level is the lowest RBL while a 0 is read through
a 10 ns high phase with the other 15 cells holding 1 (``column_read --corner
ff_hot``).

Read energy split by block
--------------------------

The ``energy`` bench now prints where the read after a write spends its energy, for
the window of the locked figure (from the write's falling edge to the read's). ngspice
meters no subcircuit pin below the top level, so the generator writes the macro of
``spice/subdra.spice`` into the deck as ``subdra_metered``, with the VCC and VBOOST
pins of each block group apart, and the deck joins each group to its rail through a
0 V meter. The bench's output loads sit on a meter of their own. Three currents are
then moved between groups by their device currents, as the leakage bench does for
the supply switches: the cell supply switches on VCC (from the columns to the cell
supplies), the 16 read wordline pull-ups (out of the wordline rail) and REN's driver
PMOS (out of the control). Every metered part is weighted by its rail's source
voltage, so the parts add up to the rail total but for the integration. The bench
prints the gap and voids the split when it exceeds 0.01 pJ
(``read_after_write_from_fall_split_gap_pj``). The code is tested in
``tests/test_energy_split.py``. With its meters, probes and the extra 40 ns the run at
tt took 4.9 minutes of wall time here, against 3.6 minutes before, both beside
other runs on the machine, so its CPU time in CI should be measured again.

A second window repeats the same read after a write with WE pulsed high from 3 ns to
5 ns after the read is launched, after the latches open and before the setup window
(``read_we_toggle_pj``). Its sequence is the same as the locked window's, so the
difference is the pulse's own cost.

The split of the first run (``energy``, tt, 1.35 V, drawn column extracted, the rest
schematic) reads 4.77 pJ, as before:

.. list-table::
   :header-rows: 1

   * - Part
     - Energy (pJ)
   * - Cell supplies (VCS through both switches, the cells' pull-up wells on VBOOST)
     - 1.00
   * - Split shifters of the 16 columns
     - 0.73
   * - Wordline rail, its switch and shifter, without the read wordline
     - 0.07
   * - Read wordline pull-ups from VWL
     - 0.19
   * - Sense, bitlines and write drivers of the columns
     - 0.62
   * - Control without REN's driver (clocks, PRE_N, LOPEN, mode select, latches)
     - 0.69
   * - REN's driver
     - 0.28
   * - Row decoder
     - 0.11
   * - Data latches
     - 0.41
   * - Output latches, with Q and its load's gate
     - 0.69
   * - Output loads' own supply
     - -0.01
   * - VCC, VBOOST
     - 2.80, 1.97

With the WE pulse the same window read 6.40 pJ. Of the 1.63 pJ more, 1.32 pJ went to
the split shifters, which flip twice more.

Data latches switched by every read
-----------------------------------

In the split above the 16 data latches took 0.41 pJ and the columns' sense and write
drivers 0.62 pJ of a read (``energy``, tt). LOPEN opened the data latches in every low
phase, so a read whose D pins differed from the last write flipped each latch and the
two inverters of each write driver behind it, although WEN keeps them off the
bitlines in a read. The bench's reads carry D at 0, after a write of 0xFFFF.

The control now drives its LOPEN output, which only the data latches use, by an
AOI gate of PRE_N and the CE and WE pins (leaf cell ``data_latch_enable``). The data latches open in the low phase
unless the pins ask for a read, and close on PRE_N as before. The control's own seven
latches keep the old enable (``LOPEN_ALL``). The pins are taken ahead of their
latches, because the held mode of a write would open the data latches for a moment
after its falling edge, before the new mode passes. The read energy fell from
4.77 pJ to 4.15 pJ (data latches 0.12 pJ, sense and write drivers 0.32 pJ).

Data latches never written in retention
---------------------------------------

The first form of the fix opened the data latches only while the WE pin was high.
It read 4.14 pJ, but the ``leakage`` bench at ff_hot read 3.32 uA against 2 uA. The
excess sat in the rest of VCC in the all-zeros run (3.09 uA there, 0.53 uA in the
all-ones run). The leakage bench keeps WE low, so the data latches never opened and
their state came from the operating point of the second transient, which left
the latches and the write drivers behind them drawing current. We did not probe the
latch nodes. The data latches now stay open in retention (CE low), as they were
before, and the bench reads 0.67 uA.

Periphery energy steps
----------------------

Each step was run with ``energy`` at tt and kept only if the read path kept its speed.
Read delays are at ss_cold (-40 C and 125 C, no mismatch), write settling at ss_cold over
10 samples, leakage at ff_hot. Every figure is from the extracted column and the
schematic periphery.

.. list-table::
   :header-rows: 1

   * - Keeper
     - Read at -40 C (ns)
     - Read at 125 C (ns)
     - VMIN with boost, boost off (V)
     - Gain (mV)
     - Periphery share at boosted VMIN
     - RBL held at ff_hot (mV)
   * - 0.42/4, gate SO (before)
     - 4.98
     - 5.45
     - 1.28, 1.38
     - 100
     - 21.8 %
     - 1786.5
   * - 0.42/7.6, gate SO
     - 5.52
     - 6.09
     - not run
     - not run
     -
     - 1789.2
   * - 0.42/3, gate SO
     - 4.89
     - 5.34
     - not run
     - not run
     -
     - 1784.9
   * - 0.42/2.5, gate SO
     - 4.86
     - 5.31
     - not run
     - not run
     -
     - 1783.7
   * - 0.42/2 high threshold, gate SO
     - 4.62
     - 5.08
     - 1.25, 1.35
     - 100
     - 23.6 %
     - 1782.6
   * - 0.42/1.5 high threshold, gate SO
     - 4.61
     - 5.22
     - not run
     - not run
     -
     - 1780.5
   * - 0.42/1.8 on VSS and 0.42/0.15 on SO, high threshold (kept)
     - 4.40
     - 4.83
     - 1.23, 1.34
     - 110
     - 25.2 %
     - 1782.7

The split keeper is also the fastest of the set, probably because the short switch
cuts the keeper off sharply once SO starts to rise; we did not separate that from its
smaller channel. Hot, the discharge now takes 3.93 ns and the periphery 0.90 ns. The
gain did not suffer, as expected from the keeper's weakness at ss, -40 C and low VCC
(see the note on the unboosted VMIN above). The kept design against the aims, all
on the extracted column with the rest schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Split keeper
     - Run
   * - Read delay, ss, 125 C, 10 samples
     - 5.37 ns to 5.60 ns
     - 4.77 ns to 4.99 ns
     - ``read --corner ss_cold --at temp=125 --samples 10``
   * - Read delay, ss, -40 C, 10 samples
     - 4.88 ns to 5.13 ns
     - 4.32 ns to 4.53 ns
     - ``read --corner ss_cold``
   * - VMIN gain, 5 samples
     - 100 mV to 110 mV
     - 100 mV to 110 mV (1.23 V to 1.24 V boosted, 1.33 V to 1.34 V
       unboosted, periphery share 24.7 % to 25.6 %)
     - ``vmin --corner ss_cold --samples 5``
   * - Write settling, 10 samples
     - 3.24 ns to 4.38 ns
     - 3.56 ns to 4.50 ns
     - ``write --corner ss_cold --samples 10``
   * - Read energy (read after a write, from its falling edge)
     - 4.77 pJ
     - 4.78 pJ
     - ``energy --corner tt``
   * - Read energy, read after a read (all ones)
     - 3.11 pJ
     - 2.93 pJ
     - ``energy --corner tt``
   * - Retention leakage
     - 0.68 uA
     - 0.66 uA
     - ``leakage --corner ff_hot``
   * - Column read, RWL to SO, 10 samples
     - 3.87 ns to 4.10 ns
     - 3.33 ns to 3.51 ns
     - ``signoff run signoff/column.toml -j 2``

The write figures were not expected to move. The keeper adds a device to the
extraction, and the fixed-seed mismatch draws then land on other devices, so the 10
write samples are not the same draws as before. The worst RBL level at fs_hot, the
weaker-PMOS hot corner, is 1778.4 mV (``column_read --corner fs_hot``), and the short
array passes there (``array_short --corner fs_hot``, 128 of 128 bits), as does the
whole array at ss_cold (``array --corner ss_cold``, 512 of 512 bits, never more than
one wordline up). The read row holds at every corner at both temperatures, 4.83 ns at
worst, and the model still follows the transistors at ss_cold (``model --corner
ss_cold``: 0.14 % on the read delay, 4.39 ns access, 0 mV on VMIN). The model was not
rerun at the other corners.

The energy figure that the row judges did not fall. Its window runs from the write's
falling edge to the read's, so it holds the SO swing but not the precharge of the
bitlines after the read, and the read after a read shows where the smaller keeper
saves (0.17 pJ), since its window holds the precharge. Taking the keeper's gate off
SO made no visible change in the VCC charge of the judged window (2.08 pC before and
after). The column's larger lever is the read stack's order, below in the list
of open points.

Open points. With the Q-gated device at RBL and the RWL-gated device at VSS, the
gate of the read driver sees a channel near Q minus a threshold while RWL is low, so
the cell supply step barely charges it. In a one-off transient deck at tt that was
not kept, a 150 mV step on Q drew 1.73 fC into the present stack and 0.36 fC into the
swapped one. With all 256 cells of the macro holding 1 that is 0.35 pC less, or
0.5 pJ from VBOOST at 1.5 V. In the swapped stack, the unselected cells that hold 1
load RBL once it falls below about Q minus a threshold, which is close to the sense
trip point, so the read and VMIN must be measured again. It is not drawn yet: the
read driver's far end sits beside the right pull-down's VSS contact, which leaves no
room to take RBL there, and the Q poly lands at the driver's right end, where the
access device would have to go.

Supply switch probes renamed by the keeper
------------------------------------------

With the split keeper, ``leakage`` at ff_hot gave no figure: Magic numbered the
extracted devices anew, and the four supply switch fingers that the deck probes for
the current split became ``x1``, ``x130``, ``x19`` and ``x46``. ngspice did not find
the old names, which voided the run. ``SUPPLY_SWITCH_FINGERS`` in
``benches/gen_benches.py`` now names them, and the deck was generated again. The
rerun gives 0.66 uA (0.20 uA from VCC, 0.46 uA from VBOOST).

Narrower cell supply switches held back by the leakage tests
------------------------------------------------------------

The gates of both supply switches swing to VBOOST whenever the mode changes, so we
tried half of each switch (2 um instead of two 2 um fingers), drawn first as one
2 um finger and then as two 1 um fingers whose VCS and VCC contacts leave the
diffusion in li. Both drawings passed DRC and LVS (``signoff run
signoff/column.toml --only drc,lvs``). With the split keeper in, on the extracted
column:

.. list-table::
   :header-rows: 1

   * - Figure
     - Two 2 um fingers (kept)
     - One 2 um finger
     - Two 1 um fingers
   * - Read energy, tt (``energy``)
     - 4.78 pJ
     - 4.68 pJ
     - 4.69 pJ
   * - VBOOST charge in that window
     - 1.31 pC
     - 1.22 pC
     - 1.23 pC
   * - Read delay, ss, -40 C and 125 C (``read``)
     - 4.40 ns, 4.83 ns
     - 4.40 ns, 4.83 ns
     - 4.40 ns, 4.83 ns
   * - VMIN gain, 5 samples (``vmin``)
     - 100 mV to 110 mV
     - 100 mV to 110 mV
     - 100 mV to 110 mV
   * - Retention leakage, ff_hot (``leakage``)
     - 0.66 uA
     - 0.66 uA
     - 0.68 uA
   * - Write settling, 10 samples (``write``)
     - 3.56 ns to 4.50 ns
     - 3.42 ns to 4.16 ns
     - 3.75 ns to 4.61 ns

The halved switches save about 0.1 pJ and meet every aim in these runs (the
one-finger drawing also passed ``signoff run signoff/column.toml -j 1``, with the
column read at 3.32 ns to 3.50 ns), but ``make test`` fails with either drawing.
``tests/test_leakage_measures.py`` expects four probed fingers in each column and
builds its known-answer macro from 2 um fingers, so the split of the retention
current cannot follow the switch until those tests do. The switches stay at two
2 um fingers.

   * - Step
     - Read energy, with WE pulse (pJ)
     - Read delay -40 C, 125 C (ns)
     - Write settle (ns)
     - Leakage (uA)
     - Kept
   * - first circuit
     - 4.77, 6.40
     - 4.98, 5.45
     - 3.24 to 4.38
     - 0.68
     -
   * - data latches open only with WE high
     - 4.14, 6.52
     - 4.98, 5.45
     - not run
     - 3.32
     - no
   * - data latches shut only ahead of a read
     - 4.15, 6.56
     - 4.98, 5.45
     - 3.47 to 4.60
     - 0.67
     - yes
   * - WEN driver and its NAND at half width
     - 4.12
     - not run
     - 3.66 to 4.81
     - not run
     - no

The first circuit's read delays and leakage are those of the README, and its energy
and write figures were run again here. The write settling time moved by 0.2 ns
with the data latch enable, although the data reach the latches well before the edge
in both circuits. Its worst case is the 90 % crossing of a node that the cell
pull-up raises slowly, and the 16 writes of one sample moved both ways, from 0.75 ns
earlier to 1.9 ns later. With the data latch enable the ``vmin`` bench at ss_cold
(no mismatch) finds 1.28 V with boost and 1.38 V without, a 100 mV gain, with
the periphery at 1.30 ns, 22.1 % of the access at the boosted VMIN. Over 5 samples
the gain is 100 mV to 110 mV (1.27 V to 1.29 V with boost, 1.37 V to 1.40 V
without), and the periphery takes 1.27 ns to 1.32 ns, 21.4 % to 22.3 % of the access.
The ``array`` bench at tt and at ss_cold reads 512 of 512 bits with never more than
one wordline above VCC/2. The other energy windows read 2.90 pJ for a read that discharges every
bit after a read, 2.07 pJ for one that holds every bit and 2.92 pJ for a read after a
write from its own edge. The ``write_after_write`` bench at ff_hot and 1.35 V reads 48 of 48
bits, and ``array_short`` at ff_hot and fs_hot 128 of 128. The array at ff_hot,
sf_cold and fs_hot, ``segment``, ``model`` and the column benches were not run again
with the data latch enable. The ``control``
bench at ff_hot passes its checks, which now follow the data latch enable on its own,
and the latches close 0.28 ns after the clock edge (0.29 ns before).

A one-off copy of the final ``energy`` deck (not kept) with a meter on each cell of
the control splits its 0.91 pJ, REN's driver included, for the same window: read
enable 0.31 pJ, mode select 0.21 pJ (most of it VCS_BOOST into the 16 split
shifters), precharge clock 0.17 pJ, the control's latches 0.08 pJ, write enable
0.07 pJ, delayed clock 0.05 pJ and the data latch enable 0.02 pJ.

Halving the WEN driver saved 0.03 pJ, because WENB is charged once per write at
its falling edge, and the write settled 0.2 ns later, so it was not kept. REN's driver
takes 0.28 pJ, about 150 fF of real load charged to VCC once per read, and it sits on
the read path, so it was left as it is.

The split shifters take 50.6 fJ a transition at tt and 1.35 V in a one-off deck (not
kept) that loads one shifter with a supply_mux and 5 fF of wire on each gate line.
Another 10 fF on GCC adds 22.5 fJ, which is 10 fF times 1.5 V squared, so most of a
transition is the supply switch gate swung to VBOOST and little is lost inside the
shifter. Its
share is set by the supply_mux in the column.

Mode latches that let VCS move at most once a cycle were not built. The mode has
to follow CE and WE until the setup window opens 4 ns before the edge, and the cell
supply then needs 2.56 ns to settle at ss_cold (``column_write``, see the leakage
attempts above), so a latch can only filter a pulse that ends before it opens. The
control's latches already open only after the delayed clock, so a pulse that ends
before then is ignored. A later pulse could only be filtered by a fixed sampling
time, which would miss a legal change when the high phase is 6 ns, or by moving VCS
at the clock edge, which puts the supply switches in the access path. The bench's
pulse costs 2.41 pJ on top of the read, 1.31 pJ of it in the split shifters and
0.61 pJ in the data latches and write drivers, which the pulse opens.

Wide read stack with the two-device keeper
------------------------------------------

``make vmin-wide-stack`` was run again on the merged design (two-device keeper, data
latch enable). The boosted VMIN fell from 1.23 V to 1.12 V with the read stack four
times wider, 110 mV lower, where the earlier keeper gave only 90 mV (``vmin``, ss_cold,
extracted column and extracted widened copy, no mismatch). The narrow stack bisected
1.23 V and 1.34 V, a 110 mV gain with the periphery at 25.3 % of the access, and the
wide one 1.12 V and 1.19 V with the periphery at 44.5 %. The data latch enable alone
left the narrow stack at 1.28 V and 1.38 V, so the keeper made the difference. We did
not trace how it acts on the widened copy's heavier bitline. The miss that ``signoff/pending`` listed for finding 1 is therefore gone.

Write VMIN set by the rising storage node
-----------------------------------------

``make write-vmin`` bisects the critical column's write in 10 mV steps, boosted and with
BOOST_OFF, and counts a write only when both storage nodes of the written cell settle
within the 6 ns high phase. The deck (``benches/write_path.cir``) writes 1 into a cell
holding 0 and 0 into a cell holding 1 on the row path of the read deck. Over five
samples at ss_cold (extracted column, final design) the write VMIN is 1.25 V to 1.31 V
with the write wordline boosted and 1.26 V to 1.30 V with BOOST_OFF. At every sample and
in both modes the write of 1 missed first, at its 90 % crossing: Q climbs the last part
of the way through the unboosted cell pull-up with the read driver's gate on it, while
the boosted pass gate only helps the flip. The boost therefore buys almost nothing on the
write (-10 mV to 20 mV), and the worst sample keeps only 40 mV below VCC 1.35 V with a
6 ns high phase. At 1.35 V the ``write`` row still settles within about 4.6 ns against
its 10 ns limit. A stronger pull-up would raise the retention current, so the figure is
recorded and not changed.

Model energy after the data latch enable
----------------------------------------

With the data latch enable merged, the ``model`` bench at tt missed the energy bench by
20.4 % on the holding read (2.46 pJ against 2.04 pJ) and read 3.89 pJ against 4.12 pJ
for the read after a write. Two things had moved under it. The energy bench had gained
a read with WE pulsed in its low phase, which the model replayed and fitted as an
ordinary read, and the model booked every data pin that changed, although the data
latches now stay shut in a low phase ahead of a read, so those pins cost the rails
nothing. The model now replays the bench's cycles only up to its last compared window,
and books a data bit only when an open latch takes a new value, in the fit
(``model/energy.py``) and in the model alike. The bench then read 5.1 % at most (``model``, tt, extracted column), and 3.9 % in the
final ``.ci/run``, once the data latch enable had become a leaf cell without the
3.4 fF wire estimate on its inner node.

Boost-absent detector trips far below VCC when cold
---------------------------------------------------

The well selector's detector is a VCC-domain inverter with VBOOST at its input. Its
PMOS conducts only once VBOOST is a threshold below VCC, so between the trip point and
VCC the selector still takes VNW from VBOOST, and every p+ source on VCC in those wells
is forward-biased by up to the gap. A first sizing (1 um PMOS over one 0.42/2 NMOS)
tripped at VBOOST 0.62 V with VCC at 1.35 V at ss and -40 C, and 0.58 V below VCC at
ff, 125 C and 1.8 V (DC sweep of the selector alone, schematic). A PMOS of 4 um over two
0.42/8 NMOS in series trips as soon as the PMOS conducts: 0.67 V below VCC at ss,
-40 C, 0.29 V at ff, 125 C and 1.8 V, 0.25 V at ff, 125 C and 1.35 V, 0.37 V at ss,
125 C. The gap cannot close further with an inverter, since the PMOS needs its
threshold. It follows the junctions, though: the p+ junctions pass far less at -40 C
with 0.67 V than at 125 C with 0.29 V, so the widest gap sits where it costs least.
The ``boost_rail_off`` bench prints the lowest VNW - VCC over its ramps (441 mV at
ss_cold and 244 mV at ff_hot), and the datasheet gives the window of VBOOST that may
only be crossed, never held. A detector closer to VCC would need a biased comparator
with a standing current, which the retention budget cannot carry.

Split shifter series device leaking in the mode
------------------------------------------------

The first whole-macro run of the mode (``leakage`` at ff, 125 C, 1.35 V, extracted
column) drew 1.44 uA from VCC with VBOOST at 0 V, against 0.70 uA in normal retention.
In the mode the NOR stage of every split shifter holds GCC low through its ROFF NMOS,
while its series PMOS from VNW, gated off by ROFF at VNW, holds all of VCC across it,
and the core's collapsed node turns on the PMOS behind it. Seventeen of these
minimum-length 2 um devices leaked about 0.7 uA. The pair device from VBOOST to VNW did
the same into the dead rail (75 nA). The series PMOS is now 0.25 um long, as are both
pair devices, which stay alike. The mode then drew 0.69 uA from VCC and 8 nA flowed back
into VBOOST (all ones). The final ``.ci/run``, after the Q-side pull-up change, gives
0.78 uA for the worse pattern, all zeros. The read energy and delay do not see the change, since the series PMOS
only turns the VCC switch off in the low phase.

Boost rail off bench measured VNW while a read lifted the cell supplies
-----------------------------------------------------------------------

The bench's settling windows first ran up to the first access of each case. At
ff_hot the wake-up time came out at 892 ns, which was the launch of the first read's
inputs 100 ns before its edge: the mode latches open in the low phase, the cell
supplies step to VBOOST, and the split shifters' output stages draw their charge from
VNW, which dips. The settling windows now end where the inputs start to move, and the
dip is printed apart as ``vnw_access_droop_mv``. On the reduced deck it first read
95 mV at ff_hot, because the deck held the VNW capacitance of one column only. The
other 15 columns' wells and wire (47.77 fF each from the column's extraction) were
added to ``benches/column_loads.cir``, and the dip fell to 69 mV at ff_hot and 31 mV at
ss_cold. VCS then rises at most 43 mV above VNW, which forward-biases no junction that
matters.

Settling measures that find no crossing
---------------------------------------

VNW that stays inside its 50 mV band from the start of a window never crosses it, so
the bench's ``when ... cross=last`` measure finds nothing, and signoff voids a run whose
failed measure other lines use. Such a measure starts at the window's start, which
gives a settling time of 0, and the bench checks that VNW was inside the band at the
start or crossed into it and is inside at the end, or else prints a word. The measures
are listed in the bench's ``may_fail``. The generator's tests
(``tests/test_rail_off_measures.py``) run each case on synthetic signals.

Model fault caught only as a refused read
-----------------------------------------

The planted fault that must move a figure of the model made the output latch's
pull-up 1.8 um long instead of 0.18 um. At ss_cold the transistor read then took
7.37 ns at 1.35 V, the model's VMIN (from its own timing against the 6 ns access) moved
to 1.41 V, and the model refused the read and printed ``no_read``. The row failed
without a value, as it would on a crash of the model bench. No slip can leave the
model reading and push its read delay past 6 ns, since a read slower than 6 ns at
1.35 V puts the model's VMIN above 1.35 V. Device-flavour slips on the read path
(high-threshold PMOS in the output latch, REN's driver or the wordline driver's input
stage) and a tenfold narrower output pull-up were all tracked by the model within
60 ps down to 1.23 V, and tenfold longer PMOS missed 6 ns outright. The kept slip makes
the precharge clock's PRE_N pull-up 0.5 um wide instead of 5.0 um. PRE_N then rises
2.6 ns after the clock instead of 0.4 ns, after RWL (0.6 ns), so the precharge fights
the read cell. The model's column deck releases the precharge from its own buffer, so
the model keeps its VMINs (1.23 V and 1.33 V) while the bisection on transistors rises
to 1.26 V and 1.36 V, and ``model.vmin_agreement_mv`` reads 30 mV against its 10 mV
limit (``signoff sim signoff/subdra.toml model --corner ss_cold`` in a patched copy,
extracted column). The model still reads at 1.35 V (4.39 ns). The fault shows the
model's blind spot for a late precharge, which only the comparison with the
transistors covers.

Held cell flipped by the integration method
-------------------------------------------

Run once at the crossings, ``boost_rail_off`` lost a bit at fs_hot: the stored 1 of
row 0 read back as 0 after the transition case, and again in the next case. Saved
waveforms showed the cell's Q fall from 1.8 V to 0.09 V within 1.9 ns as RAIL_OFF
fell, with both wordlines at 0 V, VCS within 5 mV of VCC and nothing else moving, and
then ring from point to point by 50 mV around 0 V. The bench's 10 ns steps through the
long holds let the trapezoidal rule land the bistable cell on its other state in one
step, and the ringing after it is that rule's own. The same deck with Gear integration
(``.options method=gear``) read every bit at fs_hot in 129 s, and so did the same deck
with 2 ns steps at far longer run time. The bench now integrates by Gear, and its rows
run at fs_hot too, where the case was met.

Write VMIN by the flip and the 10 ns settling
---------------------------------------------

``make write-vmin`` now counts a write when the cell has flipped as the write wordline
falls through half its level (Q above QB for a 1, QB above Q for a 0), keeps the value,
and has both storage nodes past 90 % of the rail within 10 ns of the clock edge, as
the write row asks. The old count, with both nodes at 90 % inside the 6 ns high phase,
runs beside it on the same simulations. On the cell as it was, over 5 samples at
ss_cold (extracted column), the new count gave 1.19 V to 1.25 V with the write wordline
boosted and 1.20 V to 1.25 V with BOOST_OFF, and the old count reproduced 1.25 V to
1.31 V and 1.26 V to 1.30 V. Every miss was the write of 1 settling late, never the
flip. The write driver lifts WBL only to about 0.47 V at VCC 1.18 V, so while the
boosted wordline is high its pass gate holds Q toward that level, and Q finishes its
rise through the cell pull-up alone after the wordline falls, 8.6 ns to 9.9 ns after
the edge between 1.20 V and 1.12 V.

Q-side pull-up, two attempts
----------------------------

The cell pull-up that drives Q carries the read driver's gate and sets the write VMIN,
so it was weighed against retention. Write VMIN over 5 samples at ss_cold, extracted
column, new count, boosted and with BOOST_OFF:

.. list-table::
   :header-rows: 1

   * - Q-side pull-up
     - Boosted
     - BOOST_OFF
     - Gain
   * - 0.42/0.15 high threshold (as it was)
     - 1.19 V to 1.25 V
     - 1.20 V to 1.25 V
     - 0 mV to 20 mV
   * - 0.42/0.25 standard threshold
     - 1.15 V to 1.21 V
     - 1.17 V to 1.21 V
     - 0 mV to 30 mV
   * - 0.42/0.22 standard threshold (kept)
     - 1.13 V to 1.18 V
     - 1.16 V to 1.19 V
     - 10 mV to 30 mV

At ss_cold and 1.18 V the 0.25 um device drives only about 16 % more than the
high-threshold one near the top of the rise, and one sample stayed at 1.21 V. The
0.22 um device drives about 38 % more and meets the 1.20 V aim on every sample, with
the BOOST_OFF write well under the 1.30 V it had. It leaks 0.54 nA at ff, 125 C and
1.35 V against 0.12 nA. The QB-side pull-up stays minimum and high-threshold, because
QB carries no read gate and settles within 2 ns at 1.35 V, so the two inverters are no
longer alike. Only the device differs, and both halves keep their place and their
distance to the well edge. With the kept cell: ``write`` 3.04 ns to 3.40 ns over
10 samples (3.45 ns to 4.34 ns before), ``read`` 4.41 ns at ss_cold and 4.83 ns at ss
and 125 C (unchanged), ``vmin`` gain 100 mV to 110 mV, ``energy`` 4.17 pJ (4.15 pJ),
``leakage`` 0.71 uA with all zeros now the worse pattern (0.66 uA), the array at
fs_hot and 1.35 V 512 of 512 bits, and the column signed off again. A stronger pull-up
makes the write of 0 harder, which the fs corner shows first, and the array there read
every bit. In a DC sweep of one cell with its wordlines low (schematic, no mismatch)
the stored state holds down to 0.58 V at ss_cold and 0.575 V at sf_cold before and
after, and down to 0.375 V at fs_hot against 0.285 V before, where the stored 0 is now
lost first. That is far below the 1.35 V lowest VCC. A 10 us hold at -40 C moves
nothing measurable at any VCC, so the DC sweep is the figure given.

Bench checks run without the sign-off's start-up file
-----------------------------------------------------

Single decks run by hand for the write attempts, and a rerun of a ``boost_rail_off``
deck, gave other answers than the bench (a write of 1 settling in 6.55 ns against
10.7 ns). ngspice run by hand skips the start-up file that signoff writes into each
run's ``spice/`` folder, which sets how the kit's mismatch and model options apply.
Pointing ``SPICE_USERINIT_DIR`` at that folder made the hand runs agree. Figures in
these notes come from ``signoff sim`` unless a note says otherwise.

Operating point slowed by the well rail
---------------------------------------

The first ``.ci/run`` with the well rail timed out on the ``array`` bench at sf_cold
(60 minutes) and on ``leakage`` (30 minutes), and every other bench took two to three
times its earlier time. ngspice's statistics of one ``read`` run at tt and -40 C gave
the same 580 transient time points and 1,899 transient iterations as the design before
the well rail, but 3,559 Newton iterations in all against 2,222: the operating point
alone took about 1,660 iterations instead of 325. VNW is fed by a switch whose gate
comes from the mode gates that VNW itself supplies, and from an initial guess of 0 V
every PMOS body on it starts forward-biased. At sf_cold the whole macro's operating
point failed dynamic gmin stepping and never finished true gmin stepping. Every deck
with the well selector now gives VNW, ROFF and ROFF_N their level as a ``.nodeset``
(VBOOST, 0 V and VBOOST, or VCC in the leakage deck's mode states). The ``read`` run
then took 2,306 iterations, and the macro's operating point at sf_cold completed in
600 s (the design before the well rail took 420 s on the same machine).

The machine that ran these benches was itself slower than the one of the last landed
run. The design before the well rail ran one ``array_short`` run at ff_hot in 6.7 min
with one other job beside it, against about 4 min a run with six others beside it in
that run's table. The run-time table in the README comes from the final ``.ci/run``
on this machine.

Leakage bench past its time-out
-------------------------------

With the mode's two states the ``leakage`` deck runs eight transients of the whole macro
(four states, each with all ones and all zeros), the runs after the first started by
``alterparam`` and ``reset``. A ``.ci/run`` stopped it at its 30-minute time-out at ff,
125 C and 1.35 V, after 29.9 minutes. Run alone at that corner (``signoff sim
signoff/subdra.toml leakage --corner ff_hot --at vdd=1.35``) it printed all eight runs
in 29.7 minutes, with up to four other ngspice runs beside it, and the times at which its log grew showed where the time goes: each run spent about
1.5 minutes setting the circuit up again after ``reset``, about 1.5 minutes in the
operating point (dynamic gmin stepping, which converged) and half a minute in the
120 ns transient. Reading and expanding the deck alone, with no analysis, took 272 s,
where the ``write`` deck (the critical column and its periphery) took 18 s: the cost
grows faster than the device count, and a ``perf`` profile of it spent 54 % of its
samples in ``strncmp``, a linear search over names in ngspice's set-up. The bench's
time-out is now 60 minutes. Setting the states by ``alter`` on the VBOOST and RAIL_OFF
sources instead of ``alterparam`` and ``reset`` would save the set-up of six runs; it
was not tried.

The same run printed the mode's VCS and VWL droops (``boost_rail_off``) and the VNW
offset (``leakage``) as some microvolts, which the sign-off took for figures without
their unit's prefix. They are in mV, and the benches list them as printed.

CI run time against its budget
------------------------------

The fresh-clone ``.ci/run`` with an empty HOME that signed off this design took 57.8
minutes of wall time and 314.6 CPU-minutes (18,657 s user, 222 s system) under
``/usr/bin/time -v``, against the budget of 200. Its simulations took 320.2 minutes
(README). The run that landed the design before the well rail took 134.7 CPU-minutes
on another machine. Both designs' ``write`` bench (10 samples at ss_cold) were run side
by side on this machine: 1,518 s of CPU before the well rail and 1,628 s after it
(+7 %), where the landed run's table gave 9.0 minutes for it. One ``write`` run took
141 s alone, 146 s to 166 s with three others beside it and 179 s to 212 s with seven,
so the load of eight jobs adds about a third and the rest is the machine. The new runs
add about 25 minutes here: ``boost_rail_off`` (6.7 minutes) and the leakage deck's six
further runs (about 18 minutes of its 24.9). The budget stays in the pending list as
unmet. Setting the leakage deck's states by ``alter`` instead of ``reset``, and the set-up
cost of the whole-macro decks (previous note), are the levers not yet tried.

Stored 1 lost as VBOOST returns, cold at the top of VCC
-------------------------------------------------------

``boost_rail_off`` run once at the crossings on the final design read 2 of 2 bits in
every case at ss at 1.8 V, ss at 125 C, ff at 1.35 V, ff at -40 C, sf_cold and fs_hot,
except one: at ss, -40 C and VCC 1.8 V the case in which VBOOST is lost with RAIL_OFF
low read the stored 1 as 0. The deck rerun by hand with the sign-off's start-up file
and the cell's nodes saved shows the cell held through the 20 us with VBOOST at 0 V,
and flipped at 101.05 us, while VBOOST came back: the detector trips about 600 mV
below VCC when cold (note above), the VBOOST switch joins VNW to a rail that is still
at about 1.2 V, and VNW fell from 1.80 V to 1.20 V. With the well 600 mV below the cell
supply, the stored 1 fell through 0 (lowest Q -2.8 mV) while VCS dipped only to
1.793 V. The same crossing read 2 of 2 bits in a run earlier in the work, before the
bench took Gear integration; what moved it between the two runs was not traced. The
mode's exit, where RAIL_OFF holds the switch off until VBOOST has settled, passes. The rows of the bench, at ss_cold, ff_hot and fs_hot, are met; the
miss is in the pending list. The fix wants the VBOOST switch to conduct only once
VBOOST is above VNW (its gate from the cross-coupled pair rather than from the mode
signal), or a detector whose trip point follows VCC; neither is built yet. Until then
the datasheet asks for RAIL_OFF high while VBOOST returns.

Bit slice drawn
---------------

The bit slice (``layout/bit_io.tcl``) holds the input latch, the split shifter and the
output latch of one bit in the column's 5.80 um, below the column's periphery, 21.95 um
tall. From the top: the shifter's NMOS under a VSS tap, its PMOS in the VNW well, the
output latch and the input latch, whose PMOS share one VCC well. The control lines
and rails cross the slice on met3 from edge to edge, so abutted slices join them. Only
two devices are folded: the shifter's 2.0/0.25 series device and the output latch's
5.0/0.18 Q pull-up, each into two fingers. The shifter's input inverter keeps its body
on VCC, as in its schematic, so it sits in the VCC well.

Four things failed on the way. Magic refuses two generated devices whose contacts only
partly overlap, so shared contacts sit at exactly one contact pitch, and gates that do
not line up are joined through poly clear of both diffusions. A narrow device sharing
a contact with a wider one left its gate poly on the wide diffusion, so devices of
different widths get diffusions of their own joined by local interconnect. Poly
contacts on gates at the minimum pitch came 0.17 um apart where 0.21 um is needed, so
they are staggered. Tap contacts sat 0.115 um from the end of their strip, so the row
of contacts starts further in.

The slice's row (``signoff/bit_io.toml``, 10 samples at ss_cold) is the read edge:
SO rising to Q rising, 0.270 ns to 0.289 ns extracted (0.232 ns on the schematic),
against the 0.5 ns that the read path gives the sense inverter, the output latch and
Q. Q falls much more slowly, 1.23 ns to 1.38 ns from a falling SO, because the latch's
inner node is pulled up through two PMOS in series into the 5 um gate of the Q
pull-up. That edge is not on the read path: a 0 leaves SO low, and Q falls as REN
opens the latch, about 2 ns after CLK, while a 1 reaches SO only after the bitline has
discharged. The bench prints both falling edges.

Control corner, first two layouts
---------------------------------

The first control corner was placed by a script that read the netlists and set every
finger of the corner into long rows with every net on a track of a channel below its
row. DRC and LVS passed, but the block came out 125.4 um by 126.8 um, bigger than the
plan's estimate for the whole macro, and a netlist-driven placer and router is not the
project's way of drawing. Its extraction showed why size matters here: the nets between
the input latches and the mode select carried 51 fF to 103 fF (LOPEN_ALL 103 fF against
the 6.8 fF estimate), RD was still low when CLK rose, and CLK to REN took 1.63 ns to
2.49 ns over 10 samples at ss_cold against 0.33 ns on the schematic. Signoff also
refuses the estimated capacitors of the control's SPICE level as ideal elements in a
drawn block's schematic, so the block is compared with a copy of that level without
them, which the Makefile writes.

The second layout is drawn by hand, leaf by leaf, in nine rows: the latches, the mode
select, the clock delay with the precharge clock and phase enables, the split shifter
with the well selector (its cross-coupled pair mirror-symmetric on a shared VNW
contact), the rail switch, and the two decoupling devices. It is 96.7 um by 81.1 um.
Its first build had met3 lines 0.6 um apart where their via pads needed more room,
met3 stacks under minimum area, and diffusion more than 15 um from a tap on the 43 um
decoupling row. Square 0.33 um via pads at a 0.65 um pitch, met3 stubs stretched to
minimum area, the decoupling fingers split into groups with a p-tap beside each, and
n-taps inside the long PMOS groups made it DRC clean in Magic and KLayout. LVS then
showed opens where each leaf's track segment overwrote the previous leaf's segment of
the same net on the same track, and two missing terminals (the input latch's XMOUTN
gate and a NAND pull-up drain of the phase enables); with segments of one net joined
along a track it matches (179 devices, 25 ports).

Its rows still miss, over 10 samples at ss_cold: CLK to REN 0.384 ns to 0.629 ns
against 0.4 ns, and CLK to PRE_N 0.781 ns to 0.837 ns against 0.7 ns (0.33 ns and
0.59 ns on the schematic). The late cycle is the read right after a write, where RD
settles only about 0.1 ns before CLK: the nets from the latches to the mode select
still carry several times their estimates (LOPEN_ALL 62 fF against 6.8 fF, CE_HELD
24 fF against 3.4 fF, RD 13.7 fF after it was moved over its own leaf). The next
layout places the precharge clock at the end of the clock row beside the PRE_N pin,
keeps LOPEN_ALL inside the four latch rows, and brings the mode select next to the
enables. Until it meets both rows the corner stays out of the build, on a branch of
its own.

Row decoder drawn
-----------------

The row decoder (``layout/rowdec.tcl``) draws one row of gates a cell row, 3.495 um,
mirrored in pairs like the cells so that each pair shares its VSS and VWL rails, with
the two predecoders in two rows below row 0. It is 70.50 um wide, wider than the plan
assumed, and 63.31 um tall. Each row holds its read and write row NAND gates and both
wordline drivers, and the RWL and WWL of each row leave the right edge on met4 at the
column's own heights, so the column abuts it. Every rail, tap and well stops short of
that edge, and the VWL well stays 1.27 um clear of the column's VNW well. The large
devices are single fingers of at most 1 um along the row (the read driver's 16 um
pull-up as 16 of them), which LVS merges.

Four things failed on the way. The kit's generator draws gate contacts at alternating
ends of a multi-finger device at short L whatever its contact options say, and the
lower ones landed on the VSS rail, so each finger is its own single-finger device on
shared diffusion contacts. The generator's contact li reaches 0.08 um past the
diffusion and came too close to the gate pads (li.3, 640 errors), so the stacks' gate
pads moved away from it. The generator's own n-well reaches 0.31 um below each PMOS
and left notches under the drawn well (nwell.2a, hvi.5), so the drawn well starts at
that edge. The read driver's low-threshold NMOS and high-threshold PMOS implants must
be 0.74 um apart (lvtn.9), so that stage's PMOS starts 1.5 um right of its NMOS.

Its two rows (``signoff/rowdec.toml``, 10 samples at ss_cold) hold the unselected
wordlines at 0.48 mV to 0.51 mV while the address moves, and take 3.10 ns to 3.31 ns
from LA0 to the selected RWL's far end at 90 % of VWL with REN held high (1.07 ns and
1.40 ns on the schematic, rising and falling). The extracted path spends 1.31 ns in the
predecoder driving LO0, which carries 43 fF of wire against the 8.5 fF of its estimate,
because each predecoded line reaches the rows on met2 across the block's width.
Stopping each line at the last row it serves took 0.07 ns off. The decode is not on
the access path: the address is set up 4 ns before the rising edge, through latches
that are transparent in the low phase, so the row holds it to that 4 ns. The macro's
decks still simulate the row decoder's SPICE level with its estimates, and the drawn
block is compared in LVS with a copy of that level without them.

Read energy with the row decoder drawn
--------------------------------------

With the drawn row decoder listed in ``signoff/subdra.toml`` every deck that places it
simulates its extraction. ``energy`` at tt (``signoff sim``, extracted column and row
decoder, the rest schematic) read 4.51 pJ for the read after a write, against 4.25 pJ
with the estimated wires. The split shows where the 0.26 pJ went: the row decoder's own
part rose from 0.11 pJ to 0.22 pJ, REN's driver from 0.28 pJ to 0.40 pJ, and the
wordline rail with the read wordlines from 0.26 pJ to 0.34 pJ. Each is wire the
estimates left out: the predecoded lines cross the 70.5 um block on met2 (43 fF for
LO0 against 8.5 fF), and REN and WEN run the block's height to every row's gates. The
extraction renumbers the read wordline pull-ups, which the split used to probe by their
schematic names, so the wordline rail's part now holds the read wordlines too.

That leaves 0.49 pJ under the specification's 5 pJ for the control corner and the
macro's own wiring, which the first control layouts showed to be several times their
estimates. The predecoded lines are the first place to win some back: run on met3
along the rows with short drops, or predecode closer to the rows they serve.

Read energy with the bit slice drawn
------------------------------------

With the bit slice listed in ``signoff/subdra.toml`` as well, ``energy`` at tt
(``signoff sim``, extracted column, row decoder and slices, the rest schematic) read
5.21 pJ for the read after a write, over the specification's 5 pJ, against 4.51 pJ with
the slice's schematic. The split put the 0.70 pJ on the slices themselves (1.53 pJ
against 1.24 pJ for their shifters and latches), the control (0.82 pJ against 0.63 pJ),
the well selector (0.41 pJ against 0.31 pJ), the sense and bitlines (0.38 pJ against
0.29 pJ) and REN's driver (0.46 pJ against 0.40 pJ). The slice's extraction shows why:
every line that crosses it carries several times its share of the old estimate, which
was 17 fF for 100 um of each line. Per slice VCS_BOOST carries 5.4 fF (87 fF across 16
slices), ROFF 3.1 fF, REN 2.7 fF, LOPEN 2.5 fF and ROFF_N 2.3 fF, and the shifter's
inner nodes, GCC and GBST another 3 fF to 4 fF each, all of them switched on every read
after a write. The lines run on met3 beside the rails, with met2 drops to devices
spread over the slice's 22 um height.

The slice stays out of the macro's configuration until the read energy fits, and the
macro's decks simulate its schematic. The levers are in the layout: the control lines
on a higher metal with more space to their neighbours, the drops to the shifter and the
latches shortened by placing each device under its line, and the slice made shorter.
The energy's margin for the control corner and the assembly is a matter for the design
as a whole, since the wiring seen so far is several times the estimates.

CI run time with the row decoder drawn
--------------------------------------

The ``.ci/run`` that first listed the drawn row decoder took 463.5 CPU-minutes and 75.8
minutes of wall time. Its extraction (1,225 fF of wire in the block) made each deck
that places it slower: the five ``array`` runs took 189 minutes
against 127 and the ``write`` bench 54 against 26, while the ``read`` bench, which builds
its row path from the leaves, stayed near its old time. The row decoder's own
configuration adds 19 minutes.

The next fresh-clone ``.ci/run``, on the same design with the energy deck's include of
the bit slice added, took 224.6 CPU-minutes and 36.0 minutes of wall time, every
configuration SIGNOFF PASS. Its decks ran 1.9 to 2.8 times faster than in the run
above (``array`` 93.5 minutes against 189.2, ``write`` 29.0 against 54.3, ``model``
21.9 against 61.7, ``rowdec_path`` 10.5 against 18.6) and gave the same figures, so
the machine or its load, not the design, made that difference. It is still 24.6
CPU-minutes over the budget.

Retention bench's first runs
----------------------------

The first run of ``make retention`` at tt started its staircase at 1.00 V and stopped
at 0.10 V with every cell held, so the search found no failing level. The staircase now
runs from 0.60 V to 0 V, and a pattern that holds at 0 V is a result (sf_cold does,
with VCS left at 0.64 V by its VCC switch). The next runs refused their own output: a
measure that found a crossing printed its value under the same name that the bench
echoed, and the bench rejects a figure printed twice, so the flip times are now
measured under other names. In that same batch the fine searches at tt and ss_cold
failed on an unknown ``bit_io``, because the macro's SPICE level was changed to place
the bit slice while they ran, after the bench had taken its list of included files.
Those two corners are still to be run. One whole-macro run beside four retention runs
and another bench was stopped by the kernel's out-of-memory killer at about 3.2 GB,
so the make target runs two corners at a time with nothing else beside it.
