# Subdra bitcell as row 0 draws it (VSS edge at the bottom); odd rows are mirrored

# devices, as in xschem/bitcell.sch
set pullup_kind pfet_01v8_hvt
set pullup_w 0.42
set pullup_l 0.15
set pullup_q_kind pfet_01v8
set pullup_q_l 0.22
set pulldown_w 0.42
set pulldown_l 0.15
set pass_w 0.42
set pass_l 0.15
set access_w 0.42
set access_l 1
set driver_w 0.42
set driver_l 3.5

# The floorplan is fixed for channel lengths up to these, so that a size change
# moves nothing but the devices themselves.
set pullup_l_max 0.35
set pulldown_l_max 0.35
set pass_l_max 0.25
foreach {name limit} {pullup pullup pullup_q pullup pulldown pulldown pass pass} {
    if {[set ${name}_l] > [set ${limit}_l_max]} {
        error "bitcell: ${name}_l [set ${name}_l] is longer than the floorplan allows"
    }
}
if {$pass_w != $pulldown_w} {
    error "bitcell: the pass gate and the pull-down share a diffusion and need one width"
}

proc bitcell_draw {} {
    global pullup_kind pullup_w pullup_l pullup_q_kind pullup_q_l pulldown_w pulldown_l pass_w pass_l
    global access_w access_l driver_w driver_l pullup_l_max pulldown_l_max pass_l_max
    global contact_to_gate bitcell
    set c2g $contact_to_gate
    set pitch [expr {2 * $c2g}]

    # rows, bottom up
    set tap_half 0.145
    set driver_bottom [expr {$tap_half + 0.27}]
    set driver_y [expr {$driver_bottom + $driver_w / 2.0}]
    set driver_top [expr {$driver_bottom + $driver_w}]
    set wwl_y [expr {$driver_top + 0.475}]
    # A read access wider than the core sits on the core's top edge and reaches down
    # towards the driver. Their gates overlap in x, so the two poly end caps must
    # still be 0.21 um apart.
    set core_bottom [tcl::mathfunc::max [expr {$wwl_y + 0.28}] \
        [expr {$driver_top + 0.47 + $access_w - $pulldown_w}]]
    set core_y [expr {$core_bottom + $pulldown_w / 2.0}]
    set core_top [expr {$core_bottom + $pulldown_w}]
    set access_y [expr {$core_top - $access_w / 2.0}]
    set cross_y [expr {$core_top + 0.275}]
    # the generator's n-well reaches 0.31 um below the pull-ups and must clear the
    # NMOS by 0.34 um; our own well starts at the same edge so that it has no notch
    set pullup_bottom [expr {$core_top + 0.65}]
    set pullup_y [expr {$pullup_bottom + $pullup_w / 2.0}]
    set pullup_top [expr {$pullup_bottom + $pullup_w}]
    set height [expr {$pullup_top + 0.27 + $tap_half}]

    # columns: read stack on the left, then the two halves of the core
    set rs_x 0.405
    set access_x [expr {$rs_x + $c2g + $access_l / 2.0}]
    set rbl_x [expr {$rs_x + $pitch + $access_l}]
    set wbl_x [expr {$rbl_x + $pitch + 0.48}]
    set half_pitch [expr {3 * $pitch + $pass_l_max + $pulldown_l_max + 0.28}]
    set core_end [expr {$wbl_x + $half_pitch + 2 * $pitch + $pass_l_max + $pulldown_l_max + $c2g}]

    # The read driver ends under the right inverter's gate at its longest, because
    # that gate carries Q down onto the driver's poly and must never land on its
    # diffusion.
    set driver_end [expr {$wbl_x + $half_pitch + $pitch + $pass_l_max + $c2g + $pulldown_l_max}]
    set driver_x [expr {$driver_end - $driver_l / 2.0}]
    set driver_rs_x [expr {$driver_x - $driver_l / 2.0 - $c2g}]
    set driver_vss_x [expr {$driver_end + $c2g}]
    if {$driver_rs_x < $rs_x + 0.2 - 1e-6} {
        error "bitcell: driver_l $driver_l is longer than the read stack's row allows"
    }
    set width [expr {ceil(([tcl::mathfunc::max $core_end [expr {$driver_vss_x + $c2g}]] + 0.26) / 0.05 - 1e-6) * 0.05}]

    # Vertical lines. RBL is a narrow met2 line kept clear of every other wire: at
    # the pitch of the other lines its extracted load was three times the 5 fF that
    # the schematic assumed, and the read missed its time. The gap between the read
    # stack and the core is wider than the rules ask for the same reason. VSS and
    # VNW run on met3, the wordlines on met4.
    set rwl_via_x [expr {$access_x - 0.05}]
    set wwl_via_x [expr {$wbl_x + 0.035}]
    set wbl_track [expr {$wbl_x + 1.2}]
    set wblb_track [expr {$width - 0.4}]
    set vcs_track [expr {$wblb_track - 0.75}]
    set vss_track 0.25
    set vnw_track [expr {$vcs_track - 0.55}]

    cellname create bitcell
    load bitcell

    # read driver, its gate (Q) reached from the right inverter's gate in poly
    mos nfet_01v8 $driver_w $driver_l $driver_x $driver_y

    # read access (gate RWL) above the driver's RS contact
    mos nfet_01v8 $access_w $access_l $access_x $access_y
    rect li [expr {$rs_x - 0.085}] $driver_y [expr {$rs_x + 0.085}] $access_y
    rect li [expr {$rs_x - 0.085}] [expr {$driver_y - 0.085}] [expr {$driver_rs_x + 0.085}] [expr {$driver_top + 0.02}]
    mcon $rbl_x $access_y y
    via1 $rbl_x $access_y y
    rect m2 [expr {$rbl_x - 0.07}] 0 [expr {$rbl_x + 0.07}] $height

    rect poly [expr {$access_x - 0.135}] $core_top [expr {$access_x + 0.135}] $cross_y
    polycontact $access_x $cross_y y x
    mcon $access_x $cross_y x
    rect m1 [expr {$rwl_via_x - 0.18}] [expr {$cross_y - 0.13}] [expr {$access_x + 0.145}] [expr {$cross_y + 0.13}]
    via1 $rwl_via_x $cross_y
    via2 $rwl_via_x $cross_y
    via3 $rwl_via_x $cross_y
    square m3 $rwl_via_x $cross_y 0.5
    rect m4 0 [expr {$cross_y - 0.15}] $width [expr {$cross_y + 0.15}]

    # The two halves of the storage core: WBL, pass gate, Q, pull-down, VSS below and
    # Q, pull-up, VCS above. They are drawn alike but for the pull-up of the Q half.
    foreach half {0 1} {
        if {$half == 0} {
            set up_kind $pullup_q_kind
            set up_l $pullup_q_l
        } else {
            set up_kind $pullup_kind
            set up_l $pullup_l
        }
        set bl_x [expr {$wbl_x + $half * $half_pitch}]
        set pass_x [expr {$bl_x + $c2g + $pass_l / 2.0}]
        set node_x [expr {$bl_x + $pitch + $pass_l}]
        set gate_x($half) [expr {$node_x + $c2g + $pulldown_l / 2.0}]
        set vss_x [expr {$node_x + $pitch + $pulldown_l}]
        set pullup_node_x [expr {$gate_x($half) - $c2g - $up_l / 2.0}]
        set vcs_x($half) [expr {$gate_x($half) + $c2g + $up_l / 2.0}]
        set node_left [tcl::mathfunc::min $node_x $pullup_node_x]
        set node_right [tcl::mathfunc::max $node_x $pullup_node_x]
        set gate_contact_x($half) [expr {$node_right + 0.42}]
        set node_right_x($half) $node_right

        mos nfet_01v8 $pass_w $pass_l $pass_x $core_y
        mos nfet_01v8 $pulldown_w $pulldown_l $gate_x($half) $core_y
        mos $up_kind $pullup_w $up_l $gate_x($half) $pullup_y

        # bitline, moved along met1 to its track
        mcon $bl_x $core_y y
        set track_x [expr {$half == 0 ? $wbl_track : $wblb_track}]
        rect m1 $bl_x [expr {$core_y - 0.145}] $track_x [expr {$core_y + 0.145}]
        via1 $track_x $core_y
        rect m2 [expr {$track_x - 0.1}] 0 [expr {$track_x + 0.1}] $height

        # pass gate contact, moved left to clear the storage node
        rect poly [expr {$pass_x - $pass_l / 2.0}] [expr {$wwl_y - 0.135}] [expr {$pass_x + $pass_l / 2.0}] $core_bottom
        rect poly $bl_x [expr {$wwl_y - 0.135}] [expr {$pass_x + $pass_l / 2.0}] [expr {$wwl_y + 0.135}]
        polycontact $bl_x $wwl_y x x
        mcon $bl_x $wwl_y x

        # inverter gate, up to the pull-up and out to its contact
        set gx $gate_x($half)
        rect poly [expr {$gx - $pulldown_l / 2.0}] $core_top [expr {$gx + $pulldown_l / 2.0}] $cross_y
        rect poly [expr {$gx - $up_l / 2.0}] $cross_y [expr {$gx + $up_l / 2.0}] $pullup_bottom
        rect poly $gx [expr {$cross_y - 0.165}] $gate_contact_x($half) [expr {$cross_y + 0.165}]
        polycontact $gate_contact_x($half) $cross_y y x

        # storage node from the pull-down's drain to the pull-up's
        rect li [expr {$node_left - 0.085}] $core_y [expr {$node_right + 0.085}] $pullup_y

        # pull-down source to the VSS tap
        rect li [expr {$vss_x - 0.085}] 0 [expr {$vss_x + 0.085}] $core_y
        set vss_node($half) $vss_x

        mcon $vcs_x($half) $pullup_y y
    }

    # Q on the right gate continues down to the read driver's gate
    rect poly [expr {$gate_x(1) - $pulldown_l / 2.0}] $driver_top [expr {$gate_x(1) + $pulldown_l / 2.0}] $core_bottom

    # cross-coupling: QB to the left gate in li, Q to the right gate in met1 over it
    rect li [expr {$gate_contact_x(0) - 0.165}] [expr {$cross_y - 0.085}] \
        [expr {$node_right_x(1) + 0.085}] [expr {$cross_y + 0.085}]
    mcon $node_right_x(0) $cross_y x
    mcon $gate_contact_x(1) $cross_y x
    rect m1 [expr {$node_right_x(0) - 0.145}] [expr {$cross_y - 0.13}] \
        [expr {$gate_contact_x(1) + 0.145}] [expr {$cross_y + 0.13}]

    # read driver source joins the right pull-down source on its way to VSS
    rect li [expr {$vss_node(1) - 0.085}] 0 [expr {$driver_vss_x + 0.085}] [expr {$driver_top + 0.02}]

    # write wordline: both pass gates on one met1 strap, up to met4
    set wbl_b_x [expr {$wbl_x + $half_pitch}]
    rect m1 [expr {$wbl_x - 0.145}] [expr {$wwl_y - 0.13}] [expr {$wbl_b_x + 0.145}] [expr {$wwl_y + 0.13}]
    via1 $wwl_via_x $wwl_y
    via2 $wwl_via_x $wwl_y
    via3 $wwl_via_x $wwl_y
    square m3 $wwl_via_x $wwl_y 0.5
    rect m4 0 [expr {$wwl_y - 0.15}] $width [expr {$wwl_y + 0.15}]

    # cell supply
    set vcs_left [tcl::mathfunc::min [expr {$vcs_x(0) - 0.145}] [expr {$vcs_track - 0.18}]]
    rect m1 $vcs_left [expr {$pullup_y - 0.13}] [expr {$vcs_x(1) + 0.145}] [expr {$pullup_y + 0.13}]
    via1 $vcs_track $pullup_y
    rect m2 [expr {$vcs_track - 0.1}] 0 [expr {$vcs_track + 0.1}] $height

    # VSS tap and rail on the bottom edge, shared with the mirrored row below. Both
    # taps run to the side edges and join the next column's, whose implant would
    # otherwise come too close.
    rect psd 0 [expr {-$tap_half}] $width $tap_half
    rect li 0 -0.085 $width 0.085
    # The rails' met1 stops short of RBL, and their li carries VSS and VNW under it.
    set gap0 [expr {$rbl_x - 0.35}]
    set gap1 [expr {$rbl_x + 0.35}]
    rect m1 0 -0.17 $gap0 0.17
    rect m1 $gap1 -0.17 $width 0.17
    for {set x 0.4} {$x < $width - 0.3} {set x [expr {$x + 0.5}]} {
        square psc $x 0 0.17
        if {$x < $gap0 - 0.115 || $x > $gap1 + 0.115} { square mcon $x 0 0.17 }
    }
    via1 $vss_track 0
    via2 $vss_track 0
    rect m3 [expr {$vss_track - 0.15}] 0 [expr {$vss_track + 0.15}] $height

    # VNW well and its tap on the top edge, shared with the mirrored row above
    rect nwell -0.18 [expr {$pullup_bottom - 0.31}] [expr {$width + 0.18}] [expr {$height + 0.4}]
    rect nsd 0 [expr {$height - $tap_half}] $width [expr {$height + $tap_half}]
    rect li 0 [expr {$height - 0.085}] $width [expr {$height + 0.085}]
    rect m1 0 [expr {$height - 0.17}] $gap0 [expr {$height + 0.17}]
    rect m1 $gap1 [expr {$height - 0.17}] $width [expr {$height + 0.17}]
    for {set x 0.4} {$x < $width - 0.3} {set x [expr {$x + 0.5}]} {
        square nsc $x $height 0.17
        if {$x < $gap0 - 0.115 || $x > $gap1 + 0.115} { square mcon $x $height 0.17 }
    }
    via1 $vnw_track $height
    via2 $vnw_track $height
    rect m3 [expr {$vnw_track - 0.15}] 0 [expr {$vnw_track + 0.15}] $height

    set bitcell(width) $width
    set bitcell(height) $height
    set bitcell(wwl_y) $wwl_y
    set bitcell(rwl_y) $cross_y
    set bitcell(rbl_x) $rbl_x
    set bitcell(wbl_x) $wbl_track
    set bitcell(wblb_x) $wblb_track
    set bitcell(vcs_x) $vcs_track
    set bitcell(vss_x) $vss_track
    set bitcell(vnw_x) $vnw_track
    set bitcell(driver_x0) [expr {$driver_x - $driver_l / 2.0}]
    set bitcell(driver_x1) [expr {$driver_x + $driver_l / 2.0}]
    set bitcell(driver_poly_y0) [expr {$driver_bottom - 0.13}]
    set bitcell(driver_poly_y1) [expr {$driver_top + 0.13}]
}

# Dummy poly beyond rows 0 and 15, where a mirrored neighbour's read driver would
# be, so that the edge rows see the same poly as the others. It is tied to VSS.
proc bitcell_edge_draw {} {
    global bitcell
    cellname create bitcell_edge
    load bitcell_edge
    set y0 [expr {-$bitcell(driver_poly_y1)}]
    set y1 [expr {-$bitcell(driver_poly_y0)}]
    rect poly $bitcell(driver_x0) $y0 $bitcell(driver_x1) $y1
    set tie_x [expr {$bitcell(driver_x0) + 0.3}]
    set tie_y [expr {($y0 + $y1) / 2.0}]
    polycontact $tie_x $tie_y y y
    rect li [expr {$tie_x - 0.085}] $tie_y [expr {$tie_x + 0.085}] 0
}
