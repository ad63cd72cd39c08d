Crossings
=========

The sign-off corners put the ends of the specification's ranges together: slow
devices cold at VCC 1.35 V (ss_cold, sf_cold) and fast devices hot at 1.8 V
(ff_hot, fs_hot). The ranges also allow the other combinations, so each block's
shortest bench was run once at those crossings too, outside CI. Every figure of the
block benches here is from the schematic (kit devices with junction areas and
estimated wire loads), and nothing of them is extracted; the boost rail off bench, last,
simulates its column from the extraction.

Benches and what passes
-----------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Block
     - Passes when
   * - ``row_path``
     - row decoder, wordline drivers, rail switch
     - one wordline at a time, idle wordlines under 10 mV, VWL droops less than
       50 mV in a read
   * - ``control``
     - input latches, clocks, phase enables, mode select
     - the bench's own logic checks count no error
   * - ``column_read``
     - one column, read of 1 and 0
     - the bitline discharges in a read of 1 and the keeper holds it in a read of 0
   * - ``column_write``
     - one column, write of 1 and 0
     - every written node settles within 10 ns (the write row's limit)
   * - ``read``
     - critical column with its row path and output latch
     - read delay at most 6 ns (the read row's limit)

The ``read`` bench runs at VCC 1.35 V, the supply of its row, unless the command sets
``--at vdd``. At the crossings whose corner sits at 1.8 V it therefore ran at
1.35 V, and it was run once more at 1.8 V (last table).

Passives against transistors
----------------------------

The wire estimates are fixed capacitors in ``spice/`` and in the benches, so they do
not follow the corner's ``cap`` setting, which moves only the kit's own capacitor and
resistor models, and the design uses neither. ``benches/crossings.py`` therefore
copies the project with every wire capacitor and the width of the wordline rail's
MOS decoupling scaled by one factor, and the benches run in the copy. We used 1.3
with fast devices and 0.7 with slow ones, about the spread of the kit's met1 area
capacitance from its nominal to its maximum corner (25.78 to 35.7 aF/um2). The
decoupling is an nfet_01v8, so its capacitance per width also follows the process
corner of the devices around it, and that part cannot be set against them. The
junction capacitances of every device follow their corner in the same way and were
not varied. Since the droop of VWL is worst with fast devices and little
decoupling, the copy scaled by 0.7 was also run at ff_hot.

Results
-------

Every line of the two tables below passed. The ``read`` lines at the 1.8 V crossings ran at VCC 1.35 V, and
the second table repeats them at 1.8 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figures
     - Result
     - Command
   * - ss, -40 C, VCC 1.35 V (ss_cold)
     - ``row_path``
     - RWL rise 0.54 ns, WWL rise 0.68 ns, fall 1.09 ns, VWL droop 23.5 mV, one wordline at a time
     - pass
     - ``signoff sim signoff/subdra.toml row_path --corner ss_cold --schematic --samples 0``
   * - ss, -40 C, VCC 1.35 V (ss_cold)
     - ``control``
     - 0 logic errors, REN 0.33 ns, delayed clock 1.83 ns, VCS_BOOST 1.74 ns
     - pass
     - ``signoff sim signoff/subdra.toml control --corner ss_cold --schematic --samples 0``
   * - ss, -40 C, VCC 1.35 V (ss_cold)
     - ``column_read``
     - discharge 3.79 ns, RBL held at 1309 mV
     - pass
     - ``signoff sim signoff/subdra.toml column_read --corner ss_cold --schematic --samples 0``
   * - ss, -40 C, VCC 1.35 V (ss_cold)
     - ``column_write``
     - settle 2.17 ns, cell supply settles in 2.56 ns
     - pass
     - ``signoff sim signoff/subdra.toml column_write --corner ss_cold --schematic --samples 0``
   * - ss, -40 C, VCC 1.35 V (ss_cold)
     - ``read``
     - read delay 4.707 ns at VCC 1.35 V
     - pass
     - ``signoff sim signoff/subdra.toml read --corner ss_cold --schematic --samples 0``
   * - ss, -40 C, VCC 1.8 V
     - ``row_path``
     - RWL rise 0.22 ns, WWL rise 0.26 ns, fall 0.60 ns, VWL droop 34.1 mV, one wordline at a time
     - pass
     - ``signoff sim signoff/subdra.toml row_path --corner ss_cold --at vdd=1.8 --schematic --samples 0``
   * - ss, -40 C, VCC 1.8 V
     - ``control``
     - 0 logic errors, REN 0.17 ns, delayed clock 0.70 ns, VCS_BOOST 0.67 ns
     - pass
     - ``signoff sim signoff/subdra.toml control --corner ss_cold --at vdd=1.8 --schematic --samples 0``
   * - ss, -40 C, VCC 1.8 V
     - ``column_read``
     - discharge 2.01 ns, RBL held at 1764 mV
     - pass
     - ``signoff sim signoff/subdra.toml column_read --corner ss_cold --at vdd=1.8 --schematic --samples 0``
   * - ss, -40 C, VCC 1.8 V
     - ``column_write``
     - settle 0.86 ns, cell supply settles in 1.50 ns
     - pass
     - ``signoff sim signoff/subdra.toml column_write --corner ss_cold --at vdd=1.8 --schematic --samples 0``
   * - ss, -40 C, VCC 1.8 V
     - ``read``
     - read delay 2.420 ns at VCC 1.8 V
     - pass
     - ``signoff sim signoff/subdra.toml read --corner ss_cold --at vdd=1.8 --schematic --samples 0``
   * - ff, 125 C, VCC 1.35 V
     - ``row_path``
     - RWL rise 0.28 ns, WWL rise 0.35 ns, fall 0.63 ns, VWL droop 26.6 mV, one wordline at a time
     - pass
     - ``signoff sim signoff/subdra.toml row_path --corner ff_hot --at vdd=1.35 --schematic --samples 0``
   * - ff, 125 C, VCC 1.35 V
     - ``control``
     - 0 logic errors, REN 0.23 ns, delayed clock 1.04 ns, VCS_BOOST 0.91 ns
     - pass
     - ``signoff sim signoff/subdra.toml control --corner ff_hot --at vdd=1.35 --schematic --samples 0``
   * - ff, 125 C, VCC 1.35 V
     - ``column_read``
     - discharge 2.75 ns, RBL held at 1329 mV
     - pass
     - ``signoff sim signoff/subdra.toml column_read --corner ff_hot --at vdd=1.35 --schematic --samples 0``
   * - ff, 125 C, VCC 1.35 V
     - ``column_write``
     - settle 0.88 ns, cell supply settles in 1.67 ns
     - pass
     - ``signoff sim signoff/subdra.toml column_write --corner ff_hot --at vdd=1.35 --schematic --samples 0``
   * - ff, 125 C, VCC 1.35 V
     - ``read``
     - read delay 3.305 ns at VCC 1.35 V
     - pass
     - ``signoff sim signoff/subdra.toml read --corner ff_hot --at vdd=1.35 --schematic --samples 0``
   * - ff, 125 C, VCC 1.8 V (ff_hot)
     - ``row_path``
     - RWL rise 0.18 ns, WWL rise 0.21 ns, fall 0.47 ns, VWL droop 36.4 mV, one wordline at a time
     - pass
     - ``signoff sim signoff/subdra.toml row_path --corner ff_hot --schematic --samples 0``
   * - ff, 125 C, VCC 1.8 V (ff_hot)
     - ``control``
     - 0 logic errors, REN 0.16 ns, delayed clock 0.63 ns, VCS_BOOST 0.56 ns
     - pass
     - ``signoff sim signoff/subdra.toml control --corner ff_hot --schematic --samples 0``
   * - ff, 125 C, VCC 1.8 V (ff_hot)
     - ``column_read``
     - discharge 2.12 ns, RBL held at 1783 mV
     - pass
     - ``signoff sim signoff/subdra.toml column_read --corner ff_hot --schematic --samples 0``
   * - ff, 125 C, VCC 1.8 V (ff_hot)
     - ``column_write``
     - settle 0.65 ns, cell supply settles in 1.25 ns
     - pass
     - ``signoff sim signoff/subdra.toml column_write --corner ff_hot --schematic --samples 0``
   * - ff, 125 C, VCC 1.8 V (ff_hot)
     - ``read``
     - read delay 3.305 ns at VCC 1.35 V
     - pass
     - ``signoff sim signoff/subdra.toml read --corner ff_hot --schematic --samples 0``
   * - sf, -40 C, VCC 1.35 V (sf_cold)
     - ``row_path``
     - RWL rise 0.45 ns, WWL rise 0.61 ns, fall 0.98 ns, VWL droop 23.3 mV, one wordline at a time
     - pass
     - ``signoff sim signoff/subdra.toml row_path --corner sf_cold --schematic --samples 0``
   * - sf, -40 C, VCC 1.35 V (sf_cold)
     - ``control``
     - 0 logic errors, REN 0.35 ns, delayed clock 1.81 ns, VCS_BOOST 1.81 ns
     - pass
     - ``signoff sim signoff/subdra.toml control --corner sf_cold --schematic --samples 0``
   * - sf, -40 C, VCC 1.35 V (sf_cold)
     - ``column_read``
     - discharge 2.96 ns, RBL held at 1320 mV
     - pass
     - ``signoff sim signoff/subdra.toml column_read --corner sf_cold --schematic --samples 0``
   * - sf, -40 C, VCC 1.35 V (sf_cold)
     - ``column_write``
     - settle 3.39 ns, cell supply settles in 2.62 ns
     - pass
     - ``signoff sim signoff/subdra.toml column_write --corner sf_cold --schematic --samples 0``
   * - sf, -40 C, VCC 1.35 V (sf_cold)
     - ``read``
     - read delay 3.741 ns at VCC 1.35 V
     - pass
     - ``signoff sim signoff/subdra.toml read --corner sf_cold --schematic --samples 0``
   * - sf, 125 C, VCC 1.35 V
     - ``row_path``
     - RWL rise 0.33 ns, WWL rise 0.42 ns, fall 0.76 ns, VWL droop 26.6 mV, one wordline at a time
     - pass
     - ``signoff sim signoff/subdra.toml row_path --corner sf_cold --at temp=125 --schematic --samples 0``
   * - sf, 125 C, VCC 1.35 V
     - ``control``
     - 0 logic errors, REN 0.25 ns, delayed clock 1.22 ns, VCS_BOOST 1.08 ns
     - pass
     - ``signoff sim signoff/subdra.toml control --corner sf_cold --at temp=125 --schematic --samples 0``
   * - sf, 125 C, VCC 1.35 V
     - ``column_read``
     - discharge 3.31 ns, RBL held at 1326 mV
     - pass
     - ``signoff sim signoff/subdra.toml column_read --corner sf_cold --at temp=125 --schematic --samples 0``
   * - sf, 125 C, VCC 1.35 V
     - ``column_write``
     - settle 1.33 ns, cell supply settles in 2.06 ns
     - pass
     - ``signoff sim signoff/subdra.toml column_write --corner sf_cold --at temp=125 --schematic --samples 0``
   * - sf, 125 C, VCC 1.35 V
     - ``read``
     - read delay 3.950 ns at VCC 1.35 V
     - pass
     - ``signoff sim signoff/subdra.toml read --corner sf_cold --at temp=125 --schematic --samples 0``
   * - fs, -40 C, VCC 1.8 V
     - ``row_path``
     - RWL rise 0.18 ns, WWL rise 0.23 ns, fall 0.49 ns, VWL droop 34.8 mV, one wordline at a time
     - pass
     - ``signoff sim signoff/subdra.toml row_path --corner fs_hot --at temp=-40 --schematic --samples 0``
   * - fs, -40 C, VCC 1.8 V
     - ``control``
     - 0 logic errors, REN 0.16 ns, delayed clock 0.60 ns, VCS_BOOST 0.58 ns
     - pass
     - ``signoff sim signoff/subdra.toml control --corner fs_hot --at temp=-40 --schematic --samples 0``
   * - fs, -40 C, VCC 1.8 V
     - ``column_read``
     - discharge 1.68 ns, RBL held at 1765 mV
     - pass
     - ``signoff sim signoff/subdra.toml column_read --corner fs_hot --at temp=-40 --schematic --samples 0``
   * - fs, -40 C, VCC 1.8 V
     - ``column_write``
     - settle 0.64 ns, cell supply settles in 1.24 ns
     - pass
     - ``signoff sim signoff/subdra.toml column_write --corner fs_hot --at temp=-40 --schematic --samples 0``
   * - fs, -40 C, VCC 1.8 V
     - ``read``
     - read delay 3.825 ns at VCC 1.35 V
     - pass
     - ``signoff sim signoff/subdra.toml read --corner fs_hot --at temp=-40 --schematic --samples 0``
   * - fs, 125 C, VCC 1.8 V (fs_hot)
     - ``row_path``
     - RWL rise 0.20 ns, WWL rise 0.24 ns, fall 0.53 ns, VWL droop 37.0 mV, one wordline at a time
     - pass
     - ``signoff sim signoff/subdra.toml row_path --corner fs_hot --schematic --samples 0``
   * - fs, 125 C, VCC 1.8 V (fs_hot)
     - ``control``
     - 0 logic errors, REN 0.17 ns, delayed clock 0.74 ns, VCS_BOOST 0.62 ns
     - pass
     - ``signoff sim signoff/subdra.toml control --corner fs_hot --schematic --samples 0``
   * - fs, 125 C, VCC 1.8 V (fs_hot)
     - ``column_read``
     - discharge 2.55 ns, RBL held at 1777 mV
     - pass
     - ``signoff sim signoff/subdra.toml column_read --corner fs_hot --schematic --samples 0``
   * - fs, 125 C, VCC 1.8 V (fs_hot)
     - ``column_write``
     - settle 0.66 ns, cell supply settles in 1.31 ns
     - pass
     - ``signoff sim signoff/subdra.toml column_write --corner fs_hot --schematic --samples 0``
   * - fs, 125 C, VCC 1.8 V (fs_hot)
     - ``read``
     - read delay 4.320 ns at VCC 1.35 V
     - pass
     - ``signoff sim signoff/subdra.toml read --corner fs_hot --schematic --samples 0``
   * - wires and decoupling x1.3, ff, 125 C, VCC 1.35 V
     - ``row_path``
     - RWL rise 0.28 ns, WWL rise 0.37 ns, fall 0.64 ns, VWL droop 23.0 mV, one wordline at a time
     - pass
     - ``python3 benches/crossings.py 1.3 build/x13; cd build/x13; signoff sim signoff/subdra.toml row_path --corner ff_hot --at vdd=1.35 --schematic --samples 0``
   * - wires and decoupling x1.3, ff, 125 C, VCC 1.35 V
     - ``control``
     - 0 logic errors, REN 0.23 ns, delayed clock 1.05 ns, VCS_BOOST 0.95 ns
     - pass
     - ``python3 benches/crossings.py 1.3 build/x13; cd build/x13; signoff sim signoff/subdra.toml control --corner ff_hot --at vdd=1.35 --schematic --samples 0``
   * - wires and decoupling x1.3, ff, 125 C, VCC 1.35 V
     - ``column_read``
     - discharge 2.97 ns, RBL held at 1331 mV
     - pass
     - ``python3 benches/crossings.py 1.3 build/x13; cd build/x13; signoff sim signoff/subdra.toml column_read --corner ff_hot --at vdd=1.35 --schematic --samples 0``
   * - wires and decoupling x1.3, ff, 125 C, VCC 1.35 V
     - ``column_write``
     - settle 0.89 ns, cell supply settles in 1.68 ns
     - pass
     - ``python3 benches/crossings.py 1.3 build/x13; cd build/x13; signoff sim signoff/subdra.toml column_write --corner ff_hot --at vdd=1.35 --schematic --samples 0``
   * - wires and decoupling x1.3, ff, 125 C, VCC 1.35 V
     - ``read``
     - read delay 3.547 ns at VCC 1.35 V
     - pass
     - ``python3 benches/crossings.py 1.3 build/x13; cd build/x13; signoff sim signoff/subdra.toml read --corner ff_hot --at vdd=1.35 --schematic --samples 0``
   * - wires and decoupling x1.3, ff, 125 C, VCC 1.8 V
     - ``row_path``
     - RWL rise 0.18 ns, WWL rise 0.22 ns, fall 0.48 ns, VWL droop 31.3 mV, one wordline at a time
     - pass
     - ``python3 benches/crossings.py 1.3 build/x13; cd build/x13; signoff sim signoff/subdra.toml row_path --corner ff_hot --schematic --samples 0``
   * - wires and decoupling x1.3, ff, 125 C, VCC 1.8 V
     - ``control``
     - 0 logic errors, REN 0.16 ns, delayed clock 0.64 ns, VCS_BOOST 0.58 ns
     - pass
     - ``python3 benches/crossings.py 1.3 build/x13; cd build/x13; signoff sim signoff/subdra.toml control --corner ff_hot --schematic --samples 0``
   * - wires and decoupling x1.3, ff, 125 C, VCC 1.8 V
     - ``column_read``
     - discharge 2.28 ns, RBL held at 1784 mV
     - pass
     - ``python3 benches/crossings.py 1.3 build/x13; cd build/x13; signoff sim signoff/subdra.toml column_read --corner ff_hot --schematic --samples 0``
   * - wires and decoupling x1.3, ff, 125 C, VCC 1.8 V
     - ``column_write``
     - settle 0.66 ns, cell supply settles in 1.25 ns
     - pass
     - ``python3 benches/crossings.py 1.3 build/x13; cd build/x13; signoff sim signoff/subdra.toml column_write --corner ff_hot --schematic --samples 0``
   * - wires and decoupling x1.3, ff, 125 C, VCC 1.8 V
     - ``read``
     - read delay 3.547 ns at VCC 1.35 V
     - pass
     - ``python3 benches/crossings.py 1.3 build/x13; cd build/x13; signoff sim signoff/subdra.toml read --corner ff_hot --schematic --samples 0``
   * - wires and decoupling x0.7, ss, -40 C, VCC 1.35 V
     - ``row_path``
     - RWL rise 0.52 ns, WWL rise 0.65 ns, fall 1.08 ns, VWL droop 28.0 mV, one wordline at a time
     - pass
     - ``python3 benches/crossings.py 0.7 build/x07; cd build/x07; signoff sim signoff/subdra.toml row_path --corner ss_cold --schematic --samples 0``
   * - wires and decoupling x0.7, ss, -40 C, VCC 1.35 V
     - ``control``
     - 0 logic errors, REN 0.32 ns, delayed clock 1.81 ns, VCS_BOOST 1.65 ns
     - pass
     - ``python3 benches/crossings.py 0.7 build/x07; cd build/x07; signoff sim signoff/subdra.toml control --corner ss_cold --schematic --samples 0``
   * - wires and decoupling x0.7, ss, -40 C, VCC 1.35 V
     - ``column_read``
     - discharge 3.50 ns, RBL held at 1305 mV
     - pass
     - ``python3 benches/crossings.py 0.7 build/x07; cd build/x07; signoff sim signoff/subdra.toml column_read --corner ss_cold --schematic --samples 0``
   * - wires and decoupling x0.7, ss, -40 C, VCC 1.35 V
     - ``column_write``
     - settle 2.14 ns, cell supply settles in 2.56 ns
     - pass
     - ``python3 benches/crossings.py 0.7 build/x07; cd build/x07; signoff sim signoff/subdra.toml column_write --corner ss_cold --schematic --samples 0``
   * - wires and decoupling x0.7, ss, -40 C, VCC 1.35 V
     - ``read``
     - read delay 4.387 ns at VCC 1.35 V
     - pass
     - ``python3 benches/crossings.py 0.7 build/x07; cd build/x07; signoff sim signoff/subdra.toml read --corner ss_cold --schematic --samples 0``
   * - wires and decoupling x0.7, ff, 125 C, VCC 1.8 V
     - ``row_path``
     - RWL rise 0.17 ns, WWL rise 0.21 ns, fall 0.46 ns, VWL droop 44.4 mV, one wordline at a time
     - pass
     - ``python3 benches/crossings.py 0.7 build/x07; cd build/x07; signoff sim signoff/subdra.toml row_path --corner ff_hot --schematic --samples 0``
   * - wires and decoupling x0.7, ff, 125 C, VCC 1.8 V
     - ``control``
     - 0 logic errors, REN 0.16 ns, delayed clock 0.62 ns, VCS_BOOST 0.54 ns
     - pass
     - ``python3 benches/crossings.py 0.7 build/x07; cd build/x07; signoff sim signoff/subdra.toml control --corner ff_hot --schematic --samples 0``
   * - wires and decoupling x0.7, ff, 125 C, VCC 1.8 V
     - ``column_read``
     - discharge 1.95 ns, RBL held at 1781 mV
     - pass
     - ``python3 benches/crossings.py 0.7 build/x07; cd build/x07; signoff sim signoff/subdra.toml column_read --corner ff_hot --schematic --samples 0``
   * - wires and decoupling x0.7, ff, 125 C, VCC 1.8 V
     - ``column_write``
     - settle 0.64 ns, cell supply settles in 1.24 ns
     - pass
     - ``python3 benches/crossings.py 0.7 build/x07; cd build/x07; signoff sim signoff/subdra.toml column_write --corner ff_hot --schematic --samples 0``
   * - wires and decoupling x0.7, ff, 125 C, VCC 1.8 V
     - ``read``
     - read delay 3.060 ns at VCC 1.35 V
     - pass
     - ``python3 benches/crossings.py 0.7 build/x07; cd build/x07; signoff sim signoff/subdra.toml read --corner ff_hot --schematic --samples 0``

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figures
     - Result
     - Command
   * - fs, -40 C, VCC 1.8 V
     - ``read``
     - read delay 2.041 ns at VCC 1.8 V
     - pass
     - ``signoff sim signoff/subdra.toml read --corner fs_hot --at temp=-40 --at vdd=1.8 --schematic --samples 0``
   * - fs, 125 C, VCC 1.8 V (fs_hot)
     - ``read``
     - read delay 2.953 ns at VCC 1.8 V
     - pass
     - ``signoff sim signoff/subdra.toml read --corner fs_hot --at vdd=1.8 --schematic --samples 0``
   * - ff, 125 C, VCC 1.8 V (ff_hot)
     - ``read``
     - read delay 2.397 ns at VCC 1.8 V
     - pass
     - ``signoff sim signoff/subdra.toml read --corner ff_hot --at vdd=1.8 --schematic --samples 0``

The write-after-write bench (whole macro, rows 4, 5 and 6 written with address and
data moving right after each falling edge, then read back) checks that a write
wordline has fallen before the next address and data reach the rows. It read back 48
of 48 bits with never more than one wordline high at ff, 125 C and VCC 1.35 V, at ss,
-40 C and VCC 1.35 V, and at ss, -40 C and VCC 1.8 V, the slow crossing with the
shortest delayed clock (``signoff sim signoff/subdra.toml write_after_write --corner
ss_cold --at vdd=1.8 --schematic``, and the same with ``--corner ff_hot --at vdd=1.35``
and ``--corner ss_cold --at vdd=1.35``). These three runs were made before the final
decoupling and split shifter sizes, which do not touch the wordline fall.

The boost rail off bench
------------------------

``boost_rail_off`` (the critical column from its extraction, its bit slice and split
shifter, the row path, control, well selector and rail switch, the other rows and
columns as loads) ran once at each crossing on the final design, outside CI. Unlike the
tables above, its column is extracted. The bits are those read back in the cases mode,
transition, lost_boost, vcc_first, boost_first and together, 2 each; the wake-up is
the latest from RAIL_OFF falling until VNW and VWL settle on VBOOST; the last figure is
the lowest VNW - VCC while VBOOST ramps through the detector's window. Every run
settled VNW by the end of each ramp (startup 0 ns) and kept VCS and VWL within 0.1 mV
of VCC in the holds.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bits per case
     - Wake-up
     - VNW below VCC
     - Result
     - Command
   * - ss, -40 C, VCC 1.8 V
     - 2, 2, 1, 2, 2, 2
     - 10.3 ns
     - 598 mV
     - miss: lost_boost read the stored 1 as 0
     - ``signoff sim signoff/subdra.toml boost_rail_off --corner ss_cold --at vdd=1.8 --samples 0``
   * - ss, 125 C, VCC 1.35 V
     - 2, 2, 2, 2, 2, 2
     - 12.3 ns
     - 353 mV
     - pass
     - ``signoff sim signoff/subdra.toml boost_rail_off --corner ss_cold --at temp=125 --samples 0``
   * - ff, 125 C, VCC 1.35 V
     - 2, 2, 2, 2, 2, 2
     - 10.9 ns
     - 220 mV
     - pass
     - ``signoff sim signoff/subdra.toml boost_rail_off --corner ff_hot --at vdd=1.35 --samples 0``
   * - ff, -40 C, VCC 1.8 V
     - 2, 2, 2, 2, 2, 2
     - 9.9 ns
     - 569 mV
     - pass
     - ``signoff sim signoff/subdra.toml boost_rail_off --corner ff_hot --at temp=-40 --samples 0``
   * - sf, -40 C, VCC 1.35 V (sf_cold)
     - 2, 2, 2, 2, 2, 2
     - 15.6 ns
     - 435 mV
     - pass
     - ``signoff sim signoff/subdra.toml boost_rail_off --corner sf_cold --samples 0``
   * - fs, 125 C, VCC 1.8 V (fs_hot)
     - 2, 2, 2, 2, 2, 2
     - 8.0 ns
     - 274 mV
     - pass
     - ``signoff sim signoff/subdra.toml boost_rail_off --corner fs_hot --samples 0``

The miss at ss, -40 C and 1.8 V is in the pending list and the design notes ("Stored 1
lost as VBOOST returns, cold at the top of VCC"): as VBOOST came back with RAIL_OFF
low, the detector handed VNW to VBOOST while VBOOST was still about 600 mV below VCC,
and the cell's stored 1 flipped. The bench's rows at ss_cold, ff_hot and fs_hot are met
in CI.

Mended
------

With 30 % less decoupling and fast devices at 1.8 V, one read pulled VWL down by
50.9 mV (``row_path``), over the 50 mV that the rail switch is sized for. The
decoupling went from W 80 um to 100 um (about 4.4 pF), and the same crossing now
droops 44.4 mV. No other block of the tables above stopped working or missed a row at
any crossing, so no row was added to ``signoff/subdra.toml``. The boost rail off
bench's miss is not mended yet.
