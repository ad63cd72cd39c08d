# Painting helpers for the column's cells, in um on Magic's 5 nm grid

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# pad around a centred cut: long is added along axis, short across it
proc pad {layer x y cut axis long short} {
    set half [expr {$cut / 2.0}]
    if {$axis eq "x"} {
        rect $layer [expr {$x - $half - $long}] [expr {$y - $half - $short}] \
            [expr {$x + $half + $long}] [expr {$y + $half + $short}]
    } else {
        rect $layer [expr {$x - $half - $short}] [expr {$y - $half - $long}] \
            [expr {$x + $half + $short}] [expr {$y + $half + $long}]
    }
}

# poly contact, with the wider poly and li enclosures along the given axes
proc polycontact {x y poly_axis li_axis} {
    pad poly $x $y 0.17 $poly_axis 0.08 0.05
    pad li $x $y 0.17 $li_axis 0.08 0
    square pc $x $y 0.17
}

# li to met1
proc mcon {x y axis} {
    pad m1 $x $y 0.17 $axis 0.06 0.03
    square mcon $x $y 0.17
}

# met1 to met2, drawn as Magic's via1 with its enclosures; the met1 end
# enclosures lie along the given axis and the met2 ones across it
proc via1 {x y {axis x}} {
    set across [expr {$axis eq "x" ? "y" : "x"}]
    pad m1 $x $y 0.26 $axis 0.05 0
    pad m2 $x $y 0.26 $across 0.05 0
    square via1 $x $y 0.26
}

proc via2 {x y} {
    pad m2 $x $y 0.28 y 0.05 0
    pad m3 $x $y 0.28 x 0.05 0.025
    square via2 $x $y 0.28
}

proc via3 {x y} {
    pad m3 $x $y 0.32 x 0.05 0
    pad m4 $x $y 0.32 x 0.005 0.005
    square via3 $x $y 0.32
}

# A MOSFET from the kit's generator (kind as in the kit's model name, nfet_01v8),
# placed with its gate centred on (x, y). Gate contacts and vias are left out; the
# cells draw their own.
proc mos {kind w l x y {fingers 1}} {
    global mos_cells
    set key "$kind $w $l $fingers"
    if {![info exists mos_cells($key)]} {
        set mos_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__${kind} \
            w $w l $l nf $fingers m 1 guard 0 topc 0 botc 0 \
            viasrc 0 viadrn 0 viagate 0]
    }
    getcell $mos_cells($key) child 0 0 parent [um $x] [um $y]
}

# distance from a diffusion contact's centre to the edge of the next gate
set contact_to_gate 0.145
