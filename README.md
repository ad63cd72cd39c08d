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
```

Leaf cells are xschem schematics in `xschem/`. The column, row decoder, control and macro
are SPICE in `spice/`. The decks and commands that measure the design are in `benches/`,
and `signoff/subdra.toml` holds every bench and row.

## Results

Every figure below comes from the schematic (kit devices with junction areas, wire loads
estimated from the kit's metal capacitance). Nothing is extracted yet, and no figure
comes from a model. Each names the signoff bench and the corner it ran at.

| Row | Limit | Result | Run |
|---|---|---|---|
| function_typical, checkerboard | 512 bits | 512 bits at all five corners, never more than one wordline above VCC/2 | `array`, every corner, VCC 1.35 V |
| checkerboard_high_supply (own row) | 512 bits | 512 bits at ff_hot and fs_hot | `array`, VCC 1.8 V, VBOOST 1.95 V |
| read_delay | at most 6 ns | 4.33 ns at ss_cold, the worst of the five corners (2.89 ns at ff_hot) | `read`, every corner, VCC 1.35 V |
| vmin_gain | at least 80 mV | 100 mV to 110 mV over 5 samples (VMIN 1.21 V to 1.22 V with boost, 1.31 V to 1.33 V with the boost held off) | `vmin`, ss_cold, 5 fixed-seed samples |
| write_settle | at most 10 ns | 1.81 ns to 2.07 ns over 10 samples, every write with a 6 ns or 10 ns high phase | `write`, ss_cold, VCC 1.35 V, 10 fixed-seed samples |
| read_energy | at most 5 pJ | 3.70 pJ (a read after a write, with the cell supplies rising); 2.76 pJ for a read of all ones after a read | `energy`, tt, VCC 1.35 V |
| retention_leakage (stretch) | at most 2 uA | 28.3 uA (24.8 uA from VCC, 3.6 uA from VBOOST), unmet | `leakage`, ff_hot, VCC 1.35 V |

The array bench writes the checkerboard with a 6 ns high phase and its inverse with a
10 ns high phase, and drives every input with wrong values except from 4 ns before to
1 ns after each rising edge. The model, the self-test, its flow and the column layout
are not built yet, so their rows are pending.

The pending list `signoff/pending` names every row and part that is not met or not
built, with its reason and its best figure so far.

## Commands

The project needs `signoff`, the sign-off command installed on this machine, together
with ngspice, xschem and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make test` | builds the netlists and passes the tests of the project's own measurement code |
| `make sim BENCH=array CORNER=tt` | runs the whole macro, writing and reading the checkerboard and its inverse, at the typical corner |
| `make signoff` | runs `signoff run signoff/subdra.toml` on six cores |
| `make vmin-wide-stack` | reruns the VMIN search with a read stack four times wider |
| `make write-after-write` | writes consecutive rows with address and data moving right after the falling edge, at ff_hot and ss_cold |

`.ci/run` does all of this from a clean clone: it builds the netlists, runs `make test`,
runs `signoff run` on every configuration in `signoff/`, and prints the pending list.

The figures above are those of a whole `.ci/run`. `make vmin-wide-stack` bisects the
boosted VMIN at 1.12 V with a read stack four times wider, 100 mV below the design's
1.22 V (no mismatch), so the bitline discharge and not the periphery sets VMIN.

## Run time

One whole-macro `array` run (about 3,200 MOSFETs, 64 cycles) at tt took 27 minutes and
2.76 GB at its peak under `/usr/bin/time -v`, with a 0.1 ns print step. The whole-macro
decks now use a 0.5 ns print step (ngspice never steps further than that, and still
refines every edge), and the seven array runs of a sign-off ran side by side in
21 minutes, each under 2.8 GB. Each column-level `vmin` sample takes about 3 minutes on
two threads and each `write` sample about 3 minutes. A whole `.ci/run` in a fresh clone
with an empty HOME took 46 minutes on eight cores (`signoff run -j 6`), and no process
went above 2.76 GB.
