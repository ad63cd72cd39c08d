# Subdra column: 16 bitcells over the periphery, into build/layout/column.gds

set here [file dirname [info script]]
source [file join $here shapes.tcl]
source [file join $here bitcell.tcl]
source [file join $here periphery.tcl]

drc off
bitcell_draw
bitcell_edge_draw
periphery_draw

cellname create column
load column

# rows mirrored in pairs, row 0 at the bottom
set rows 16
for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2 == 0} {
        getcell bitcell child 0 0 parent 0 [um [expr {$row * $bitcell(height)}]]
    } else {
        getcell bitcell v child 0 0 parent 0 [um [expr {($row + 1) * $bitcell(height)}]]
    }
}
set top [expr {$rows * $bitcell(height)}]
getcell bitcell_edge child 0 0 parent 0 0
getcell bitcell_edge v child 0 0 parent 0 [um $top]
getcell periphery child 0 0 parent 0 0

# ports, in the order of spice/column.spice, each on a piece of metal of the top cell
proc pin {name layer x y} {
    square $layer $x $y 0.2
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2 == 0} {
        set base [expr {$row * $bitcell(height)}]
        set rwl_y [expr {$base + $bitcell(rwl_y)}]
        set wwl_y [expr {$base + $bitcell(wwl_y)}]
    } else {
        set base [expr {($row + 1) * $bitcell(height)}]
        set rwl_y [expr {$base - $bitcell(rwl_y)}]
        set wwl_y [expr {$base - $bitcell(wwl_y)}]
    }
    pin RWL$row m4 0.2 $rwl_y
    pin WWL$row m4 0.2 $wwl_y
}
pin PRE_N m3 0.2 $periphery(pre_y)
pin D m2 $periphery(d_x) [expr {$periphery(bottom) + 0.1}]
pin WEN m3 0.2 $periphery(wen_y)
pin GCC m2 $periphery(gcc_x) [expr {$periphery(bottom) + 0.1}]
pin GBST m2 $periphery(gbst_x) [expr {$periphery(bottom) + 0.1}]
pin SO m2 $periphery(so_x) [expr {$periphery(bottom) + 0.1}]
pin VCC m3 0.2 $periphery(vcc_y)
pin VBOOST m3 0.2 $periphery(vboost_y)
pin VNW m3 0.2 $periphery(vnw_y)
pin VSS m3 0.2 $periphery(vss_y)

file mkdir build/layout
gds write build/layout/column.gds
quit -noprompt
