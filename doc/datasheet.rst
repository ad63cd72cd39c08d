Subdra datasheet
================

Subdra is a 16-word by 16-bit SRAM macro of 8T cells on two rails, in SKY130 with
1.8 V devices. A read boosts the selected read wordline and every column's cell
supply to VBOOST, 150 mV above the periphery rail VCC, which lowers the read VMIN.
Every figure below is from the final sign-off run. Its benches simulate the drawn
column (16 cells, sense, supply switches and write driver) from its extraction and the
rest of the macro from its schematic (kit devices with junction areas and wire loads
estimated from the kit's metal capacitance). None is from a model yet.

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

The unboosted VMIN lies above the lowest VCC of 1.35 V at ss and -40 C. The weak cell
needs its boost there, and the boost-off screen runs at a VCC chosen from this figure.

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

Layout
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Bitcell pitch
     - 5.80 um by 3.495 um (20.3 um2)
   * - Column (16 cells, sense, supply switches, write driver)
     - 5.80 um by 70.9 um, 442.7 um2 with the well and dummy poly
