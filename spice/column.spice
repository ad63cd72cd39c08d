* Subdra column: 16 bitcells with their sense, cell supply switches and write driver

.subckt column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N D WEN GCC GBST SO VCC VBOOST VNW VSS

* cells, row 0 nearest the periphery
xcell0 RWL0 WWL0 WBL WBLB RBL VCS VNW VSS bitcell
xcell1 RWL1 WWL1 WBL WBLB RBL VCS VNW VSS bitcell
xcell2 RWL2 WWL2 WBL WBLB RBL VCS VNW VSS bitcell
xcell3 RWL3 WWL3 WBL WBLB RBL VCS VNW VSS bitcell
xcell4 RWL4 WWL4 WBL WBLB RBL VCS VNW VSS bitcell
xcell5 RWL5 WWL5 WBL WBLB RBL VCS VNW VSS bitcell
xcell6 RWL6 WWL6 WBL WBLB RBL VCS VNW VSS bitcell
xcell7 RWL7 WWL7 WBL WBLB RBL VCS VNW VSS bitcell
xcell8 RWL8 WWL8 WBL WBLB RBL VCS VNW VSS bitcell
xcell9 RWL9 WWL9 WBL WBLB RBL VCS VNW VSS bitcell
xcell10 RWL10 WWL10 WBL WBLB RBL VCS VNW VSS bitcell
xcell11 RWL11 WWL11 WBL WBLB RBL VCS VNW VSS bitcell
xcell12 RWL12 WWL12 WBL WBLB RBL VCS VNW VSS bitcell
xcell13 RWL13 WWL13 WBL WBLB RBL VCS VNW VSS bitcell
xcell14 RWL14 WWL14 WBL WBLB RBL VCS VNW VSS bitcell
xcell15 RWL15 WWL15 WBL WBLB RBL VCS VNW VSS bitcell

* periphery
xsense PRE_N RBL SO VCC VSS read_sense
xmux GCC GBST VCS VCC VBOOST VNW supply_mux
xwrite D WEN WBL WBLB VCC VSS write_driver

.ends column
