* Subdra row decoder, 16 rows of read and write wordlines

.subckt rowdec LA0 LA1 LA2 LA3 REN WEN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VCC VWL VSS

* predecoders
XPL LA0 LA1 LO0 LO1 LO2 LO3 VCC VSS predecoder
XPH LA2 LA3 HI0 HI1 HI2 HI3 VCC VSS predecoder

* rows
XRN0 LO0 HI0 REN RSEL_N0 VCC VSS row_nand
XRD0 RSEL_N0 RWL0 VCC VWL VSS wordline_driver
XWN0 LO0 HI0 WEN WSEL_N0 VCC VSS row_nand
XWD0 WSEL_N0 WWL0 VCC VWL VSS write_wordline_driver

XRN1 LO1 HI0 REN RSEL_N1 VCC VSS row_nand
XRD1 RSEL_N1 RWL1 VCC VWL VSS wordline_driver
XWN1 LO1 HI0 WEN WSEL_N1 VCC VSS row_nand
XWD1 WSEL_N1 WWL1 VCC VWL VSS write_wordline_driver

XRN2 LO2 HI0 REN RSEL_N2 VCC VSS row_nand
XRD2 RSEL_N2 RWL2 VCC VWL VSS wordline_driver
XWN2 LO2 HI0 WEN WSEL_N2 VCC VSS row_nand
XWD2 WSEL_N2 WWL2 VCC VWL VSS write_wordline_driver

XRN3 LO3 HI0 REN RSEL_N3 VCC VSS row_nand
XRD3 RSEL_N3 RWL3 VCC VWL VSS wordline_driver
XWN3 LO3 HI0 WEN WSEL_N3 VCC VSS row_nand
XWD3 WSEL_N3 WWL3 VCC VWL VSS write_wordline_driver

XRN4 LO0 HI1 REN RSEL_N4 VCC VSS row_nand
XRD4 RSEL_N4 RWL4 VCC VWL VSS wordline_driver
XWN4 LO0 HI1 WEN WSEL_N4 VCC VSS row_nand
XWD4 WSEL_N4 WWL4 VCC VWL VSS write_wordline_driver

XRN5 LO1 HI1 REN RSEL_N5 VCC VSS row_nand
XRD5 RSEL_N5 RWL5 VCC VWL VSS wordline_driver
XWN5 LO1 HI1 WEN WSEL_N5 VCC VSS row_nand
XWD5 WSEL_N5 WWL5 VCC VWL VSS write_wordline_driver

XRN6 LO2 HI1 REN RSEL_N6 VCC VSS row_nand
XRD6 RSEL_N6 RWL6 VCC VWL VSS wordline_driver
XWN6 LO2 HI1 WEN WSEL_N6 VCC VSS row_nand
XWD6 WSEL_N6 WWL6 VCC VWL VSS write_wordline_driver

XRN7 LO3 HI1 REN RSEL_N7 VCC VSS row_nand
XRD7 RSEL_N7 RWL7 VCC VWL VSS wordline_driver
XWN7 LO3 HI1 WEN WSEL_N7 VCC VSS row_nand
XWD7 WSEL_N7 WWL7 VCC VWL VSS write_wordline_driver

XRN8 LO0 HI2 REN RSEL_N8 VCC VSS row_nand
XRD8 RSEL_N8 RWL8 VCC VWL VSS wordline_driver
XWN8 LO0 HI2 WEN WSEL_N8 VCC VSS row_nand
XWD8 WSEL_N8 WWL8 VCC VWL VSS write_wordline_driver

XRN9 LO1 HI2 REN RSEL_N9 VCC VSS row_nand
XRD9 RSEL_N9 RWL9 VCC VWL VSS wordline_driver
XWN9 LO1 HI2 WEN WSEL_N9 VCC VSS row_nand
XWD9 WSEL_N9 WWL9 VCC VWL VSS write_wordline_driver

XRN10 LO2 HI2 REN RSEL_N10 VCC VSS row_nand
XRD10 RSEL_N10 RWL10 VCC VWL VSS wordline_driver
XWN10 LO2 HI2 WEN WSEL_N10 VCC VSS row_nand
XWD10 WSEL_N10 WWL10 VCC VWL VSS write_wordline_driver

XRN11 LO3 HI2 REN RSEL_N11 VCC VSS row_nand
XRD11 RSEL_N11 RWL11 VCC VWL VSS wordline_driver
XWN11 LO3 HI2 WEN WSEL_N11 VCC VSS row_nand
XWD11 WSEL_N11 WWL11 VCC VWL VSS write_wordline_driver

XRN12 LO0 HI3 REN RSEL_N12 VCC VSS row_nand
XRD12 RSEL_N12 RWL12 VCC VWL VSS wordline_driver
XWN12 LO0 HI3 WEN WSEL_N12 VCC VSS row_nand
XWD12 WSEL_N12 WWL12 VCC VWL VSS write_wordline_driver

XRN13 LO1 HI3 REN RSEL_N13 VCC VSS row_nand
XRD13 RSEL_N13 RWL13 VCC VWL VSS wordline_driver
XWN13 LO1 HI3 WEN WSEL_N13 VCC VSS row_nand
XWD13 WSEL_N13 WWL13 VCC VWL VSS write_wordline_driver

XRN14 LO2 HI3 REN RSEL_N14 VCC VSS row_nand
XRD14 RSEL_N14 RWL14 VCC VWL VSS wordline_driver
XWN14 LO2 HI3 WEN WSEL_N14 VCC VSS row_nand
XWD14 WSEL_N14 WWL14 VCC VWL VSS write_wordline_driver

XRN15 LO3 HI3 REN RSEL_N15 VCC VSS row_nand
XRD15 RSEL_N15 RWL15 VCC VWL VSS wordline_driver
XWN15 LO3 HI3 WEN WSEL_N15 VCC VSS row_nand
XWD15 WSEL_N15 WWL15 VCC VWL VSS write_wordline_driver

.ends rowdec
