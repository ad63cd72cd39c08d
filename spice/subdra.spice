* Subdra macro: 16 words of 16 bits, dual-rail 8T

.subckt subdra CLK CE WE BOOST_OFF RAIL_OFF A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VCC VBOOST VSS

* control and row path, 100 um of each control line below
xcontrol CLK CE WE BOOST_OFF A0 A1 A2 A3 LA0 LA1 LA2 LA3 REN WEN PRE_N LOPEN VCS_BOOST VWL_BOOST VCC VSS control
xrowdec LA0 LA1 LA2 LA3 REN WEN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VCC VWL VSS rowdec

* Control lines from the control block across the 16 columns, met1 at 0.17 fF/um (the
* row decoder holds the last 48 um of REN and WEN). WEN and PRE_N cross the drawn
* columns, whose extraction holds that part, so only 10 um to the first column is here.
Cren REN VSS 17f
Cwen WEN VSS 1.7f
Cpre PRE_N VSS 1.7f
Clopen LOPEN VSS 17f
Cvcs_boost VCS_BOOST VSS 17f

* well rail, and the mode signals to the 17 split shifters, 100 um of met1 each at
* 0.17 fF/um. VNW runs beside them to the shifters, and the columns' extraction holds
* their own part of it.
xwell RAIL_OFF ROFF ROFF_N VCC VBOOST VNW VSS well_selector
Croff ROFF VSS 17f
Croff_n ROFF_N VSS 17f
Cvnw VNW VSS 17f

* wordline rail
xrailshift VWL_BOOST ROFF ROFF_N GCCW GBSTW VCC VBOOST VNW VSS split_shifter
xrail GCCW GBSTW VWL VCC VBOOST VNW VSS rail_switch

* bit 0
xdlatch0 D0 LOPEN LD0 VCC VSS input_latch
xshift0 VCS_BOOST ROFF ROFF_N GCC0 GBST0 VCC VBOOST VNW VSS split_shifter
xcol0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD0 WEN GCC0 GBST0 SO0 VCC VBOOST VNW VSS column
xout0 SO0 REN Q0 VCC VSS output_latch

* bit 1
xdlatch1 D1 LOPEN LD1 VCC VSS input_latch
xshift1 VCS_BOOST ROFF ROFF_N GCC1 GBST1 VCC VBOOST VNW VSS split_shifter
xcol1 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD1 WEN GCC1 GBST1 SO1 VCC VBOOST VNW VSS column
xout1 SO1 REN Q1 VCC VSS output_latch

* bit 2
xdlatch2 D2 LOPEN LD2 VCC VSS input_latch
xshift2 VCS_BOOST ROFF ROFF_N GCC2 GBST2 VCC VBOOST VNW VSS split_shifter
xcol2 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD2 WEN GCC2 GBST2 SO2 VCC VBOOST VNW VSS column
xout2 SO2 REN Q2 VCC VSS output_latch

* bit 3
xdlatch3 D3 LOPEN LD3 VCC VSS input_latch
xshift3 VCS_BOOST ROFF ROFF_N GCC3 GBST3 VCC VBOOST VNW VSS split_shifter
xcol3 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD3 WEN GCC3 GBST3 SO3 VCC VBOOST VNW VSS column
xout3 SO3 REN Q3 VCC VSS output_latch

* bit 4
xdlatch4 D4 LOPEN LD4 VCC VSS input_latch
xshift4 VCS_BOOST ROFF ROFF_N GCC4 GBST4 VCC VBOOST VNW VSS split_shifter
xcol4 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD4 WEN GCC4 GBST4 SO4 VCC VBOOST VNW VSS column
xout4 SO4 REN Q4 VCC VSS output_latch

* bit 5
xdlatch5 D5 LOPEN LD5 VCC VSS input_latch
xshift5 VCS_BOOST ROFF ROFF_N GCC5 GBST5 VCC VBOOST VNW VSS split_shifter
xcol5 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD5 WEN GCC5 GBST5 SO5 VCC VBOOST VNW VSS column
xout5 SO5 REN Q5 VCC VSS output_latch

* bit 6
xdlatch6 D6 LOPEN LD6 VCC VSS input_latch
xshift6 VCS_BOOST ROFF ROFF_N GCC6 GBST6 VCC VBOOST VNW VSS split_shifter
xcol6 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD6 WEN GCC6 GBST6 SO6 VCC VBOOST VNW VSS column
xout6 SO6 REN Q6 VCC VSS output_latch

* bit 7
xdlatch7 D7 LOPEN LD7 VCC VSS input_latch
xshift7 VCS_BOOST ROFF ROFF_N GCC7 GBST7 VCC VBOOST VNW VSS split_shifter
xcol7 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD7 WEN GCC7 GBST7 SO7 VCC VBOOST VNW VSS column
xout7 SO7 REN Q7 VCC VSS output_latch

* bit 8
xdlatch8 D8 LOPEN LD8 VCC VSS input_latch
xshift8 VCS_BOOST ROFF ROFF_N GCC8 GBST8 VCC VBOOST VNW VSS split_shifter
xcol8 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD8 WEN GCC8 GBST8 SO8 VCC VBOOST VNW VSS column
xout8 SO8 REN Q8 VCC VSS output_latch

* bit 9
xdlatch9 D9 LOPEN LD9 VCC VSS input_latch
xshift9 VCS_BOOST ROFF ROFF_N GCC9 GBST9 VCC VBOOST VNW VSS split_shifter
xcol9 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD9 WEN GCC9 GBST9 SO9 VCC VBOOST VNW VSS column
xout9 SO9 REN Q9 VCC VSS output_latch

* bit 10
xdlatch10 D10 LOPEN LD10 VCC VSS input_latch
xshift10 VCS_BOOST ROFF ROFF_N GCC10 GBST10 VCC VBOOST VNW VSS split_shifter
xcol10 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD10 WEN GCC10 GBST10 SO10 VCC VBOOST VNW VSS column
xout10 SO10 REN Q10 VCC VSS output_latch

* bit 11
xdlatch11 D11 LOPEN LD11 VCC VSS input_latch
xshift11 VCS_BOOST ROFF ROFF_N GCC11 GBST11 VCC VBOOST VNW VSS split_shifter
xcol11 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD11 WEN GCC11 GBST11 SO11 VCC VBOOST VNW VSS column
xout11 SO11 REN Q11 VCC VSS output_latch

* bit 12
xdlatch12 D12 LOPEN LD12 VCC VSS input_latch
xshift12 VCS_BOOST ROFF ROFF_N GCC12 GBST12 VCC VBOOST VNW VSS split_shifter
xcol12 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD12 WEN GCC12 GBST12 SO12 VCC VBOOST VNW VSS column
xout12 SO12 REN Q12 VCC VSS output_latch

* bit 13
xdlatch13 D13 LOPEN LD13 VCC VSS input_latch
xshift13 VCS_BOOST ROFF ROFF_N GCC13 GBST13 VCC VBOOST VNW VSS split_shifter
xcol13 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD13 WEN GCC13 GBST13 SO13 VCC VBOOST VNW VSS column
xout13 SO13 REN Q13 VCC VSS output_latch

* bit 14
xdlatch14 D14 LOPEN LD14 VCC VSS input_latch
xshift14 VCS_BOOST ROFF ROFF_N GCC14 GBST14 VCC VBOOST VNW VSS split_shifter
xcol14 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD14 WEN GCC14 GBST14 SO14 VCC VBOOST VNW VSS column
xout14 SO14 REN Q14 VCC VSS output_latch

* bit 15
xdlatch15 D15 LOPEN LD15 VCC VSS input_latch
xshift15 VCS_BOOST ROFF ROFF_N GCC15 GBST15 VCC VBOOST VNW VSS split_shifter
xcol15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD15 WEN GCC15 GBST15 SO15 VCC VBOOST VNW VSS column
xout15 SO15 REN Q15 VCC VSS output_latch

.ends subdra
