# Painting helpers for the row decoder's gate rows, in um

# Devices of a netlisted leaf: sizes(NAME) = {kind w l nf}
proc netlist_sizes {cell} {
    set file [open build/netlist/$cell.spice]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set sizes [dict create]
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^(x\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__(\S+)\s+(.*)$} $line -> name kind params]} {
            continue
        }
        regexp -nocase {\mL=([0-9.]+)} $params -> l
        regexp -nocase {\mW=([0-9.]+)} $params -> w
        set nf 1
        regexp -nocase {\mnf=([0-9]+)} $params -> nf
        dict set sizes [string toupper $name] [list $kind $w $l $nf]
    }
    return $sizes
}

# fewest fingers of at most limit um, each a whole number of 10 nm
proc fingers {w limit} {
    for {set nf 1} {$nf < 64} {incr nf} {
        set finger [expr {$w / $nf}]
        if {$finger <= $limit + 1e-6 && abs($finger * 100 - round($finger * 100)) < 1e-6} {
            return $nf
        }
    }
    error "rowdec: no folding of $w um under $limit um"
}

# A row of nf single-finger devices that share their diffusion contacts, the
# first contact at x0. The diffusion's top (align top) or bottom (align bottom)
# sits at edge. Returns the contacts' x.
proc strip {kind w l nf x0 align edge} {
    set pitch [expr {$l + 0.29}]
    set yc [expr {$align eq "top" ? $edge - $w / 2.0 : $edge + $w / 2.0}]
    set contacts {}
    for {set k 0} {$k < $nf} {incr k} {
        mos $kind $w $l [expr {$x0 + $pitch / 2.0 + $k * $pitch}] $yc
        lappend contacts [expr {$x0 + $k * $pitch}]
    }
    lappend contacts [expr {$x0 + $nf * $pitch}]
    return $contacts
}

# via1 onto a horizontal met2 track, met1 reaching it from above or below
proc track_via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    square via1 $x $y 0.26
}

# via2 from a vertical met3 line onto a horizontal met2 track
proc line_via {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    square via2 $x $y 0.28
}

# met1 wire 0.26 um wide between two points on one axis
proc wire1 {x1 y1 x2 y2} {
    set lx [tcl::mathfunc::min $x1 $x2]
    set hx [tcl::mathfunc::max $x1 $x2]
    set ly [tcl::mathfunc::min $y1 $y2]
    set hy [tcl::mathfunc::max $y1 $y2]
    rect m1 [expr {$lx - 0.13}] [expr {$ly - 0.13}] [expr {$hx + 0.13}] [expr {$hy + 0.13}]
}

# gate contact with its met1 landing
proc gate_contact {x y} {
    polycontact $x $y y y
    square mcon $x $y 0.17
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
}

# diffusion contacts joined on met1 at height y, out to x_end
proc strap {contacts y x_end} {
    foreach x $contacts {
        square mcon $x $y 0.17
    }
    set first [lindex $contacts 0]
    rect m1 [expr {[tcl::mathfunc::min $first $x_end] - 0.145}] [expr {$y - 0.13}] \
        [expr {[tcl::mathfunc::max [lindex $contacts end] $x_end] + 0.145}] [expr {$y + 0.13}]
}

# source contacts down (or up) to a rail in li
proc to_rail {contacts y rail_y} {
    foreach x $contacts {
        rect li [expr {$x - 0.085}] [tcl::mathfunc::min $y $rail_y] [expr {$x + 0.085}] [tcl::mathfunc::max $y $rail_y]
    }
}

# tap and rail along y from x1 to x2: diff is psd or nsd, contacts every 0.5 um
proc tap_rail {diff contact x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    for {set x [expr {$x1 + 0.25}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.5}]} {
        square $contact $x $y 0.17
        square mcon $x $y 0.17
    }
}

# a rail up to its met3 strap
proc rail_via {x y} {
    via1 $x $y
    via2 $x $y
}
