* Subdra bit slice: one bit's input latch, split shifter and output latch

.subckt bit_io D LOPEN LD VCS_BOOST ROFF ROFF_N GCC GBST SO REN Q VCC VBOOST VNW VSS
xdlatch D LOPEN LD VCC VSS input_latch
xshift VCS_BOOST ROFF ROFF_N GCC GBST VCC VBOOST VNW VSS split_shifter
xout SO REN Q VCC VSS output_latch
.ends
