# Subdra

Subdra is a 16-word by 16-bit SRAM macro of 8T cells for the always-on controller of an
automotive power-train chip, in SKY130 with 1.8 V devices only. It runs on two rails. The
periphery sits on VCC (1.35 V to 1.8 V), and a bench rail VBOOST follows VCC + 150 mV up
to 1.95 V. In a read the selected read wordline (RWL) and the cell supply of every column
(VCS) switch to VBOOST, which gives the weak read stack more gate drive than the
periphery has. In a write the selected write wordline (WWL) goes to VBOOST while VCS
stays on VCC, so the boosted pass gates easily overpower the cell pull-ups. The boost buys
read VMIN: the specification asks for at least 80 mV lower VMIN with boost than with the
boost held off, and the design aims at 100 mV.

The PMOS wells sit on a well rail VNW that a well selector keeps on the higher of VCC
and VBOOST, so the rails may come up in any order. A static pin RAIL_OFF lets the system
switch VBOOST off in retention while the cells keep their data on VCC, and a
boost-absent detector takes the macro into the same state by itself when VBOOST is lost.

## Block diagram

```
             CLK CE WE A[3:0] BOOST_OFF            D[15:0]
                      |                               |
               +------v------+                 16 x input_latch
               |   control   |-- LOPEN ---------------+
               |  latches,   |-- PRE_N -------------+ |
               |  phase      |-- REN ------------+  | |
               |  enables,   |-- WEN ---------+  |  | |
               |  delayed    |-- VCS_BOOST -+ |  |  | |
               |  clock      |-- VWL_BOOST  | |  |  | |
               +------+------+      |       | |  |  | |
                  LA[3:0]     split_shifter | |  |  | |
                      |             |       | |  |  | |
  VBOOST --> rail_switch --VWL--+   |   16 x split_shifter -> GCC/GBST
                      |         |   |       | |  |  | |
               +------v------+  |   |   +---v-v--v--v-v-----------------+
               |   rowdec    |<-+   |   | 16 x column                   |
               | predecoders |      |   |  16 bitcells on VCS           |
               | 32 row_nand |-RWL->|   |  read_sense (precharge,       |
               | 32 wordline |-WWL->|   |    keeper, sense inverter)    |
               |   drivers   |      |   |  supply_mux (VCC/VBOOST->VCS) |
               +-------------+      |   |  write_driver                 |
                                    |   +---------------+---------------+
                                    |                   | SO
                                    |          16 x output_latch (REN)
                                    |                   |
                                    |                Q[15:0]

  VCC, VBOOST, RAIL_OFF --> well_selector --> VNW: wells of cells, switches, shifters
                                          --> ROFF, ROFF_N: every split_shifter
```

Leaf cells are xschem schematics in `xschem/`. The column, bit slice, row decoder, control
and macro are SPICE in `spice/`, and the column, bit slice and row decoder are also drawn
by the scripts in `layout/`. The
decks and commands that measure the design are in `benches/`. The real-number
SystemVerilog model and its characterisation are in `model/`, the March C- self-test in
`rtl/`, its testbenches in `tb/` and its OpenROAD flow in `flow/`. `signoff/subdra.toml`
holds every bench and row of the macro, and `signoff/column.toml`, `signoff/bit_io.toml`
and `signoff/rowdec.toml` those of the drawn blocks. The datasheet is `doc/datasheet.rst`.

## Results

Every macro figure below comes from benches that simulate the drawn column (16 cells,
sense, supply switches and write driver) from its extraction and the rest of the macro
from its schematic (kit devices with junction areas, wire loads estimated from the
kit's metal capacitance), unless its row names the model or the self-test's logic. The
whole-macro benches and `write` simulate the drawn row decoder from its extraction too.
The `read`, `vmin`, `model` and `boost_rail_off` rows are the exceptions: as the
datasheet's table "Where the figures come from" says, those benches build their row path
from its leaves' schematics with lumped loads, and the model's energy fit runs the row
decoder's SPICE level with its estimated wires, so the drawn row decoder's wires are not
in those rows. Each figure is from the last fresh-clone `.ci/run` (Run time, below) and
names its signoff bench and corner; where the drawn row decoder moved a figure, the
figure with its estimated wires (the last `.ci/run` before the row decoder was drawn)
follows in brackets.

| Row | Limit | Result | Run |
|---|---|---|---|
| function_typical, checkerboard | 512 bits | 512 bits at all five corners, never more than one wordline above VCC/2 | `array`, every corner, VCC 1.35 V |
| checkerboard_high_supply (own row) | 128 bits | 128 bits at ff_hot and fs_hot | `array_short` (rows 0, 1, 14 and 15, both patterns), VCC 1.8 V, VBOOST 1.95 V |
| checkerboard_slow_hot (own row) | 128 bits | 128 bits | `array_short`, ss at 125 C, VCC 1.35 V |
| read_delay | at most 6 ns | 4.84 ns at ss and 125 C, the worst of five corners at -40 C and 125 C (4.41 ns at ss_cold, 2.81 ns at ff and -40 C) | `read`, every corner at both temperatures, VCC 1.35 V |
| read_delay_mismatch (own row) | at most 6 ns | 4.31 ns to 4.46 ns at -40 C, 4.76 ns to 4.92 ns at 125 C, over 10 samples | `read`, ss at both temperatures, VCC 1.35 V, 10 fixed-seed samples |
| vmin_gain | at least 80 mV | 100 mV to 110 mV over 5 samples (VMIN 1.23 V with boost, 1.33 V to 1.34 V with the boost held off), periphery 25.1 % to 25.7 % of the access at the boosted VMIN | `vmin`, ss_cold, 5 fixed-seed samples |
| write_settle | at most 10 ns | 3.41 ns to 3.94 ns over 10 samples, every write with a 6 ns or 10 ns high phase (2.99 ns to 3.41 ns) | `write`, ss_cold, VCC 1.35 V, 10 fixed-seed samples |
| read_energy | at most 5 pJ | 4.51 pJ (a read after a write, from the write's falling edge, with the cell supplies rising); 5.78 pJ with WE pulsed in the low phase before it (4.25 pJ and 6.67 pJ) | `energy`, tt, VCC 1.35 V, each Q driving one `sky130_fd_sc_hd__inv_1` and 10 fF of wire (a heavier load adds its charge, datasheet) |
| retention_leakage (stretch) | at most 2 uA | 0.98 uA, met (0.75 uA) | `leakage`, ff_hot, VCC 1.35 V, clock stopped low, the worse of all ones and all zeros |
| rail_off_mode_retained, rail_off_transition_retained, lost_boost_retained (own rows) | 2 bits each | 2 bits in each case at all three corners: RAIL_OFF high with VBOOST at 0 V and still up, and VBOOST lost with RAIL_OFF low, each held 20 us | `boost_rail_off`, ss_cold, ff_hot, fs_hot |
| power_up_vcc_first, power_up_boost_first, power_up_together (own rows) | 2 bits each | 2 bits, the first write and read after each order of power-up, at all three corners | `boost_rail_off`, ss_cold, ff_hot, fs_hot |
| well_selector_startup (own row) | at most 1 us | 0 ns: VNW within 50 mV of the higher rail by the end of every ramp | `boost_rail_off`, ss_cold, ff_hot, fs_hot |
| rail_off_wake_up (own row) | at most 1 us | 7.96 ns to 15.7 ns (15.7 ns at ss_cold) | `boost_rail_off`, ss_cold, ff_hot, fs_hot |
| rail_off_cell_supply, rail_off_wordline_rail (own rows) | at most 20 mV | VCS at most 0.022 mV and VWL at most 0.007 mV below VCC | `boost_rail_off`, ss_cold, ff_hot, fs_hot |
| rail_off_wordlines_low (own row) | at most 0.1 V | 0.77 mV | `boost_rail_off`, ss_cold, ff_hot, fs_hot |
| well_rail_boost_off (own row) | at most 50 mV | 0.014 mV of VNW below VBOOST with BOOST_OFF high | `leakage`, ff_hot, VCC 1.35 V |
| rail_off_retention (own row) | at most 2 uA | 1.01 uA in the mode with VBOOST at 0 V (0.78 uA) | `leakage`, ff_hot, VCC 1.35 V, the worse of all ones and all zeros |
| rail_off_retention_open (own row) | at most 2 uA | 1.39 uA in the mode with VBOOST open (1.15 uA) | `leakage`, ff_hot, VCC 1.35 V, the worse of all ones and all zeros |
| column_read_mismatch (column) | at most 4.5 ns | 3.25 ns to 3.45 ns over 10 samples, RWL to the sense output | `column_mismatch`, extracted column alone, ss_cold, VCC 1.35 V |
| model_read_delay | within 15 % | 0.52 % to 1.41 % (model against transistors, each corner's supply and 1.35 V) | `model`, every corner |
| model_read_access (own row) | at most 6 ns | 4.39 ns, the model's read delay | `model`, ss_cold |
| model_vmin_agreement (own row) | within 10 mV | 10 mV (model 1.23 V and 1.33 V, transistors 1.23 V and 1.34 V), the VMINs from the model's own timing | `model`, ss_cold |
| model_energy (own row) | within 10 % | 4.8 %, the worst of the discharging read, the holding read and the read after a write | `model`, tt, parts fitted from other cycles of the same whole-macro run |
| bist_bench | 0 failures | 0: full march on the model, a stuck cell found at its address, every operation as March C- | `bist`, model characterised at tt in the same run |
| bist_reset | 0 unknown outputs | 0 | `reset`, Icarus |
| march_segment | passed | passed, 4 words in 44 cycles on the whole macro as transistors | `segment`, tt, VCC 1.35 V, self-test in Icarus through ngspice's `d_cosim` |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | 0 violations, 1.77 ns setup (slow), 0.14 ns hold (fast), 5 % derate | `flow`, stock OpenROAD flow on sky130hd |

The array bench writes the checkerboard with a 6 ns high phase and its inverse with a
10 ns high phase, and drives every input with wrong values except from 4 ns before to
1 ns after each rising edge. Every bench starts with every cell preset. The leakage bench
stops the clock low in each of its states; a clock stopped high draws more, and no
bench runs that state. It also splits the retention current: the wordline rail draws
0.15 uA, the cell supplies 0.07 uA, the rest of VBOOST 0.02 uA and the rest of VCC 0.73 uA (all zeros stored). With
the estimated row decoder the rest of VCC drew 0.47 uA; the drawn row decoder's gates
on VCC are the change, and which of their devices leaks more is not traced yet. The energy bench splits
its read by block (datasheet). The design notes (`doc/design_notes.rst`) keep every
design step with its figures, among them the three leakage attempts that took the
retention current from 28.3 uA, the two-device keeper that took the hot read from
5.45 ns to 4.83 ns, and the data latch enable that took the read energy from 4.77 pJ to
4.15 pJ. `doc/crossings.rst` keeps the runs of each block's shortest bench at the
crossings of the specification's ranges.

Recorded runs outside CI, with the extracted column: `make write-vmin` on the final
design gives a write VMIN of 1.12 V to 1.16 V with the write wordline boosted and
1.15 V to 1.18 V with BOOST_OFF over 5 samples at ss_cold, counting a write once the
cell has flipped as the write wordline falls and both nodes settle within 10 ns (1.19 V
to 1.23 V and 1.22 V to 1.25 V with both nodes settled inside the 6 ns high phase).
`vmin` at ss and 125 C on the final design bisects 1.21 V with boost and 1.39 V without
(no mismatch, `signoff sim signoff/subdra.toml vmin --corner ss_cold --at temp=125 --samples 0`). On the design before the well rail, `make vmin-wide-stack` bisected the
boosted VMIN 110 mV lower with a read stack four times wider (1.12 V against 1.23 V, no
mismatch).

The pending list `signoff/pending` names every row and part that is not met, with its
reason and its best figure. It holds the control corner, the assembled macro with its
LEF and the straps' IR drop (not built yet), the bit slice's place in the macro's
configuration (its extraction takes the read energy over 5 pJ), the CI run's CPU
budget (Run time, below), and one miss of `boost_rail_off` at a crossing outside CI: at ss, -40 C and VCC
1.8 V a stored 1 flipped as VBOOST came back with RAIL_OFF low (`doc/crossings.rst`,
design notes).

## Layout

Three blocks are drawn by the Magic scripts in `layout/` with the kit's device
generators, and each is signed off alone by its own configuration: DRC clean in both
decks, LVS matched, extracted, and one row on the block alone over 10 fixed-seed
samples at ss_cold. Every whole-macro deck simulates the column and the row decoder
from their extraction (`signoff/subdra.toml` lists them with their layouts). The bit
slice is not listed there yet: with its extraction the read energy came to 5.21 pJ,
over the 5 pJ of the specification (design notes, "Read energy with the bit slice
drawn"), so the macro's decks simulate its schematic. The control corner, with the
wordline rail switch and the well selector, is not drawn yet (design notes, "Control
corner, first two layouts"), and neither are the assembly, its straps and its LEF.

| Block | Size | Configuration and its row |
|---|---|---|
| column: 16 cells, sense, supply switches, write driver | 5.80 um by 70.9 um | `signoff/column.toml`: RWL0 to the sense output, 3.25 ns to 3.45 ns (at most 4.5 ns); two planted faults, both caught by LVS |
| bit_io: input latch, split shifter, output latch of one bit, below its column | 5.80 um by 21.95 um | `signoff/bit_io.toml`: SO rising to Q into its pin load, 0.270 ns to 0.289 ns (at most 0.5 ns) |
| rowdec: two predecoders, 32 row NAND gates, 32 wordline drivers, left of the array | 70.50 um by 63.31 um | `signoff/rowdec.toml`: LA0 to the far end of the selected RWL with REN high, 3.10 ns to 3.31 ns (at most 4 ns, the address setup); unselected wordlines at most 0.51 mV (at most 0.1 V) |

The column's every n-well sits on the well rail VNW, which has its own port, and the
VBOOST switch of the cell supply is a high-threshold device on its own VBOOST line. The
pull-up that drives Q is a standard-threshold 0.42/0.22 device and the one that drives
QB a high-threshold 0.42/0.15 device, in the same place in both halves. The bit slices
abut at the column's pitch, with their control lines and rails crossing each slice on
met3, and the row decoder's rows sit at the cell pitch, mirrored in pairs like the
cells, with each RWL and WWL leaving its right edge on met4 at the column's own height.

| Figure | Value |
|---|---|
| Bitcell pitch | 5.80 um by 3.495 um, 20.3 um2 (`layout/bitcell.tcl`) |
| Column, 16 cells with sense, supply switches and write driver | 5.80 um by 70.9 um (6.16 um by 71.87 um with the well and dummy poly, 442.7 um2, `column.area_um2` of `signoff run signoff/column.toml`) |
| Extracted wire of one column | RBL 9.34 fF, WBL 19.99 fF, WBLB 16.50 fF, VCS 24.76 fF, SO 2.57 fF, VNW 47.77 fF (15.06 fF of it the n-well), VBOOST 2.02 fF, RWL 1.47 fF and WWL 1.92 fF a row (`signoff extract signoff/column.toml column`) |
| Bit slice | 131.7 um2 with the well's overhang (`bit_io.area_um2` of `signoff run signoff/bit_io.toml`) |
| Row decoder | 4,484 um2, 1,225 fF of extracted wire (`rowdec.area_um2` and `rowdec.wiring_fF` of `signoff run signoff/rowdec.toml`); its predecoded line LO0 carries 43 fF against the 8.5 fF estimated before it was drawn |

![Column layout](doc/column_layout.png)

## Commands

The project needs `signoff`, the sign-off command installed on this machine, together
with ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, Yosys,
OpenROAD with its flow scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. Only
a run whose last line is SIGNOFF PASS is signed off. `make test` and `make sim` install
the Debian packages and pytest that they use where they are missing
(`scripts/setup.sh`); signoff, Magic, OpenROAD and the kit come with the machine.

| Command | What it does |
|---|---|
| `make test` | builds the netlists and passes the tests of the project's own measurement code |
| `make sim BENCH=array CORNER=tt` | builds the netlists and the column layout, then runs the whole macro, writing and reading the checkerboard and its inverse, at the typical corner |
| `make` | builds the netlists and draws every layout that `signoff run` reads |
| `make layout` | draws the column, the bit slice and the row decoder into `build/layout/` |
| `make render` | renders the built column into `doc/column_layout.png` |
| `make signoff` | runs `signoff run signoff/subdra.toml` on six cores |
| `make vmin-wide-stack` | reruns the VMIN search with a read stack four times wider, in the schematic and the layout of a copy |
| `make write-vmin` | bisects the write VMIN of the critical column, boosted and with BOOST_OFF, over 5 samples at ss_cold |
| `make retention` | finds the data retention voltage of the whole macro at every corner of the lock, with the current at it |
| `make write-after-write` | writes consecutive rows with address and data moving right after the falling edge, at ff_hot and ss_cold |
| `make rtl-lint` | reads the self-test in Icarus, Verilator and Yosys |
| `make flow` | takes the self-test through the stock OpenROAD flow into `build/flow` and prints its violations and slack |
| `python3 doc/plots.py build/signoff/subdra` | draws the datasheet's plots from the figures of a `signoff run` (needs matplotlib) |
| `python3 scripts/run_times.py build/signoff/*` | prints the simulation minutes of each bench of the last `signoff run` |

`.ci/run` does all of this from a clean clone: it runs `make test` and `make rtl-lint`, draws the blocks,
runs `signoff run` on every configuration in `signoff/` with one job per core and per
3 GB of free memory, prints the simulation minutes of each bench and the pending list.

## Run time

The last `.ci/run` ran on the design of this tree, in a fresh clone with an empty HOME, on eight cores
(`signoff -j 7`), under `/usr/bin/time -v`. It took 36.0 minutes of wall time and
224.6 CPU-minutes (13,198 s user and 278 s system), and no process went above 3.11 GiB
(3,259,444 kB of resident memory). 314 tests passed, and `bit_io`, `column`, `rowdec`
and `subdra` (34 of 34 rows, 4 of 4 faults) ended SIGNOFF PASS; it exited 0. The
`.ci/run` before it, on the same design but for the energy deck's missing include of
the bit slice, took 463.5 CPU-minutes and 75.8 minutes of wall time: it ran the same
decks 1.9 to 2.8 times slower (the five `array` runs 189.2 minutes against 93.5,
`model` 61.7 against 21.9), so that difference is not the design's. The drawn row
decoder's extraction makes every deck that places it slower than its estimated wires
did (design notes, "CI run time with the row decoder drawn"). The run is over the
budget of 200 CPU-minutes, which stays in the pending list (design notes, "CI run time
against its budget").

Every simulation that CI ran is listed below with its minutes, as
`scripts/run_times.py` printed them in that run. Each ngspice run is single-threaded
and CI never runs more jobs than cores, so a run's wall time bounds its CPU time.

| Configuration | Bench or fault | Runs | Minutes |
|---|---|---|---|
| bit_io | `bit_io_read` (10 samples) | 10 | 0.6 |
| column | `column_mismatch` | 10 | 0.9 |
| rowdec | `rowdec_path` (10 samples) | 10 | 10.5 |
| subdra | `array` (five corners) | 5 | 93.5 |
| subdra | `write` (10 samples) | 10 | 29.0 |
| subdra | `model` (five corners; energy fit at tt) | 185 | 21.9 |
| subdra | `array_short` (ff_hot and fs_hot at 1.8 V, ss at 125 C) | 3 | 14.1 |
| subdra | `vmin` (5 samples) | 90 | 10.8 |
| subdra | `segment` | 1 | 9.3 |
| subdra | `leakage` (four states, all ones and all zeros) | 1 | 8.2 |
| subdra | `energy` | 1 | 7.6 |
| subdra | `boost_rail_off` (ss_cold, ff_hot, fs_hot) | 3 | 2.9 |
| subdra | `read` (five corners at two temperatures, 10 samples at two temperatures) | 30 | 2.9 |
| subdra | `bist` | 36 | 2.4 |
| subdra | fault `read_enable_driver_long` | 10 | 1.9 |
| subdra | fault `wordline_pullup_gate_on_rail` | 10 | 2.0 |
| subdra | fault `precharge_pullup_narrow` | 35 | 2.7 |
| subdra | fault `march_down_skips_word_zero` | 36 | 2.6 |
| all | | 486 | 223.5 |

The rest of the CPU time is the tests, the netlists, the layout, DRC, LVS and
extraction of the drawn blocks, and the `flow`. Reading and setting up one whole-macro deck
takes about 4.5 minutes of each such run on this machine (design notes, "Leakage bench
past its time-out").

One whole-macro `array` run (about 3,200 MOSFETs, 66 cycles) took 10 to 16 minutes on the
earlier machine and 18.7 minutes on average in this run (93.5 minutes for five).
A 1 ns print step saved 2 % on `array`, and a 0.5 ns step on `write` moved its
settling time by 1.6 %, so neither was taken. The 1.8 V and the hot rows run four words
(`array_short`) instead of the whole array.
