# Subdra bit slice below one column: input latch, split shifter and output latch, into
# build/layout/bit_io.gds. Top edge at y = 0, to be placed at the column's periphery
# bottom; x as in the column.

set here [file dirname [info script]]
source [file join $here shapes.tcl]
source [file join $here bitcell.tcl]
source [file join $here periphery.tcl]

drc off
bitcell_draw
bitcell_edge_draw
periphery_draw

# device sizes, read from the netlists of the xschem leaves
proc read_sizes {cell} {
    global sizes
    set file [open build/netlist/$cell.spice]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^x(\S+)\s.*sky130_fd_pr__(\S+)\s.*\mL=(\S+)\s+W=(\S+)} $line -> name kind l w]} {
            continue
        }
        set sizes($cell,[string toupper $name]) [list $kind $w $l]
    }
}
foreach cell {input_latch split_shifter output_latch} {
    read_sizes $cell
}

# One device of a leaf, gate centred at x, diffusion top edge at top. A device drawn in
# fingers takes its width divided among them, each finger placed by its own call.
proc device {cell name x top {fingers 1}} {
    global sizes
    lassign $sizes($cell,$name) kind w l
    set finger_w [expr {$w / double($fingers)}]
    mos $kind $finger_w $l $x [expr {$top - $finger_w / 2.0}]
}

proc length {cell name} {
    global sizes
    return [lindex $sizes($cell,$name) 2]
}

proc width {cell name} {
    global sizes
    return [lindex $sizes($cell,$name) 1]
}

# gate contact: poly from the device edge at edge_y to a contact at (x, y) with li on
# it; gate_x is the gate's centre, and x may sit beside it
proc gate_pad {gate_x l edge_y x y} {
    set half [expr {$l / 2.0}]
    rect poly [expr {$gate_x - $half}] [tcl::mathfunc::min $edge_y $y] \
        [expr {$gate_x + $half}] [tcl::mathfunc::max $edge_y $y]
    polycontact $x $y y y
}

proc hwire {layer y x1 x2 {w 0.23}} {
    set half [expr {$w / 2.0}]
    rect $layer [tcl::mathfunc::min $x1 $x2] [expr {$y - $half}] [tcl::mathfunc::max $x1 $x2] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {w 0.23}} {
    set half [expr {$w / 2.0}]
    rect $layer [expr {$x - $half}] [tcl::mathfunc::min $y1 $y2] [expr {$x + $half}] [tcl::mathfunc::max $y1 $y2]
}

# met1 up to met3
proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# place a run of devices that share their diffusion contacts, from the contact at x0;
# returns the contact x of each node
proc run {cell names x0 edge_y align} {
    global sizes gate_x
    set x $x0
    set contacts [list $x]
    foreach name $names {
        set l [length $cell $name]
        set w [width $cell $name]
        set gate [expr {$x + 0.145 + $l / 2.0}]
        set top [expr {$align eq "top" ? $edge_y : $edge_y + $w}]
        device $cell $name $gate $top
        set gate_x($cell,$name) $gate
        set x [expr {$x + 0.29 + $l}]
        lappend contacts $x
    }
    return $contacts
}

proc run_folded {cell name fingers x0 edge_y align} {
    global sizes gate_x
    set l [length $cell $name]
    set w [expr {[width $cell $name] / double($fingers)}]
    set x $x0
    set contacts [list $x]
    set top [expr {$align eq "top" ? $edge_y : $edge_y + $w}]
    for {set k 0} {$k < $fingers} {incr k} {
        set gate [expr {$x + 0.145 + $l / 2.0}]
        device $cell $name $gate $top $fingers
        lappend gate_x($cell,$name) $gate
        set x [expr {$x + 0.29 + $l}]
        lappend contacts $x
    }
    return $contacts
}

# tap strip across the slice, strapped in met1
proc tap {layer contact y} {
    global width
    rect $layer 0.2 [expr {$y - 0.145}] [expr {$width - 0.2}] [expr {$y + 0.145}]
    rect li 0.2 [expr {$y - 0.085}] [expr {$width - 0.2}] [expr {$y + 0.085}]
    rect m1 0 [expr {$y - 0.17}] $width [expr {$y + 0.17}]
    for {set x 0.45} {$x < $width - 0.4} {set x [expr {$x + 0.5}]} {
        square $contact $x $y 0.17
        square mcon $x $y 0.17
    }
}

# a port's label on a piece of its metal in the top cell
proc pin {name layer x y} {
    square $layer $x $y 0.2
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

set width $bitcell(width)
set so_x $periphery(so_x)
set ld_x $periphery(d_x)
set gbst_x $periphery(gbst_x)
set gcc_x $periphery(gcc_x)

cellname create bit_io
load bit_io

# split shifter: NMOS row under the top VSS tap, PMOS row in the VNW well below
set s split_shifter

set vss_top_y -0.35
tap psd psc $vss_top_y
via12 0.6 $vss_top_y
hwire m3 $vss_top_y 0 $width 0.3

# NMOS row, left to right: M18 (GCC, ROFF, VSS); M14 and M13 (VSS, GBST, NC, XB,
# GCC); M16, M10 and M9 (VSS, ROFF_N, NB2, GCC, NB, X, GBST); M6 and M5 (X, INB,
# VSS, IN, XB), lower down to leave room for INB's contact above them
set n_top -0.8
set m18_x 0.52
set m14_x 1.52
set m13_x 1.96
set m16_x 2.96
set m10_x 3.40
set m9_x 3.84
set m6_x 4.84
set m5_x 5.28
set core_top -1.45
foreach name {M18 M14 M13 M16 M10 M9 M6 M5} {
    if {[length $s $name] > 0.15 + 1e-6} {
        error "bit_io: the shifter's NMOS row is laid out for L = 0.15 um, $name is longer"
    }
}
device $s M18 $m18_x $n_top
device $s M14 $m14_x $n_top
device $s M13 $m13_x $n_top
device $s M16 $m16_x $n_top
device $s M10 $m10_x $n_top
device $s M9 $m9_x $n_top
device $s M6 $m6_x $core_top
device $s M5 $m5_x $core_top
set m18_bottom [expr {$n_top - [width $s M18]}]
set pair_bottom [expr {$n_top - [width $s M14]}]
set stack_bottom [expr {$n_top - [width $s M9]}]
set core_bottom [expr {$core_top - [width $s M5]}]
set m18_gcc_x [expr {$m18_x - 0.22}]
set m13_gcc_x [expr {$m13_x + 0.22}]
set stack_gbst_x [expr {$m9_x + 0.22}]
set core_x_x [expr {$m6_x - 0.22}]
set core_xb_x [expr {$m5_x + 0.22}]

# VSS straight up to the tap
foreach x [list [expr {$m18_x + 0.22}] [expr {$m14_x - 0.22}] [expr {$m16_x - 0.22}]] {
    rect li [expr {$x - 0.085}] [expr {$n_top - 0.1}] [expr {$x + 0.085}] $vss_top_y
}
set core_vss_x [expr {$m6_x + 0.22}]
rect li [expr {$core_vss_x - 0.085}] [expr {$core_top - 0.1}] [expr {$core_vss_x + 0.085}] $vss_top_y

# PMOS row: M17 in two fingers with M12, M11, M15, M8 and M7 on one diffusion
# (VNW, ROFF, PC, GBST, GCC, XB, PC, ROFF, VNW, ROFF_N, GBST, GCC, VNW, X, GBST);
# then M4 and M3 (X, XB, VBOOST, X, XB)
set p_top -3.6
set x 0.58
set p_contacts [list $x]
set p_gates {}
foreach name {M17 M12 M11 M17 M15 M8 M7} fingers {2 1 1 2 1 1 1} {
    set l [length $s $name]
    set gate [expr {$x + 0.145 + $l / 2.0}]
    device $s $name $gate $p_top $fingers
    lappend p_gates $gate
    set x [expr {$x + 0.29 + $l}]
    lappend p_contacts $x
}
set p_bottom [expr {$p_top - [width $s M7]}]
lassign $p_contacts p_vnw_x pc_left_x p_gcc_x pc_right_x p_vnw_mid_x p_gbst_x p_vnw_right_x p_gbst_right_x
lassign $p_gates roff_left_x p_gbst_gate_x p_xb_gate_x roff_right_x
foreach k {4 5 6} x [list $m16_x $m10_x $m9_x] {
    if {abs($x - [lindex $p_gates $k]) > 1e-6} {
        error "bit_io: shifter gate column $k misses its NMOS"
    }
}

set cross_x_x [expr {$p_gbst_right_x + 0.56}]
set m4_x [expr {$cross_x_x + 0.145 + [length $s M4] / 2.0}]
set cross_vbst_x [expr {$cross_x_x + 0.29 + [length $s M4]}]
set m3_x [expr {$cross_vbst_x + 0.145 + [length $s M3] / 2.0}]
set cross_xb_x [expr {$cross_vbst_x + 0.29 + [length $s M3]}]
device $s M4 $m4_x $p_top
device $s M3 $m3_x $p_top
set cross_bottom [expr {$p_top - [width $s M3]}]
if {abs($cross_x_x - $core_x_x) > 1e-6} {
    error "bit_io: the cross-coupled pair's X misses the pull-down's"
}

# gate columns: M16, M10 and M9 share their PMOS's; the pairs M18 and M17, M14 and M12,
# M13 and M11 join through blocks of poly clear of both diffusions
foreach x [list $m16_x $m10_x $m9_x] {
    vwire poly $x $stack_bottom $p_top 0.15
}
set block_bottom [expr {$p_top + 0.1}]
set gbst_pad_x 1.43
set xb_pad_x $m13_x
foreach n_x [list $m18_x $m14_x $m13_x] p_x [list $roff_left_x $p_gbst_gate_x $p_xb_gate_x] \
        pad_x [list $m18_x $gbst_pad_x $xb_pad_x] n_bottom [list $m18_bottom $pair_bottom $pair_bottom] {
    set block_top [expr {$n_bottom - 0.15}]
    vwire poly $n_x $n_bottom $block_top 0.15
    set left [tcl::mathfunc::min [expr {$n_x - 0.075}] [expr {$p_x - 0.125}] [expr {$pad_x - 0.135}]]
    set right [tcl::mathfunc::max [expr {$n_x + 0.075}] [expr {$p_x + 0.125}] [expr {$pad_x + 0.135}]]
    rect poly $left $block_bottom $right $block_top
}

# PC: the two M17 drains joined in li above the row
set pc_y -3.3
vwire li $pc_left_x $pc_y $p_top 0.17
vwire li $pc_right_x $pc_y $p_top 0.17
hwire li $pc_y [expr {$pc_left_x - 0.085}] [expr {$pc_right_x + 0.085}] 0.17

# track heights over the PMOS row
set p_track1 [expr {$p_top - 0.13}]
set p_track3 [expr {$p_bottom + 0.13}]

# GBST: pin, the stack's end down to the PMOS, PMOS drains, the gate pair
vwire m2 $gbst_x 0 $p_track1 0.2
vwire li $stack_gbst_x $stack_bottom $p_top 0.17
mcon $p_gbst_x $p_track1 x
mcon $p_gbst_right_x $p_track1 x
hwire m1 $p_track1 $gbst_x $p_gbst_right_x
via1 $gbst_x $p_track1
set gbst_pad_y -2.6
polycontact $gbst_pad_x $gbst_pad_y y y
mcon $gbst_pad_x $gbst_pad_y x
hwire m1 $gbst_pad_y $gbst_pad_x $gbst_x
via1 $gbst_x $gbst_pad_y

# GCC: pin stepped clear of INB's via, NMOS drains, PMOS drain, the stack's gate
set gcc_track_y -1.1
set gcc_step_y -0.15
set gcc_pin_down_x 3.3
vwire m2 $gcc_x 0 $gcc_step_y 0.2
hwire m2 $gcc_step_y $gcc_pin_down_x $gcc_x 0.2
vwire m2 $gcc_pin_down_x $gcc_step_y $gcc_track_y 0.2
via1 $gcc_pin_down_x $gcc_track_y
mcon $m18_gcc_x $gcc_track_y x
mcon $m13_gcc_x $gcc_track_y x
hwire m1 $gcc_track_y $m18_gcc_x $gcc_pin_down_x
set gcc_down_x 1.72
via1 $gcc_down_x $gcc_track_y
vwire m2 $gcc_down_x $gcc_track_y $p_track1 0.2
via1 $gcc_down_x $p_track1
mcon $p_gcc_x $p_track1 x
hwire m1 $p_track1 $p_gcc_x $gcc_down_x
set gcc_pad_y -3.0
gate_pad $m10_x 0.15 $stack_bottom $m10_x $gcc_pad_y
mcon $m10_x $gcc_pad_y x
hwire m1 $gcc_pad_y $gcc_down_x $m10_x
via1 $gcc_down_x $gcc_pad_y

# X: the two drains joined in li across the gap, then the three gates below
vwire li $core_x_x $core_bottom $p_top 0.17
set x_track_y -4.4
set x_pad_y -5.0
set x_turn_x 4.3
vwire li $cross_x_x $cross_bottom [expr {$x_track_y - 0.1}] 0.17
mcon $cross_x_x $x_track_y x
gate_pad $m3_x [length $s M3] $cross_bottom $m3_x $x_track_y
mcon $m3_x $x_track_y y
hwire m1 $x_track_y $x_turn_x $m3_x
gate_pad $m9_x 0.15 $p_bottom $m9_x $x_pad_y
mcon $m9_x $x_pad_y x
hwire m1 $x_pad_y $m9_x $x_turn_x
vwire m1 $x_turn_x $x_pad_y $x_track_y

# XB: the two drains joined in li, the gate pair over to the pull-down's drain, and
# the cross-coupled gate through met2
rect li [expr {$core_xb_x - 0.085}] $p_top [expr {$cross_xb_x + 0.085}] $core_bottom
set xb_pad_y -2.2
polycontact $xb_pad_x $xb_pad_y y y
mcon $xb_pad_x $xb_pad_y x
mcon $core_xb_x $xb_pad_y x
hwire m1 $xb_pad_y $xb_pad_x $core_xb_x
set xb_via_y -3.9
mcon $cross_xb_x $xb_via_y y
via1 $cross_xb_x $xb_via_y
vwire m2 $cross_xb_x $xb_via_y $x_pad_y 0.2
via1 $cross_xb_x $x_pad_y
gate_pad $m4_x [length $s M4] $cross_bottom $m4_x $x_pad_y
mcon $m4_x $x_pad_y x
hwire m1 $x_pad_y $m4_x $cross_xb_x

# IN from its met3 line; INB up to a via above the pull-downs, then down in met2 to
# the inverter in the latch rows
set vcs_boost_y -2.6
set in_pad_x 5.14
set in_pad_y -2.95
gate_pad $m5_x 0.15 $core_bottom $in_pad_x $in_pad_y
mcon $in_pad_x $in_pad_y x
via1 $in_pad_x $in_pad_y
vwire m2 $in_pad_x $in_pad_y $vcs_boost_y 0.26
via2 $in_pad_x $vcs_boost_y
hwire m3 $vcs_boost_y 0 $width 0.3
set inb_x 4.7
set inb_pad_y -0.9
gate_pad $m6_x 0.15 $core_top $inb_x $inb_pad_y
mcon $inb_x $inb_pad_y x
via1 $inb_x $inb_pad_y

# ROFF: both PMOS gates below the row, the first one also M18's through its block
set roff_y -5.0
set roff_via_x 1.9
gate_pad $roff_left_x [length $s M17] $p_bottom $roff_left_x $roff_y
gate_pad $roff_right_x [length $s M17] $p_bottom $roff_right_x $roff_y
mcon $roff_left_x $roff_y x
mcon $roff_right_x $roff_y x
hwire m1 $roff_y $roff_left_x $roff_right_x
via12 $roff_via_x $roff_y
hwire m3 $roff_y 0 $width 0.3

# ROFF_N
set roff_n_y -4.25
gate_pad $m16_x 0.15 $p_bottom $m16_x $x_pad_y
mcon $m16_x $x_pad_y x
via1 $m16_x $x_pad_y
vwire m2 $m16_x $x_pad_y $roff_n_y 0.2
via2 $m16_x $roff_n_y
hwire m3 $roff_n_y 0 $width 0.3

# VBOOST onto the cross-coupled pair's source, from above
set vboost_y -3.5
vwire li $cross_vbst_x $p_top [expr {$vboost_y + 0.15}] 0.17
mcon $cross_vbst_x $vboost_y x
via12 $cross_vbst_x $vboost_y
hwire m3 $vboost_y 0 $width 0.3

# VNW: PMOS sources over the row, down to the tap below, and the well
set vnw_y -5.65
foreach x [list $p_vnw_x $p_vnw_mid_x $p_vnw_right_x] {
    mcon $x $p_track3 x
}
set vnw_down_x 0.3
hwire m1 $p_track3 $vnw_down_x $p_vnw_right_x
vwire m1 $vnw_down_x $p_track3 $vnw_y
tap nsd nsc $vnw_y
via12 3.5 $vnw_y
hwire m3 $vnw_y 0 $width 0.3
set vnw_well_bottom [expr {$vnw_y - 0.145 - 0.18}]
rect nwell 0 $vnw_well_bottom $width -3.0

# output latch: NMOS row under a VSS tap, PMOS row in the VCC well below, both
# facing a channel that their shared gate columns cross

set o output_latch
set vss_o_y [expr {$vnw_y - 0.65}]
set on_bottom [expr {$vss_o_y - 1.95}]
set level1 [expr {$on_bottom - 0.55}]
set level2 [expr {$level1 - 0.4}]
set level3 [expr {$level2 - 0.4}]
set level4 [expr {$level3 - 0.4}]
set level5 [expr {$level4 - 0.4}]
set op_top [expr {$level5 - 0.35}]
set diff_gap 0.56

# NMOS: MENN, HOLDN1, HOLDN2 (ENB, EN, VSS, Q, hold_low, ENB, X); then the
# low-threshold MINN2, MINN1 (X, EN, input_low, D, VSS) with D under MINP1's gate;
# MOUTN (VSS, X, Q) with X under MOUTP's
set x0 0.3
lassign [run $o {MENN MHOLDN1 MHOLDN2} $x0 $on_bottom bottom] on_enb_x on_vss_x - on_x_x

# PMOS: MENP, HOLDP1, HOLDP2 (ENB, EN, VCC, Q, hold_high, EN, X); MINP2 (X, ENB,
# input_high); MINP1 (input_high, D, VCC); MOUTP in two fingers (VCC, X, Q, X, VCC)
lassign [run $o {MENP MHOLDP1 MHOLDP2} $x0 $op_top top] op_enb_x op_vcc_x - op_x_x
lassign [run $o {MINP2} [expr {$op_x_x + $diff_gap}] $op_top top] op_x2_x op_ih_x
lassign [run $o {MINP1} [expr {$op_ih_x + $diff_gap}] $op_top top] op_ih2_x op_vcc2_x
lassign [run_folded $o MOUTP 2 [expr {$op_vcc2_x + $diff_gap}] $op_top top] op_vcc3_x op_q_x op_vcc4_x
set op_bottom [expr {$op_top - [width $o MINP2]}]

set d_x $gate_x($o,MINP1)
set out_x [lindex $gate_x($o,MOUTP) 0]
set lvt_x0 [expr {$d_x - 0.145 - [length $o MINN1] / 2.0 - 0.29 - [length $o MINN2]}]
lassign [run $o {MINN2 MINN1} $lvt_x0 $on_bottom bottom] on_x2_x - on_vss2_x
lassign [run $o {MOUTN} [expr {$out_x - 0.145 - [length $o MOUTN] / 2.0}] $on_bottom bottom] on_vss3_x on_q_x
if {abs($gate_x($o,MINN1) - $d_x) > 1e-6 || abs($gate_x($o,MOUTN) - $out_x) > 1e-6} {
    error "bit_io: output latch gate columns do not line up"
}
if {abs($gate_x($o,MENN) - $gate_x($o,MENP)) > 1e-6 ||
    abs(($gate_x($o,MHOLDN1) - [length $o MHOLDN1] / 2.0) - ($gate_x($o,MHOLDP1) - [length $o MHOLDP1] / 2.0)) > 1e-6} {
    error "bit_io: output latch EN or Q column does not line up"
}
set on_top [expr {$on_bottom + [width $o MINN1]}]

# VSS tap above, and the VSS rail
tap psd psc $vss_o_y
via12 3.0 $vss_o_y
hwire m3 $vss_o_y 0 $width 0.3
set on_enb_top [expr {$on_bottom + [width $o MENN]}]
mcon $on_vss_x [expr {$on_bottom + 0.2}] y
vwire m1 $on_vss_x [expr {$on_bottom + 0.2}] $vss_o_y
foreach x [list $on_vss2_x $on_vss3_x] {
    vwire li $x [expr {$on_bottom + 0.5}] $vss_o_y 0.17
}

# shared gate columns: EN, Q (left edges in line), D and X
set en_x $gate_x($o,MENN)
vwire poly $en_x $on_bottom $op_top 0.15
set q_left [expr {$gate_x($o,MHOLDN1) - [length $o MHOLDN1] / 2.0}]
rect poly $q_left $op_top [expr {$q_left + [length $o MHOLDN1]}] $on_bottom
vwire poly $d_x $on_bottom $op_top 0.15
vwire poly $out_x $on_bottom $op_top 0.15
set bar_y [expr {$op_top + 0.15}]
hwire poly $bar_y [expr {$out_x - 0.075}] [expr {[lindex $gate_x($o,MOUTP) 1] + [length $o MOUTP] / 2.0}] 0.15

# ENB: both ends of the hold and enable runs, HOLDN2 above the NMOS, MINP2 in the channel
set enb_n_y [expr {$on_bottom + 1.1}]
vwire li $on_enb_x $on_enb_top $enb_n_y 0.17
set holdn2_x $gate_x($o,MHOLDN2)
hwire li $enb_n_y [expr {$on_enb_x - 0.085}] $holdn2_x 0.17
gate_pad $holdn2_x [length $o MHOLDN2] $on_enb_top $holdn2_x $enb_n_y
mcon $on_enb_x $enb_n_y x
via1 $on_enb_x $enb_n_y
vwire m2 $on_enb_x $enb_n_y $level5 0.2
via1 $on_enb_x $level5
vwire li $op_enb_x $op_top [expr {$level5 + 0.1}] 0.17
mcon $op_enb_x $level5 x
set minp2_x $gate_x($o,MINP2)
gate_pad $minp2_x [length $o MINP2] $op_top $minp2_x $level5
mcon $minp2_x $level5 x
hwire m1 $level5 $op_enb_x $minp2_x

# EN (REN): the enable column, HOLDP2 and MINN2, to the REN line
set ren_y $level1
set holdp2_x $gate_x($o,MHOLDP2)
set minn2_x $gate_x($o,MINN2)
gate_pad $en_x 0.15 $on_bottom $en_x $ren_y
gate_pad $holdp2_x [length $o MHOLDP2] $op_top $holdp2_x $ren_y
gate_pad $minn2_x [length $o MINN2] $on_bottom $minn2_x $ren_y
foreach x [list $en_x $holdp2_x $minn2_x] {
    mcon $x $ren_y x
}
hwire m1 $ren_y $en_x $minn2_x
via12 1.85 $ren_y
hwire m3 $ren_y 0 $width 0.3

# X: NMOS drains joined in the row, PMOS drains in theirs, one li link between, and
# the output inverter's column
set x_link_x 2.1
set x_n_y [expr {$on_bottom + 0.2}]
set x_p_y [expr {$op_top - 0.2}]
hwire li $x_n_y [expr {$on_x_x - 0.085}] [expr {$on_x2_x + 0.085}] 0.17
rect li [expr {$op_x_x - 0.085}] [expr {$x_p_y - 0.085}] [expr {$op_x2_x + 0.085}] [expr {$op_top + 0.02}]
vwire li $x_link_x $op_top $x_n_y 0.17
set x_pad_x [expr {$out_x - 0.135}]
polycontact $x_pad_x $level2 y y
mcon $x_pad_x $level2 x
mcon $x_link_x $level2 x
hwire m1 $level2 $x_link_x $x_pad_x

# Q: drains joined across the channel, the hold column, and down to the pin in met2
rect li [expr {$on_q_x - 0.085}] $op_top [expr {$op_q_x + 0.085}] $on_bottom
set q_col_x [expr {$q_left + [length $o MHOLDN1] / 2.0}]
polycontact $q_col_x $level3 y y
mcon $q_col_x $level3 x
set q_x 5.55
mcon $op_q_x $level3 x
hwire m1 $level3 $q_col_x $q_x
via1 $q_x $level3

# SO from the column to D
polycontact $d_x $level4 y y
mcon $d_x $level4 x
hwire m1 $level4 $so_x $d_x
via1 $so_x $level4
vwire m2 $so_x 0 $level4 0.14

# input_high between MINP2 and MINP1
hwire li [expr {$op_top - 0.3}] [expr {$op_ih_x - 0.085}] [expr {$op_ih2_x + 0.085}] 0.17

# VCC tap below, PMOS sources down to it, and the well
set vcc_y [expr {$op_top - 3.45}]
tap nsd nsc $vcc_y
via12 3.0 $vcc_y
hwire m3 $vcc_y 0 $width 0.3
foreach x [list $op_vcc_x $op_vcc2_x $op_vcc3_x $op_vcc4_x] {
    vwire li $x [expr {$op_top - 0.3}] $vcc_y 0.17
}
rect nwell 0 [expr {$vcc_y - 0.5}] $width [expr {$on_bottom - 0.7}]

# The shifter's input inverter: M1 under MINP1 in the VCC well, M2 with the input
# latch's NMOS. IN comes down from its line in met2, INB goes up in met2.
set in_x 3.9
set m1_top [expr {$op_top - 1.5}]
set m1_x $d_x
lassign [run $s {M1} [expr {$m1_x - 0.22}] $m1_top top] m1_inb_x m1_vcc_x
set m1_bottom [expr {$m1_top - [width $s M1]}]
set m1_pad_x [expr {$m1_x - 0.12}]
set m1_pad_y [expr {$op_top - 2.75}]
gate_pad $m1_x [length $s M1] $m1_bottom $m1_pad_x $m1_pad_y
mcon $m1_pad_x $m1_pad_y x
hwire m1 $m1_pad_y $m1_pad_x $in_x
via1 $in_x $m1_pad_y
vwire m2 $in_x $vcs_boost_y $m1_pad_y 0.14
via2 $in_x $vcs_boost_y
set m1_inb_y [expr {$m1_top - 0.4}]
mcon $m1_inb_x $m1_inb_y x
hwire m1 $m1_inb_y $m1_inb_x $inb_x
via1 $inb_x $m1_inb_y
vwire m2 $inb_x $inb_pad_y $m1_inb_y 0.2

# input latch: PMOS row at the bottom of the VCC well, NMOS row below, facing each
# other across a channel like the output latch's; the PMOS run starts 0.1 um left of
# the NMOS one so that the EN column lines up on its right edge and the hold
# column on its left
set i input_latch
set ip_bottom [expr {$vcc_y - 3.45}]
set chan1 [expr {$ip_bottom - 0.35}]
set chan2 [expr {$chan1 - 0.4}]
set chan3 [expr {$chan2 - 0.4}]
set chan4 [expr {$chan3 - 0.4}]
set chan5 [expr {$chan4 - 0.4}]
set in_top [expr {$chan5 - 0.55}]

# PMOS: MENP, HOLDP1, HOLDP2 (ENB, EN, VCC, LD, hold_high, EN, X); MINP2, MINP1 (X,
# ENB, input_high, D, VCC); MOUTP (VCC, X, LD)
set ix0 0.35
lassign [run $i {MENP MHOLDP1 MHOLDP2} [expr {$ix0 - 0.1}] $ip_bottom bottom] ip_enb_x ip_vcc_x - ip_x_x
lassign [run $i {MINP2 MINP1} [expr {$ip_x_x + $diff_gap}] $ip_bottom bottom] ip_x2_x - ip_vcc2_x
lassign [run $i {MOUTP} [expr {$ip_vcc2_x + $diff_gap}] $ip_bottom bottom] ip_vcc3_x ip_ld_x

# NMOS: MENN, HOLDN1, HOLDN2 (ENB, EN, VSS, LD, hold_low, ENB, X); MINN2, MINN1 (X,
# EN, input_low, D, VSS) with D under MINP1's; MOUTN (VSS, X, LD) under MOUTP; M2
lassign [run $i {MENN MHOLDN1 MHOLDN2} $ix0 $in_top top] in_enb_x in_vss_x - in_x_x
set id_x $gate_x($i,MINP1)
set iout_x $gate_x($i,MOUTP)
set ilvt_x0 [expr {$id_x - 0.145 - [length $i MINN1] / 2.0 - 0.29 - [length $i MINN2]}]
lassign [run $i {MINN2 MINN1} $ilvt_x0 $in_top top] in_x2_x - in_vss2_x
lassign [run $i {MOUTN} [expr {$iout_x - 0.145 - [length $i MOUTN] / 2.0}] $in_top top] in_vss3_x in_ld_x
lassign [run $s {M2} [expr {$in_ld_x + $diff_gap}] $in_top top] m2_inb_x m2_vss_x
set en_left [expr {$gate_x($i,MENP) + [length $i MENP] / 2.0 - [length $i MENN]}]
set hold_left [expr {$gate_x($i,MHOLDP1) - [length $i MHOLDP1] / 2.0}]
if {abs($gate_x($i,MINN1) - $id_x) > 1e-6 || abs($gate_x($i,MOUTN) - $iout_x) > 1e-6 ||
    abs($en_left - ($gate_x($i,MENN) - [length $i MENN] / 2.0)) > 1e-6 ||
    abs($hold_left - ($gate_x($i,MHOLDN1) - [length $i MHOLDN1] / 2.0)) > 1e-6} {
    error "bit_io: input latch gate columns do not line up"
}
set in_enb_bottom [expr {$in_top - [width $i MENN]}]

# shared gate columns: EN, hold (LD), D and X
rect poly $en_left $in_top [expr {$en_left + [length $i MENN]}] $ip_bottom
rect poly $hold_left $in_top [expr {$hold_left + [length $i MHOLDN1]}] $ip_bottom
vwire poly $id_x $in_top $ip_bottom 0.15
vwire poly $iout_x $in_top $ip_bottom 0.15

# ENB: HOLDN2 below the NMOS, up in met2 to the PMOS end and MINP2
set enb_i_y [expr {$in_top - 0.8}]
vwire li $in_enb_x $in_enb_bottom $enb_i_y 0.17
set holdn2_i_x $gate_x($i,MHOLDN2)
hwire li $enb_i_y [expr {$in_enb_x - 0.085}] $holdn2_i_x 0.17
gate_pad $holdn2_i_x [length $i MHOLDN2] $in_enb_bottom $holdn2_i_x $enb_i_y
mcon $in_enb_x $enb_i_y x
via1 $in_enb_x $enb_i_y
vwire m2 $in_enb_x $enb_i_y $chan1 0.2
via1 $in_enb_x $chan1
vwire li $ip_enb_x $ip_bottom [expr {$chan1 - 0.1}] 0.17
mcon $ip_enb_x $chan1 x
set minp2_i_x $gate_x($i,MINP2)
gate_pad $minp2_i_x [length $i MINP2] $ip_bottom $minp2_i_x $chan1
mcon $minp2_i_x $chan1 x
hwire m1 $chan1 $ip_enb_x $minp2_i_x

# EN (LOPEN): the enable column, HOLDP2 and MINN2, to the LOPEN line
set lopen_y $chan5
set en_i_x [expr {$en_left + [length $i MENN] / 2.0}]
set holdp2_i_x $gate_x($i,MHOLDP2)
set minn2_i_x $gate_x($i,MINN2)
polycontact $en_i_x $lopen_y y y
gate_pad $holdp2_i_x [length $i MHOLDP2] $ip_bottom $holdp2_i_x $lopen_y
gate_pad $minn2_i_x [length $i MINN2] $in_top $minn2_i_x $lopen_y
foreach x [list $en_i_x $holdp2_i_x $minn2_i_x] {
    mcon $x $lopen_y x
}
hwire m1 $lopen_y $en_i_x $minn2_i_x
via12 1.85 $lopen_y
hwire m3 $lopen_y 0 $width 0.3

# X: drains joined in each row, one li link, the output inverter's column
set xi_link_x 2.1
rect li [expr {$ip_x_x - 0.085}] [expr {$ip_bottom - 0.02}] [expr {$ip_x2_x + 0.085}] [expr {$ip_bottom + 0.25}]
hwire li [expr {$in_top - 0.2}] [expr {$in_x_x - 0.085}] [expr {$in_x2_x + 0.085}] 0.17
vwire li $xi_link_x $ip_bottom [expr {$in_top - 0.2}] 0.17
set xi_pad_x [expr {$iout_x - 0.14}]
polycontact $xi_pad_x $chan4 y y
mcon $xi_pad_x $chan4 x
mcon $xi_link_x $chan4 x
hwire m1 $chan4 $xi_link_x $xi_pad_x

# LD: drains joined across the channel, the hold column, and up to the column's D
rect li [expr {$in_ld_x - 0.085}] $ip_bottom [expr {$ip_ld_x + 0.085}] $in_top
set hold_i_x [expr {$hold_left + [length $i MHOLDN1] / 2.0}]
polycontact $hold_i_x $chan3 y y
mcon $hold_i_x $chan3 x
set ld_link_x [expr {($in_ld_x + $ip_ld_x) / 2.0}]
mcon $ld_link_x $chan3 x
hwire m1 $chan3 $hold_i_x $ld_link_x
via1 $ld_x $chan3
vwire m2 $ld_x 0 $chan3 0.14

# D from its pin
set d_pin_x 3.5
polycontact $id_x $chan2 y y
mcon $id_x $chan2 x
hwire m1 $chan2 $id_x $d_pin_x
via1 $d_pin_x $chan2

# VCC: PMOS sources up to the tap
foreach x [list $ip_vcc_x $ip_vcc2_x $ip_vcc3_x] {
    vwire li $x [expr {$ip_bottom + 0.3}] $vcc_y 0.17
}
rect nwell 0 [expr {$ip_bottom - 0.4}] $width $vcc_y

# M2: INB from its met2, IN from the same met2 as M1's
set m2_x $gate_x($s,M2)
set m2_bottom [expr {$in_top - [width $s M2]}]
set m2_inb_y [expr {$in_top - 0.2}]
mcon $m2_inb_x $m2_inb_y x
hwire m1 $m2_inb_y $inb_x $m2_inb_x
via1 $inb_x $m2_inb_y
vwire m2 $inb_x $m1_inb_y $m2_inb_y 0.2
set m2_pad_x [expr {$m2_x - 0.12}]
gate_pad $m2_x [length $s M2] $m2_bottom $m2_pad_x $enb_i_y
mcon $m2_pad_x $enb_i_y x
hwire m1 $enb_i_y $in_x $m2_pad_x
via1 $in_x $enb_i_y
vwire m2 $in_x $m1_pad_y $enb_i_y 0.14

# VSS tap at the bottom edge, NMOS sources down to it
set vss_i_y [expr {$in_top - 1.45}]
tap psd psc $vss_i_y
via12 3.0 $vss_i_y
hwire m3 $vss_i_y 0 $width 0.3
mcon $in_vss_x [expr {$in_top - 0.2}] y
vwire m1 $in_vss_x [expr {$in_top - 0.2}] $vss_i_y
foreach x [list $in_vss2_x $in_vss3_x $m2_vss_x] {
    vwire li $x [expr {$in_top - 0.3}] $vss_i_y 0.17
}
set bottom [expr {$vss_i_y - 0.35}]

# D and Q leave at the bottom edge
vwire m2 $d_pin_x $bottom $chan2 0.14
vwire m2 $q_x $bottom $level3 0.2

# VSS lines joined by a met4 strap
set vss_strap_x 0.9
foreach y [list $vss_top_y $vss_o_y $vss_i_y] {
    via3 $vss_strap_x $y
}
vwire m4 $vss_strap_x $vss_i_y $vss_top_y 0.3

# ports, in the order of spice/bit_io.spice
set top_pin_y -0.1
set bottom_pin_y [expr {$bottom + 0.1}]
pin D m2 $d_pin_x $bottom_pin_y
pin LOPEN m3 0.2 $lopen_y
pin LD m2 $ld_x $top_pin_y
pin VCS_BOOST m3 0.2 $vcs_boost_y
pin ROFF m3 0.2 $roff_y
pin ROFF_N m3 0.2 $roff_n_y
pin GCC m2 $gcc_x $top_pin_y
pin GBST m2 $gbst_x $top_pin_y
pin SO m2 $so_x $top_pin_y
pin REN m3 0.2 $ren_y
pin Q m2 $q_x $bottom_pin_y
pin VCC m3 0.2 $vcc_y
pin VBOOST m3 0.2 $vboost_y
pin VNW m3 0.2 $vnw_y
pin VSS m3 0.2 $vss_top_y

set bit_io(height) [expr {-$bottom}]
puts "bit_io: [format %.3f $width] um by [format %.3f $bit_io(height)] um"

file mkdir build/layout
gds write build/layout/bit_io.gds
quit -noprompt
