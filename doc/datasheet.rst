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
   * - Row decoder, control, split shifters, rail switch, output latches
     - schematic, kit devices with junction areas and wire loads estimated from the
       kit's metal capacitance
   * - Self-test (March C-)
     - RTL in Icarus, on the model and, for the four-word segment, on the transistor
       macro through ngspice's ``d_cosim``
   * - Shmoo and read delay against VCC
     - real-number model, characterised at each corner from block benches of the
       extracted column and the schematic periphery

The macro holds no feedback amplifier and no self-biased block. The sense is a
precharged bitline with an inverter, the wordline drivers are cross-coupled level
shifters that are set by their inputs on every access, and every bias is a rail.
No stability or start-up row therefore applies.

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
     - VCC + 150 mV, at most 1.95 V
     - wordline rail VWL, cell supply in read, PMOS wells of cells and switches
   * - VSS
     - 0 V
     - ground

VBOOST must never fall more than 0.3 V below VCC, at power-up too, or the switch
wells conduct.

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
     - read data, held until the next read
   * - BOOST_OFF
     - in
     - static margin screen: holds the cell supply and the wordline rail at VCC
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
     - 6 ns at most, held until the next read cycle's rising edge

Clock to Q at each corner, from the ``read`` bench (critical column with its row path,
every bit toggling) and, at 1.8 V, from the transistor read path that the ``model``
bench runs beside the model:

.. list-table::
   :header-rows: 1

   * - Corner
     - VCC 1.35 V
     - VCC 1.8 V
   * - tt, 25 C
     - 4.18 ns
     -
   * - ss_cold, -40 C
     - 4.98 ns
     -
   * - sf_cold, -40 C
     - 3.99 ns
     -
   * - ff_hot, 125 C
     - 3.54 ns
     - 2.50 ns
   * - fs_hot, 125 C
     - 4.59 ns
     - 3.05 ns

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
     - 4.98 ns at ss_cold (worst of five corners), 4.88 ns to 5.13 ns over 10
       fixed-seed samples there
     - ``read``, VCC 1.35 V
   * - Write, CLK to 90 % of the rail
     - 10 ns
     - 3.24 ns to 4.38 ns over 10 samples, 6 ns and 10 ns high phases
     - ``write``, ss_cold, VCC 1.35 V
   * - Checkerboard and inverse, whole macro
     - 512 bits
     - 512 bits at every corner, and rows 0, 1, 14 and 15 at ff_hot and fs_hot
       at 1.8 V
     - ``array`` at VCC 1.35 V, ``array_short`` at 1.8 V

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
     - 1.27 V to 1.28 V
   * - VMIN with the boost held off
     - 1.38 V
   * - Gain (limit at least 80 mV)
     - 100 mV to 110 mV
   * - Periphery share of the access at the boosted VMIN
     - 22 % to 23 %

Each sample, from the ``vmin`` bench (extracted column, 10 mV bisection):

.. list-table::
   :header-rows: 1

   * - Sample
     - With boost
     - Boost off
     - Gain
     - Periphery share
   * - 1
     - 1.27 V
     - 1.38 V
     - 110 mV
     - 22.1 %
   * - 2
     - 1.27 V
     - 1.38 V
     - 110 mV
     - 22.7 %
   * - 3
     - 1.27 V
     - 1.38 V
     - 110 mV
     - 22.0 %
   * - 4
     - 1.27 V
     - 1.38 V
     - 110 mV
     - 22.3 %
   * - 5
     - 1.28 V
     - 1.38 V
     - 100 mV
     - 22.0 %

.. image:: vmin_samples.png

The plots in this datasheet are drawn by ``doc/plots.py`` from the figures that the
benches of the final ``.ci/run`` printed. This one is from ``vmin`` at ss_cold,
extracted column, 5 fixed-seed samples.

The unboosted VMIN lies above the lowest VCC of 1.35 V at ss and -40 C. The weak cell
needs its boost there, and the boost-off screen runs at a VCC chosen from this figure.
The shmoo below is the model's at ss_cold, with a 6 ns high phase, in 50 mV steps. The
bars mark the VMINs that the ``model`` bench bisected on transistors without mismatch
(1.28 V and 1.38 V), so the first passing step lies 20 mV above each.

.. image:: shmoo_ss_cold.png

Shmoo from the ``model`` bench at ss_cold (model, characterised on the extracted
column and the schematic periphery).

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
     - 4.77 pJ (read after a write, from its falling edge); 3.11 pJ (all ones after a
       read); 2.03 pJ (all zeros after a read)
     - ``energy``, tt, VCC 1.35 V, 50 MHz
   * - Retention current, boost off, clock stopped (stretch)
     - 2 uA
     - 0.68 uA (VCC 0.22 uA, VBOOST 0.46 uA), met
     - ``leakage``, ff_hot, VCC 1.35 V

The retention current is the worse of all ones and all zeros stored. Of it, the
wordline rail draws 0.15 uA and the cell supplies 0.02 uA. Most of the rest is the
off PMOS of the periphery on VCC, lengthened or high-threshold wherever they are off
in retention.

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
     - 4.172 ns
     - 4.177 ns
     - 0.12 %
     - 1.18 V (1.17 V), 1.29 V (1.29 V)
   * - ss_cold
     - 4.973 ns
     - 4.979 ns
     - 0.12 %
     - 1.28 V (1.28 V), 1.38 V (1.38 V)
   * - ff_hot
     - 2.513 ns
     - 2.500 ns
     - 0.53 %
     - 1.04 V (1.01 V), 1.17 V (1.17 V)
   * - sf_cold
     - 3.976 ns
     - 3.989 ns
     - 0.33 %
     - 1.22 V (1.22 V), 1.29 V (1.29 V)
   * - fs_hot
     - 3.033 ns
     - 3.049 ns
     - 1.43 %
     - 1.18 V (1.18 V), 1.36 V (1.36 V)

At ff_hot and fs_hot the error is the larger of the two supplies (1.8 V and 1.35 V).
The model's VMIN is the lowest VCC at which it reads correctly with a 6 ns high
phase, in 10 mV steps. At ss_cold it equals the bisection on transistors, within the
10 mV that the project's row ``model_vmin_agreement`` allows. At tt and ff_hot the
boosted VMIN lies below the characterised range, where the model extrapolates, and it
reads 10 mV and 30 mV high. A read below the VMIN of its mode or slower than the high
phase returns the complement of the stored word, so an 8 ns read passes with a 10 ns
high phase and fails with a 6 ns one (``tests/test_model.py``).

.. image:: read_delay_vcc.png

Read delay from the ``model`` bench at each corner: the model at its three
characterised supplies (lines), and the whole read path on transistors at 1.35 V and
at the corner's own supply (crosses).

The model books read energy at a word that discharges every bitline and leaves out
the recharge of the cell supplies after a write, so its 2.5 pJ per read at tt is a
figure of the read alone. The locked energy row is judged on the whole macro by the
``energy`` bench (4.77 pJ).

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

.. image:: column_layout.png

Column layout drawn by ``layout/column.tcl`` and rendered by ``make render``.
