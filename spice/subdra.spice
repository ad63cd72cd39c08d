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
xcol0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD0 WEN GCC0 GBST0 SO0 VCC VBOOST VNW VSS column
xio0 D0 LOPEN LD0 VCS_BOOST ROFF ROFF_N GCC0 GBST0 SO0 REN Q0 VCC VBOOST VNW VSS bit_io

* bit 1
xcol1 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD1 WEN GCC1 GBST1 SO1 VCC VBOOST VNW VSS column
xio1 D1 LOPEN LD1 VCS_BOOST ROFF ROFF_N GCC1 GBST1 SO1 REN Q1 VCC VBOOST VNW VSS bit_io

* bit 2
xcol2 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD2 WEN GCC2 GBST2 SO2 VCC VBOOST VNW VSS column
xio2 D2 LOPEN LD2 VCS_BOOST ROFF ROFF_N GCC2 GBST2 SO2 REN Q2 VCC VBOOST VNW VSS bit_io

* bit 3
xcol3 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD3 WEN GCC3 GBST3 SO3 VCC VBOOST VNW VSS column
xio3 D3 LOPEN LD3 VCS_BOOST ROFF ROFF_N GCC3 GBST3 SO3 REN Q3 VCC VBOOST VNW VSS bit_io

* bit 4
xcol4 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD4 WEN GCC4 GBST4 SO4 VCC VBOOST VNW VSS column
xio4 D4 LOPEN LD4 VCS_BOOST ROFF ROFF_N GCC4 GBST4 SO4 REN Q4 VCC VBOOST VNW VSS bit_io

* bit 5
xcol5 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD5 WEN GCC5 GBST5 SO5 VCC VBOOST VNW VSS column
xio5 D5 LOPEN LD5 VCS_BOOST ROFF ROFF_N GCC5 GBST5 SO5 REN Q5 VCC VBOOST VNW VSS bit_io

* bit 6
xcol6 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD6 WEN GCC6 GBST6 SO6 VCC VBOOST VNW VSS column
xio6 D6 LOPEN LD6 VCS_BOOST ROFF ROFF_N GCC6 GBST6 SO6 REN Q6 VCC VBOOST VNW VSS bit_io

* bit 7
xcol7 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD7 WEN GCC7 GBST7 SO7 VCC VBOOST VNW VSS column
xio7 D7 LOPEN LD7 VCS_BOOST ROFF ROFF_N GCC7 GBST7 SO7 REN Q7 VCC VBOOST VNW VSS bit_io

* bit 8
xcol8 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD8 WEN GCC8 GBST8 SO8 VCC VBOOST VNW VSS column
xio8 D8 LOPEN LD8 VCS_BOOST ROFF ROFF_N GCC8 GBST8 SO8 REN Q8 VCC VBOOST VNW VSS bit_io

* bit 9
xcol9 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD9 WEN GCC9 GBST9 SO9 VCC VBOOST VNW VSS column
xio9 D9 LOPEN LD9 VCS_BOOST ROFF ROFF_N GCC9 GBST9 SO9 REN Q9 VCC VBOOST VNW VSS bit_io

* bit 10
xcol10 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD10 WEN GCC10 GBST10 SO10 VCC VBOOST VNW VSS column
xio10 D10 LOPEN LD10 VCS_BOOST ROFF ROFF_N GCC10 GBST10 SO10 REN Q10 VCC VBOOST VNW VSS bit_io

* bit 11
xcol11 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD11 WEN GCC11 GBST11 SO11 VCC VBOOST VNW VSS column
xio11 D11 LOPEN LD11 VCS_BOOST ROFF ROFF_N GCC11 GBST11 SO11 REN Q11 VCC VBOOST VNW VSS bit_io

* bit 12
xcol12 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD12 WEN GCC12 GBST12 SO12 VCC VBOOST VNW VSS column
xio12 D12 LOPEN LD12 VCS_BOOST ROFF ROFF_N GCC12 GBST12 SO12 REN Q12 VCC VBOOST VNW VSS bit_io

* bit 13
xcol13 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD13 WEN GCC13 GBST13 SO13 VCC VBOOST VNW VSS column
xio13 D13 LOPEN LD13 VCS_BOOST ROFF ROFF_N GCC13 GBST13 SO13 REN Q13 VCC VBOOST VNW VSS bit_io

* bit 14
xcol14 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD14 WEN GCC14 GBST14 SO14 VCC VBOOST VNW VSS column
xio14 D14 LOPEN LD14 VCS_BOOST ROFF ROFF_N GCC14 GBST14 SO14 REN Q14 VCC VBOOST VNW VSS bit_io

* bit 15
xcol15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N LD15 WEN GCC15 GBST15 SO15 VCC VBOOST VNW VSS column
xio15 D15 LOPEN LD15 VCS_BOOST ROFF ROFF_N GCC15 GBST15 SO15 REN Q15 VCC VBOOST VNW VSS bit_io

.ends subdra
