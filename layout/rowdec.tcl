# Subdra row decoder: 16 rows of gates and wordline drivers over two predecoder
# rows, into build/layout/rowdec.gds

set here [file dirname [info script]]
source [file join $here shapes.tcl]
source [file join $here bitcell.tcl]
source [file join $here rowdec_shapes.tcl]

drc off
bitcell_draw

set nand3 [netlist_sizes row_nand]
set nand2 [netlist_sizes predecoder]
set read_driver [netlist_sizes wordline_driver]
set write_driver [netlist_sizes write_wordline_driver]

# Row frame, VSS on the bottom edge and the PMOS rail on the top one. The
# NMOS tops and PMOS bottoms line up on either side of the gate contact row.
set h $bitcell(height)
set n_top 1.42
set p_bot 2.08
set y_gate [expr {($n_top + $p_bot) / 2.0}]
set y_ndrain [expr {$n_top - 0.21}]
set y_pdrain [expr {$p_bot + 0.21}]
set p_top [expr {$h - 0.415}]
set finger_max 1.0
set tracks {0.49 0.845 1.2 1.555 1.91 2.265 2.62 2.975}

# met3 columns: VSS strap, the predecoded lines and enables, VCC strap
set vss_x 0.5
set line_x0 1.6
set line_pitch 0.8
set line_names {LO0 LO1 LO2 LO3 HI0 HI1 HI2 HI3 WEN REN}
foreach name $line_names {
    set line_x($name) [expr {$line_x0 + [llength [array names line_x]] * $line_pitch}]
}
set vcc_x [expr {$line_x(REN) + 0.9}]
set first_slot [expr {$vcc_x + 0.7}]
set track_left [expr {$line_x0 - 0.3}]
set slot_gap 0.5

proc track_y {index} {
    global tracks
    return [lindex $tracks $index]
}

# met2 track extents, drawn once a cell is complete
proc use {net x} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) lo hi
        set span($net) [list [tcl::mathfunc::min $lo $x] [tcl::mathfunc::max $hi $x]]
    } else {
        set span($net) [list $x $x]
    }
}

proc draw_tracks {} {
    global span track
    foreach net [array names span] {
        lassign $span($net) lo hi
        set y [track_y $track($net)]
        rect m2 [expr {$lo - 0.18}] [expr {$y - 0.07}] [expr {$hi + 0.18}] [expr {$y + 0.07}]
    }
    array unset span
}

proc size_of {sizes name} {
    return [dict get $sizes $name]
}

# Gate row slot: an NMOS, a PMOS or an inverter pair on one gate. Sources go
# to the rails in li, drains on met1 to a spine, the gate to its contact
# beyond the spine. A drain net of "" leaves the spine for the caller. With
# apart set the PMOS starts clear of the NMOS, because a low-threshold NMOS
# implant must stay 0.74 um from a high-threshold PMOS one.
proc slot {x0 n p gate drain {apart 0}} {
    global n_top p_bot y_gate y_ndrain y_pdrain h finger_max track slot_out
    set right $x0
    set spine_y {}
    set drains_n {}
    set drains_p {}
    if {$n ne ""} {
        lassign $n kind w l
        set nf [fingers $w $finger_max]
        set contacts [strip $kind [expr {$w / $nf}] $l $nf $x0 top $n_top]
        foreach {source_x drain_x} $contacts {
            to_rail $source_x $y_ndrain 0
            if {$drain_x ne ""} { lappend drains_n $drain_x }
        }
        set right [tcl::mathfunc::max $right [lindex $contacts end]]
        lappend spine_y $y_ndrain
    }
    if {$p ne ""} {
        lassign $p kind w l
        set nf [fingers $w $finger_max]
        set p_x0 [expr {$apart ? $right + 1.5 : $x0}]
        set contacts [strip $kind [expr {$w / $nf}] $l $nf $p_x0 bottom $p_bot]
        foreach {source_x drain_x} $contacts {
            to_rail $source_x $y_pdrain $h
            if {$drain_x ne ""} { lappend drains_p $drain_x }
        }
        set right [tcl::mathfunc::max $right [lindex $contacts end]]
        lappend spine_y $y_pdrain
    }

    set spine_x [expr {$right + 0.45}]
    if {$drains_n ne ""} { strap $drains_n $y_ndrain $spine_x }
    if {$drains_p ne ""} { strap $drains_p $y_pdrain $spine_x }
    if {$drain ne ""} {
        lappend spine_y [track_y $track($drain)]
        track_via $spine_x [track_y $track($drain)]
        use $drain $spine_x
    }
    wire1 $spine_x [tcl::mathfunc::min {*}$spine_y] $spine_x [tcl::mathfunc::max {*}$spine_y]

    set gate_x [expr {$spine_x + 0.6}]
    set bar_bottom [expr {$n ne "" ? $n_top + 0.08 : $y_gate - 0.165}]
    set bar_top [expr {$p ne "" ? $p_bot - 0.08 : $y_gate + 0.165}]
    rect poly [expr {$x0 + 0.145}] $bar_bottom [expr {$gate_x + 0.135}] $bar_top
    gate_contact $gate_x $y_gate
    set gate_y [track_y $track($gate)]
    wire1 $gate_x $y_gate $gate_x $gate_y
    track_via $gate_x $gate_y
    use $gate $gate_x

    set slot_out $spine_x
    return [expr {$gate_x + 0.5}]
}

# NAND3 pull-down: the three devices in series on one diffusion, full row
# height and in no well, with their gate contacts above. The stack is B, A,
# C from VSS up to the output, as in the schematic.
proc nand3_pulldown {x0 sizes gates drain} {
    global track
    lassign [size_of $sizes XMNB] kind w l
    foreach name {XMNA XMNC} {
        if {[size_of $sizes $name] ne [list $kind $w $l 1]} {
            error "rowdec: the NAND3 stack needs three like devices"
        }
    }
    set bottom 0.42
    set top [expr {$bottom + $w}]
    set contacts [strip $kind $w $l 3 $x0 bottom $bottom]
    to_rail [lindex $contacts 0] [expr {$bottom + $w / 2.0}] 0

    set out_x [lindex $contacts 3]
    set spine_x [expr {$out_x + 0.45}]
    set out_y 0.7
    strap [list $out_x] $out_y $spine_x
    set drain_y [track_y $track($drain)]
    wire1 $spine_x $out_y $spine_x $drain_y
    track_via $spine_x $drain_y
    use $drain $spine_x

    set pitch [expr {$l + 0.29}]
    set contact_y [expr {$top + 0.38}]
    lassign $gates gate_a gate_b gate_c
    foreach gate [list $gate_b $gate_a $gate_c] offset {-0.04 0 0.04} k {0 1 2} {
        set gx [expr {$x0 + $pitch / 2.0 + $k * $pitch}]
        rect poly [expr {$gx - $l / 2.0}] $top [expr {$gx + $l / 2.0}] $contact_y
        set cx [expr {$gx + $offset}]
        gate_contact $cx $contact_y
        set y [track_y $track($gate)]
        wire1 $cx $contact_y $cx $y
        track_via $cx $y
        use $gate $cx
    }
    return [expr {$spine_x + 0.8}]
}

# NAND3 pull-up: C, C, A, B fingers on one diffusion, output on the even
# contacts, gate contacts below
proc nand3_pullup {x0 sizes gates drain} {
    global p_bot y_gate y_pdrain h track
    set pad_y [expr {$y_gate - 0.12}]
    lassign [size_of $sizes XMPA] kind w l
    if {[size_of $sizes XMPB] ne [list $kind $w $l 1] ||
        [size_of $sizes XMPC] ne [list $kind [expr {2 * $w}] $l 1]} {
        error "rowdec: the NAND3 pull-up needs C at twice A and B"
    }
    set contacts [strip $kind $w $l 4 $x0 bottom $p_bot]
    lassign $contacts d0 d1 d2 d3 d4
    to_rail [list $d1 $d3] $y_pdrain $h
    set spine_x [expr {$d4 + 0.45}]
    strap [list $d0 $d2 $d4] $y_pdrain $spine_x
    set drain_y [track_y $track($drain)]
    wire1 $spine_x $y_pdrain $spine_x $drain_y
    track_via $spine_x $drain_y
    use $drain $spine_x

    set pitch [expr {$l + 0.29}]
    for {set k 0} {$k < 4} {incr k} {
        set g($k) [expr {$x0 + $pitch / 2.0 + $k * $pitch}]
    }
    rect poly [expr {$g(0) - $l / 2.0}] [expr {$pad_y - 0.165}] [expr {$g(1) + $l / 2.0}] [expr {$p_bot - 0.08}]
    foreach k {2 3} {
        rect poly [expr {$g($k) - $l / 2.0}] $pad_y [expr {$g($k) + $l / 2.0}] $p_bot
    }
    lassign $gates gate_a gate_b gate_c
    foreach gate [list $gate_c $gate_a $gate_b] cx [list $d1 $g(2) [expr {$g(3) + 0.04}]] {
        gate_contact $cx $pad_y
        set y [track_y $track($gate)]
        wire1 $cx $pad_y $cx $y
        track_via $cx $y
        use $gate $cx
    }
    return [expr {$spine_x + 0.8}]
}

# NAND2 pull-down of the predecoder: B at VSS, A at the output
proc nand2_pulldown {x0 size gates drain} {
    global n_top y_gate track
    set pad_y [expr {$y_gate + 0.1}]
    lassign $size kind w l
    set contacts [strip $kind $w $l 2 $x0 top $n_top]
    to_rail [lindex $contacts 0] [expr {$n_top - $w / 2.0}] 0
    set out_x [lindex $contacts 2]
    set spine_x [expr {$out_x + 0.45}]
    set out_y [expr {$n_top - $w + 0.165}]
    strap [list $out_x] $out_y $spine_x
    set drain_y [track_y $track($drain)]
    wire1 $spine_x $out_y $spine_x $drain_y
    track_via $spine_x $drain_y
    use $drain $spine_x

    set pitch [expr {$l + 0.29}]
    lassign $gates gate_a gate_b
    foreach gate [list $gate_b $gate_a] offset {-0.04 0.04} k {0 1} {
        set gx [expr {$x0 + $pitch / 2.0 + $k * $pitch}]
        rect poly [expr {$gx - $l / 2.0}] $n_top [expr {$gx + $l / 2.0}] $pad_y
        set cx [expr {$gx + $offset}]
        gate_contact $cx $pad_y
        set y [track_y $track($gate)]
        wire1 $cx $pad_y $cx $y
        track_via $cx $y
        use $gate $cx
    }
    return [expr {$spine_x + 0.8}]
}

# NAND2 pull-up of the predecoder: two devices on one diffusion sharing the
# output contact, at the top of the row
proc nand2_pullup {x0 size gates drain} {
    global p_top y_gate h track
    lassign $size kind w l
    set contacts [strip $kind $w $l 2 $x0 top $p_top]
    lassign $contacts d0 d1 d2
    set yc [expr {$p_top - $w / 2.0}]
    to_rail [list $d0 $d2] $yc $h
    set spine_x [expr {$d2 + 0.45}]
    strap [list $d1] $yc $spine_x
    set drain_y [track_y $track($drain)]
    wire1 $spine_x $yc $spine_x $drain_y
    track_via $spine_x $drain_y
    use $drain $spine_x

    set pitch [expr {$l + 0.29}]
    foreach gate $gates k {0 1} {
        set gx [expr {$x0 + $pitch / 2.0 + $k * $pitch}]
        rect poly [expr {$gx - $l / 2.0}] $y_gate [expr {$gx + $l / 2.0}] [expr {$p_top - $w}]
        gate_contact $gx $y_gate
        set y [track_y $track($gate)]
        wire1 $gx $y_gate $gx $y
        track_via $gx $y
        use $gate $gx
    }
    return [expr {$spine_x + 0.8}]
}

proc well {x1 x2} {
    global p_bot h
    rect nwell $x1 [expr {$p_bot - 0.31}] $x2 [expr {$h + 0.33}]
}

# ---------------------------------------------------------------- one row
cellname create rowdec_row
load rowdec_row
array set track {LO 0 HI 1 WEN 2 REN 3 RSEL_N 4 WSEL_N 5 IN_R 6 IN_W 7
    X_W 0 XB_W 1 X_R 2 XB_R 3}
foreach net {LO HI WEN REN} { use $net $track_left }

proc pair {sizes pmos nmos} {
    return [list [lrange [size_of $sizes $nmos] 0 2] [lrange [size_of $sizes $pmos] 0 2]]
}
proc one {sizes name} {
    return [lrange [size_of $sizes $name] 0 2]
}

# phase gates and input inverters on VCC
set x $first_slot
set x [nand3_pulldown $x $nand3 {LO HI REN} RSEL_N]
set x [nand3_pulldown $x $nand3 {LO HI WEN} WSEL_N]
set vcc_well_x1 [expr {$x - 0.2}]
set x [expr {$x + 0.3}]
set x [nand3_pullup $x $nand3 {LO HI REN} RSEL_N]
set x [slot $x {*}[pair $read_driver XMPI XMNI] RSEL_N IN_R]
set x [nand3_pullup $x $nand3 {LO HI WEN} WSEL_N]
set x [slot $x {*}[pair $write_driver XMPI XMNI] WSEL_N IN_W]
set vcc_well_x2 [expr {$x - 0.1}]
well $vcc_well_x1 $vcc_well_x2

# level shifter pull-downs, out of both wells
set x [expr {$x + 1.3}]
set x [slot $x [one $read_driver XMNSB] "" RSEL_N XB_R]
set x [slot $x [one $read_driver XMNS] "" IN_R X_R]
set x [slot $x [one $write_driver XMNSB] "" WSEL_N XB_W]
set x [slot $x [one $write_driver XMNS] "" IN_W X_W]

# level shifter pull-ups and output stages on VWL
set vwl_x [expr {$x + 0.2}]
set x [expr {$x + 1.3}]
set vwl_well_x1 [expr {$x - 0.5}]
set x [slot $x "" [one $read_driver XMPSB] X_R XB_R]
set x [slot $x "" [one $read_driver XMPS] XB_R X_R]
set x [slot $x {*}[pair $read_driver XMPO XMNO] X_R "" 1]
set rwl_x $slot_out
set x [slot $x "" [one $write_driver XMPSB] X_W XB_W]
set x [slot $x "" [one $write_driver XMPS] XB_W X_W]
set x [slot $x {*}[pair $write_driver XMPO XMNO] X_W ""]
set wwl_x $slot_out
set vwl_well_x2 [expr {$x - 0.1}]
well $vwl_well_x1 $vwl_well_x2

# The column abuts here with its VNW well 0.18 um over the edge, so the VWL
# well stays 1.27 um clear of it and every rail stops short of the edge.
set width [expr {ceil(($vwl_well_x2 + 1.6) / 0.05) * 0.05}]
draw_tracks

# wordlines up to met4 and out through the right edge
foreach x [list $rwl_x $wwl_x] y [list $bitcell(rwl_y) $bitcell(wwl_y)] {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    square m3 $x $y 0.5
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}

# rails: VSS below, VCC and VWL above, each tapped
tap_rail psd psc 0.1 [expr {$width - 0.3}] 0
tap_rail nsd nsc [expr {$vcc_well_x1 + 0.3}] [expr {$vcc_well_x2 - 0.3}] $h
rect m1 [expr {$vcc_x - 0.3}] [expr {$h - 0.17}] [expr {$vcc_well_x2 - 0.3}] [expr {$h + 0.17}]
tap_rail nsd nsc [expr {$vwl_well_x1 + 0.3}] [expr {$vwl_well_x2 - 0.3}] $h
rect m1 [expr {$vwl_x - 0.3}] [expr {$h - 0.17}] [expr {$vwl_well_x2 - 0.3}] [expr {$h + 0.17}]
rail_via $vss_x 0
rail_via $vcc_x $h
rail_via $vwl_x $h

# ---------------------------------------------------------- predecoder row
cellname create predecoder_row
load predecoder_row
array unset track
array set track {Y0 2 Y1 3 Y2 4 Y3 5 Y0_N 0 Y1_N 1 Y2_N 6 Y3_N 7
    A0 2 A1 3 A0_N 4 A1_N 5}
foreach net {Y0 Y1 Y2 Y3} { use $net $track_left }

set x $first_slot
foreach k {0 1 2 3} {
    set x [slot $x {*}[pair $nand2 XMPY$k XMNY$k] Y${k}_N Y$k]
}
set x [slot $x {*}[pair $nand2 XMPA0 XMNA0] A0 A0_N]
set a0_x [expr {$x - 0.5}]
set x [slot $x {*}[pair $nand2 XMPA1 XMNA1] A1 A1_N]
set a1_x [expr {$x - 0.5}]
use A0 [expr {$a0_x - 0.8}]
use A1 [expr {$a1_x - 0.8}]

# output k is high for A1 A0 = k, from the complements of the NAND2 inputs
set nand_inputs {{A0_N A1_N} {A0 A1_N} {A0_N A1} {A0 A1}}
foreach k {0 1 2 3} {
    set size_n [one $nand2 XMNN${k}A]
    if {[one $nand2 XMNN${k}B] ne $size_n} {
        error "rowdec: the NAND2 stack needs two like devices"
    }
    set x [nand2_pulldown $x $size_n [lindex $nand_inputs $k] Y${k}_N]
    set x [nand2_pullup $x [one $nand2 XMPN${k}A] [lindex $nand_inputs $k] Y${k}_N]
}
set predecoder_width [expr {$x + 0.3}]
if {$predecoder_width > $width} {
    error "rowdec: the predecoder row is wider than the rows"
}
draw_tracks
well [expr {$first_slot - 0.5}] [expr {$predecoder_width - 0.1}]
tap_rail psd psc 0.1 [expr {$width - 0.3}] 0
tap_rail nsd nsc $first_slot [expr {$predecoder_width - 0.4}] $h
rect m1 [expr {$vcc_x - 0.3}] [expr {$h - 0.17}] [expr {$predecoder_width - 0.4}] [expr {$h + 0.17}]
rail_via $vss_x 0
rail_via $vcc_x $h

# ---------------------------------------------------------------- top cell
cellname create rowdec
load rowdec

# predecoders below row 0: A[1:0] mirrored under row 0, A[3:2] below it
set rows 16
set bottom [expr {-2 * $h - 0.4}]
set top [expr {$rows * $h}]
getcell predecoder_row v child 0 0 parent 0 0
getcell predecoder_row child 0 0 parent 0 [um [expr {-2 * $h}]]

# rows mirrored in pairs like the column's cells
proc row_y {row offset} {
    global h
    if {$row % 2 == 0} {
        return [expr {$row * $h + $offset}]
    }
    return [expr {($row + 1) * $h - $offset}]
}
for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2 == 0} {
        getcell rowdec_row child 0 0 parent 0 [um [expr {$row * $h}]]
    } else {
        getcell rowdec_row v child 0 0 parent 0 [um [expr {($row + 1) * $h}]]
    }
    set lo [expr {$row % 4}]
    set hi [expr {$row / 4}]
    line_via $line_x(LO$lo) [row_y $row [track_y 0]]
    line_via $line_x(HI$hi) [row_y $row [track_y 1]]
    line_via $line_x(WEN) [row_y $row [track_y 2]]
    line_via $line_x(REN) [row_y $row [track_y 3]]
}

# predecoder outputs onto their lines, each line up to the last row it serves
foreach k {0 1 2 3} {
    set low_y [expr {-[track_y [expr {$k + 2}]]}]
    set high_y [expr {-2 * $h + [track_y [expr {$k + 2}]]}]
    line_via $line_x(LO$k) $low_y
    line_via $line_x(HI$k) $high_y
    set low_top [expr {[row_y [expr {12 + $k}] [track_y 0]] + 0.2}]
    set high_top [expr {[row_y [expr {4 * $k + 3}] [track_y 1]] + 0.2}]
    rect m3 [expr {$line_x(LO$k) - 0.15}] $low_y [expr {$line_x(LO$k) + 0.15}] $low_top
    rect m3 [expr {$line_x(HI$k) - 0.15}] $high_y [expr {$line_x(HI$k) + 0.15}] $high_top
}
foreach name {WEN REN} {
    rect m3 [expr {$line_x($name) - 0.15}] $bottom [expr {$line_x($name) + 0.15}] $top
}

# address inputs from the bottom edge
set la_x(LA0) [expr {$a0_x - 0.8}]
set la_x(LA1) [expr {$a1_x - 0.8}]
set la_x(LA2) $a0_x
set la_x(LA3) $a1_x
foreach name {LA0 LA1} k {2 3} {
    set y [expr {-[track_y $k]}]
    line_via $la_x($name) $y
    rect m3 [expr {$la_x($name) - 0.15}] $bottom [expr {$la_x($name) + 0.15}] $y
}
foreach name {LA2 LA3} k {2 3} {
    set y [expr {-2 * $h + [track_y $k]}]
    line_via $la_x($name) $y
    rect m3 [expr {$la_x($name) - 0.15}] $bottom [expr {$la_x($name) + 0.15}] $y
}

# supply straps
foreach x [list $vss_x $vcc_x $vwl_x] {
    rect m3 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
}

# ports, each on metal of the top cell
proc pin {name layer x y} {
    square $layer $x $y 0.2
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
set pin_y [expr {$bottom + 0.2}]
foreach name {LA0 LA1 LA2 LA3} {
    pin $name m3 $la_x($name) $pin_y
}
pin REN m3 $line_x(REN) $pin_y
pin WEN m3 $line_x(WEN) $pin_y
for {set row 0} {$row < $rows} {incr row} {
    pin RWL$row m4 [expr {$width - 0.2}] [row_y $row $bitcell(rwl_y)]
    pin WWL$row m4 [expr {$width - 0.2}] [row_y $row $bitcell(wwl_y)]
}
pin VCC m3 $vcc_x $pin_y
pin VWL m3 $vwl_x $pin_y
pin VSS m3 $vss_x $pin_y

puts "rowdec: width [format %.2f $width] um, predecoders from [format %.3f $bottom] um to 0"
file mkdir build/layout
gds write build/layout/rowdec.gds
quit -noprompt
