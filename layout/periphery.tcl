# Subdra column periphery below row 0, in the column's coordinates

proc periphery_draw {} {
    global bitcell periphery
    set width $bitcell(width)
    set vss_x $bitcell(vss_x)
    set rbl_x $bitcell(rbl_x)
    set wbl_x $bitcell(wbl_x)
    set vnw_x $bitcell(vnw_x)
    set vcs_x $bitcell(vcs_x)
    set wblb_x $bitcell(wblb_x)

    # PMOS lengths, as in xschem/read_sense.sch and xschem/write_driver.sch
    set sense_p_l 0.17
    set write_p_l 0.25

    # supply switches, as in xschem/supply_mux.sch, two fingers each
    set vcc_switch_kind pfet_01v8
    set vcc_switch_w 4
    set boost_switch_kind pfet_01v8_hvt
    set boost_switch_w 4
    set switch_l 0.15

    # met2 that starts in the periphery
    set so_x 1.3
    set d_x 2.35
    set gbst_x 2.75
    set wen_via_x 2.75
    set vcc_x [expr {($vcs_x + $wblb_x) / 2.0}]
    set gcc_x [expr {$vnw_x + 0.5}]
    set vboost_x 3.34

    cellname create periphery
    load periphery

    # VNW leaves met3 before the met3 control lines
    set vnw_step_y -0.7
    rect m3 [expr {$vnw_x - 0.15}] $vnw_step_y [expr {$vnw_x + 0.15}] 0
    via2 $vnw_x $vnw_step_y

    # Everything on RBL sits right under the array, because RBL's load sets the read
    # time. The keeper spans the top of the VCC well, just clear of the dummy poly
    # below row 0, which grows with the read driver's width. Its long device (RBL
    # side) takes its gate from that dummy poly, which is tied to VSS, and the short
    # device at the VCC end is the only gate that SO drives.
    set keeper_kind pfet_01v8_hvt
    set keeper_long_l 1.8
    set keeper_top [tcl::mathfunc::min -1.35 [expr {-$bitcell(driver_poly_y1) - 0.385}]]
    set keeper_y [expr {$keeper_top - 0.21}]
    set keeper_bottom [expr {$keeper_top - 0.42}]
    set keeper_rbl_x 0.5
    set keeper_mid_x [expr {$keeper_rbl_x + 0.29 + $keeper_long_l}]
    set keeper_so_x [expr {$keeper_mid_x + 0.22}]
    set keeper_vcc_x [expr {$keeper_mid_x + 0.44}]
    set keeper_long_x1 [expr {$keeper_mid_x - 0.145}]
    if {$keeper_long_x1 < $bitcell(driver_x0) + 0.15} {
        error "periphery: the keeper's long gate does not reach the dummy poly"
    }
    mos $keeper_kind 0.42 $keeper_long_l [expr {$keeper_long_x1 - $keeper_long_l / 2.0}] $keeper_y
    mos $keeper_kind 0.42 0.15 $keeper_so_x $keeper_y
    rect poly $bitcell(driver_x0) $keeper_top $keeper_long_x1 [expr {-$bitcell(driver_poly_y1)}]
    mcon $keeper_rbl_x $keeper_y x
    rect m1 [expr {$keeper_rbl_x - 0.145}] [expr {$keeper_y - 0.13}] [expr {$rbl_x + 0.18}] [expr {$keeper_y + 0.13}]
    via1 $rbl_x $keeper_y
    rect m2 [expr {$rbl_x - 0.07}] $keeper_y [expr {$rbl_x + 0.07}] 0
    mcon $keeper_vcc_x $keeper_y x
    rect m1 [expr {$vcc_x - 0.18}] [expr {$keeper_y - 0.13}] [expr {$keeper_vcc_x + 0.145}] [expr {$keeper_y + 0.13}]
    via1 $vcc_x $keeper_y

    # PMOS row: precharge (RBL, PRE_N, VCC), sense PMOS (VCC, RBL, SO), write
    # inverters (DT, DB, VCC, D, DB)
    set pmos_top [expr {$keeper_bottom - 0.85}]
    set pmos_y [expr {$pmos_top - 1.0}]
    set pmos_bottom [expr {$pmos_top - 2.0}]
    set precharge_rbl_x $keeper_rbl_x
    set precharge_gate_x [expr {$precharge_rbl_x + 0.22}]
    set precharge_vcc_x [expr {$precharge_rbl_x + 0.44}]
    set precharge_y [expr {$pmos_top - 0.5}]
    mos pfet_01v8 1 0.15 $precharge_gate_x $precharge_y
    set sense_vcc_x [expr {$precharge_vcc_x + 0.57}]
    set sense_gate_x [expr {$sense_vcc_x + 0.145 + $sense_p_l / 2.0}]
    set sense_so_x [expr {$sense_vcc_x + 0.29 + $sense_p_l}]
    mos pfet_01v8 2 $sense_p_l $sense_gate_x $pmos_y

    # The write PMOS grow outwards from the VCC contact that they share with the
    # NMOS row's VSS contact, so DT and DB step out by the extra length.
    set dt_x 2.705
    set inv_vcc_x [expr {$dt_x + 0.44}]
    set db_x [expr {$dt_x + 0.88}]
    set db_gate_x [expr {$dt_x + 0.22}]
    set d_gate_x [expr {$dt_x + 0.66}]
    set p_db_gate_x [expr {$inv_vcc_x - 0.145 - $write_p_l / 2.0}]
    set p_d_gate_x [expr {$inv_vcc_x + 0.145 + $write_p_l / 2.0}]
    set p_dt_x [expr {$inv_vcc_x - 0.29 - $write_p_l}]
    set p_db_x [expr {$inv_vcc_x + 0.29 + $write_p_l}]
    mos pfet_01v8 2 $write_p_l $p_db_gate_x $pmos_y
    mos pfet_01v8 2 $write_p_l $p_d_gate_x $pmos_y

    # RBL: keeper drain down to the precharge drain in li, over to the sense gate
    set rbl_gate_y [expr {$pmos_top + 0.32}]
    set sense_n_gate_x [expr {$sense_vcc_x + 0.22}]
    set rbl_contact_x $sense_vcc_x
    rect li [expr {$keeper_rbl_x - 0.085}] $precharge_y [expr {$keeper_rbl_x + 0.085}] $keeper_y
    rect li [expr {$keeper_rbl_x - 0.085}] [expr {$rbl_gate_y - 0.085}] [expr {$rbl_contact_x + 0.165}] [expr {$rbl_gate_y + 0.085}]
    rect poly [expr {$sense_n_gate_x - 0.075}] $pmos_top [expr {$sense_n_gate_x + 0.075}] $rbl_gate_y
    rect poly $rbl_contact_x [expr {$rbl_gate_y - 0.135}] $sense_n_gate_x [expr {$rbl_gate_y + 0.135}]
    polycontact $rbl_contact_x $rbl_gate_y x x

    # SO: keeper gate, down the sense drains, and out to its pin
    set keeper_so_y [expr {$keeper_bottom - 0.32}]
    rect poly [expr {$keeper_so_x - 0.075}] $keeper_so_y [expr {$keeper_so_x + 0.075}] $keeper_bottom
    polycontact $keeper_so_x $keeper_so_y y x
    rect li [expr {$sense_so_x - 0.085}] [expr {$keeper_so_y - 0.085}] $keeper_so_x [expr {$keeper_so_y + 0.085}]
    set so_via_y [expr {$pmos_top - 1.2}]
    mcon $sense_so_x $so_via_y x
    rect m1 [expr {$so_x - 0.18}] [expr {$so_via_y - 0.13}] [expr {$sense_so_x + 0.145}] [expr {$so_via_y + 0.13}]
    via1 $so_x $so_via_y

    # VCC: precharge and sense sources joined in li, the PMOS row's met1 out to VCC
    rect li $precharge_vcc_x [expr {$precharge_y - 0.085}] $sense_vcc_x [expr {$precharge_y + 0.085}]
    set vcc_row_y [expr {$pmos_top - 1.75}]
    mcon $sense_vcc_x $vcc_row_y x
    mcon $inv_vcc_x $vcc_row_y x
    rect m1 [expr {$sense_vcc_x - 0.145}] [expr {$vcc_row_y - 0.13}] [expr {$vcc_x + 0.18}] [expr {$vcc_row_y + 0.13}]
    via1 $vcc_x $vcc_row_y

    # VCC tap beside the write inverters
    set vcc_tap_y [expr {$pmos_top - 0.7}]
    set vcc_tap_left [expr {$p_db_x + 0.145 + 0.27}]
    set vcc_tap_right [expr {$width - 0.2}]
    rect nsd $vcc_tap_left [expr {$vcc_tap_y - 0.145}] $vcc_tap_right [expr {$vcc_tap_y + 0.145}]
    rect li $vcc_tap_left [expr {$vcc_tap_y - 0.085}] $vcc_tap_right [expr {$vcc_tap_y + 0.085}]
    rect m1 $vcc_tap_left [expr {$vcc_tap_y - 0.17}] $vcc_tap_right [expr {$vcc_tap_y + 0.17}]
    for {set x [expr {$vcc_tap_left + 0.25}]} {$x < $vcc_tap_right - 0.2} {set x [expr {$x + 0.5}]} {
        square nsc $x $vcc_tap_y 0.17
        square mcon $x $vcc_tap_y 0.17
    }
    via1 $vcc_x $vcc_tap_y
    rect nwell 0 [expr {$pmos_bottom - 0.31}] $width -0.45

    # PRE_N below the precharge device, out to its met3 line
    set pre_y [expr {$precharge_y - 0.5 - 0.32}]
    rect poly [expr {$precharge_gate_x - 0.075}] $pre_y [expr {$precharge_gate_x + 0.075}] [expr {$precharge_y - 0.5}]
    polycontact $precharge_gate_x $pre_y x x
    mcon $precharge_gate_x $pre_y x
    via1 $precharge_gate_x $pre_y
    via2 $precharge_gate_x $pre_y
    rect m3 0 [expr {$pre_y - 0.15}] $width [expr {$pre_y + 0.15}]

    # D above the write PMOS, stepped left past WBL to its pin
    set d_y $rbl_gate_y
    rect poly [expr {$p_d_gate_x - $write_p_l / 2.0}] $pmos_top [expr {$p_d_gate_x + $write_p_l / 2.0}] $d_y
    polycontact $p_d_gate_x $d_y y x
    mcon $p_d_gate_x $d_y x
    rect m1 [expr {$d_x - 0.18}] [expr {$d_y - 0.13}] [expr {$p_d_gate_x + 0.145}] [expr {$d_y + 0.13}]
    via1 $d_x $d_y

    # NMOS row: sense inverter (VSS, RBL, SO), write inverters (DT, DB, VSS, D, DB) and
    # the WBLB pass gate (DB, WEN, WBLB)
    set nmos_top [expr {$pmos_bottom - 0.65}]
    set nmos_y [expr {$nmos_top - 0.5}]
    set nmos_bottom [expr {$nmos_top - 1.0}]
    set sense_n_y [expr {$nmos_top - 0.21}]
    mos nfet_01v8 0.42 0.15 $sense_n_gate_x $sense_n_y
    mos nfet_01v8 1 0.15 $db_gate_x $nmos_y
    mos nfet_01v8 1 0.15 $d_gate_x $nmos_y
    set wblb_pass_x [expr {$wblb_x - 0.22}]
    set db_pass_x [expr {$wblb_x - 0.44}]
    set wblb_pass_y [expr {$nmos_top - 1.0}]
    mos nfet_01v8 2 0.15 $wblb_pass_x $wblb_pass_y
    mcon $wblb_x $wblb_pass_y y
    via1 $wblb_x $wblb_pass_y
    rect m2 [expr {$wblb_x - 0.1}] $wblb_pass_y [expr {$wblb_x + 0.1}] 0

    # Inverter gates through the gap between the rows, and their outputs. Each NMOS
    # gate runs up into its longer PMOS gate, whose edge on the shared source side it
    # shares. DT and DB step across in li halfway up the gap.
    set gap_y [expr {($nmos_top + $pmos_bottom) / 2.0}]
    foreach x [list $sense_n_gate_x $db_gate_x $d_gate_x] {
        rect poly [expr {$x - 0.075}] $nmos_top [expr {$x + 0.075}] $pmos_bottom
    }
    rect li [expr {$sense_so_x - 0.085}] $sense_n_y [expr {$sense_so_x + 0.085}] $keeper_so_y
    rect li [expr {$db_x - 0.085}] $nmos_y [expr {$db_x + 0.085}] $gap_y
    rect li [expr {$db_x - 0.085}] [expr {$gap_y - 0.085}] [expr {$p_db_x + 0.085}] [expr {$gap_y + 0.085}]
    rect li [expr {$p_db_x - 0.085}] $gap_y [expr {$p_db_x + 0.085}] $pmos_y

    # VSS of the NMOS row, from the array's VSS line
    set sense_vss_x $sense_vcc_x
    mcon $sense_vss_x $sense_n_y x
    mcon $inv_vcc_x $sense_n_y x
    rect m1 [expr {$vss_x - 0.18}] [expr {$sense_n_y - 0.13}] [expr {$inv_vcc_x + 0.145}] [expr {$sense_n_y + 0.13}]
    via1 $vss_x $sense_n_y

    # WBL pass gate (DT, WEN, WBL) below the inverters; DB joins the second
    # inverter's gate and the WBLB pass gate between them
    set db_y [expr {$nmos_bottom - 0.505}]
    set db_contact_x [expr {$db_gate_x + 0.12}]
    rect poly [expr {$db_gate_x - 0.075}] $db_y [expr {$db_gate_x + 0.075}] $nmos_bottom
    rect poly $db_gate_x [expr {$db_y - 0.165}] $db_contact_x [expr {$db_y + 0.165}]
    polycontact $db_contact_x $db_y y y
    rect li [expr {$db_contact_x - 0.085}] [expr {$db_y - 0.085}] [expr {$db_pass_x + 0.085}] [expr {$db_y + 0.085}]
    rect li [expr {$db_x - 0.085}] $db_y [expr {$db_x + 0.085}] $nmos_y

    set pass_top [expr {$db_y - 0.51}]
    set pass_y [expr {$pass_top - 1.0}]
    set pass_bottom [expr {$pass_top - 2.0}]
    set wbl_pass_x [expr {$dt_x + 0.22}]
    set wbl_contact_x [expr {$dt_x + 0.44}]
    mos nfet_01v8 2 0.15 $wbl_pass_x $pass_y
    rect li [expr {$dt_x - 0.085}] $pass_y [expr {$dt_x + 0.085}] $gap_y
    rect li [expr {$p_dt_x - 0.085}] [expr {$gap_y - 0.085}] [expr {$dt_x + 0.085}] [expr {$gap_y + 0.085}]
    rect li [expr {$p_dt_x - 0.085}] $gap_y [expr {$p_dt_x + 0.085}] $pmos_y
    mcon $wbl_contact_x $pass_y y
    rect m1 [expr {$wbl_contact_x - 0.115}] [expr {$pass_y - 0.145}] [expr {$wbl_x + 0.18}] [expr {$pass_y + 0.145}]
    via1 $wbl_x $pass_y
    rect m2 [expr {$wbl_x - 0.1}] $pass_y [expr {$wbl_x + 0.1}] 0

    # WEN under both pass gates, out to its met3 line
    set wen_y [expr {$pass_bottom - 0.275}]
    foreach {x top} [list $wbl_pass_x $pass_bottom $wblb_pass_x [expr {$wblb_pass_y - 1.0}]] {
        rect poly [expr {$x - 0.075}] $wen_y [expr {$x + 0.075}] $top
        polycontact $x $wen_y x x
        mcon $x $wen_y x
    }
    rect m1 [expr {$wen_via_x - 0.18}] [expr {$wen_y - 0.13}] [expr {$wblb_pass_x + 0.145}] [expr {$wen_y + 0.13}]
    via1 $wen_via_x $wen_y
    via2 $wen_via_x $wen_y
    rect m3 0 [expr {$wen_y - 0.15}] $width [expr {$wen_y + 0.15}]

    # VSS tap below, with the VSS met3 line
    set vss_tap_y [expr {$wen_y - 0.65}]
    rect psd 0.32 [expr {$vss_tap_y - 0.145}] [expr {$width - 0.32}] [expr {$vss_tap_y + 0.145}]
    rect li 0.32 [expr {$vss_tap_y - 0.085}] [expr {$width - 0.32}] [expr {$vss_tap_y + 0.085}]
    rect m1 0 [expr {$vss_tap_y - 0.17}] $width [expr {$vss_tap_y + 0.17}]
    for {set x 0.55} {$x < $width - 0.5} {set x [expr {$x + 0.5}]} {
        square psc $x $vss_tap_y 0.17
        square mcon $x $vss_tap_y 0.17
    }
    via1 $vss_x $vss_tap_y
    via2 $vss_x $vss_tap_y
    rect m2 [expr {$vss_x - 0.15}] $vss_tap_y [expr {$vss_x + 0.15}] 0
    rect m3 0 [expr {$vss_tap_y - 0.15}] $width [expr {$vss_tap_y + 0.15}]

    # supply_mux: the VBOOST switch (VBOOST, GBST, VCS, GBST, VBOOST) on the left and
    # the VCC switch (VCC, GCC, VCS, GCC, VCC) on the right, tops in line. Each has a
    # diffusion of its own. A shared VCS contact would leave the two thresholds' gates
    # 0.29 um apart, and the hvtp edge between them needs 0.18 um on either side.
    set well_top [expr {$vss_tap_y - 0.6}]
    set mux_top [expr {$well_top - 0.6}]
    set boost_finger_w [expr {$boost_switch_w / 2.0}]
    set vcc_finger_w [expr {$vcc_switch_w / 2.0}]
    set boost_switch_y [expr {$mux_top - $boost_finger_w / 2.0}]
    set vcc_switch_y [expr {$mux_top - $vcc_finger_w / 2.0}]
    set vcc_switch_bottom [expr {$mux_top - $vcc_finger_w}]
    set mux_bottom [expr {$mux_top - [tcl::mathfunc::max $boost_finger_w $vcc_finger_w]}]
    if {[tcl::mathfunc::min $boost_finger_w $vcc_finger_w] < 2} {
        error "periphery: a supply switch finger under 2 um misses the rail straps"
    }
    set boost_x0 2.9
    set vcc_x0 [expr {$boost_x0 + 0.88 + 0.6}]
    for {set k 0} {$k < 3} {incr k} {
        set boost_contact($k) [expr {$boost_x0 + 0.44 * $k}]
        set vcc_contact($k) [expr {$vcc_x0 + 0.44 * $k}]
    }
    for {set k 0} {$k < 2} {incr k} {
        set boost_gate($k) [expr {$boost_contact($k) + 0.22}]
        set vcc_gate($k) [expr {$vcc_contact($k) + 0.22}]
        mos $boost_switch_kind $boost_finger_w $switch_l $boost_gate($k) $boost_switch_y
        mos $vcc_switch_kind $vcc_finger_w $switch_l $vcc_gate($k) $vcc_switch_y
    }

    # GBST bar above, out to its pin on the left
    set gbst_y [expr {$mux_top + 0.475}]
    foreach k {0 1} {
        rect poly [expr {$boost_gate($k) - 0.075}] $mux_top [expr {$boost_gate($k) + 0.075}] $gbst_y
    }
    rect poly [expr {$boost_gate(0) - 0.075}] [expr {$gbst_y - 0.135}] [expr {$boost_gate(1) + 0.075}] [expr {$gbst_y + 0.135}]
    polycontact $boost_gate(0) $gbst_y x x
    mcon $boost_gate(0) $gbst_y x
    rect m1 [expr {$gbst_x - 0.18}] [expr {$gbst_y - 0.13}] [expr {$boost_gate(0) + 0.145}] [expr {$gbst_y + 0.13}]
    via1 $gbst_x $gbst_y

    # GCC bar below, out to its pin
    set gcc_y [expr {$mux_bottom - 0.475}]
    foreach k {0 1} {
        rect poly [expr {$vcc_gate($k) - 0.075}] $gcc_y [expr {$vcc_gate($k) + 0.075}] $vcc_switch_bottom
    }
    rect poly [expr {$vcc_gate(0) - 0.075}] [expr {$gcc_y - 0.135}] [expr {$vcc_gate(1) + 0.075}] [expr {$gcc_y + 0.135}]
    polycontact $vcc_gate(0) $gcc_y x x
    mcon $vcc_gate(0) $gcc_y x
    rect m1 [expr {$vcc_gate(0) - 0.145}] [expr {$gcc_y - 0.13}] [expr {$gcc_x + 0.18}] [expr {$gcc_y + 0.13}]
    via1 $gcc_x $gcc_y

    # VCS, VBOOST and VCC on three met1 levels across the fingers
    set vcs_y [expr {$mux_top - 0.35}]
    mcon $boost_contact(1) $vcs_y x
    mcon $vcc_contact(1) $vcs_y x
    rect m1 [expr {$boost_contact(1) - 0.145}] [expr {$vcs_y - 0.13}] [expr {$vcc_contact(1) + 0.145}] [expr {$vcs_y + 0.13}]
    via1 $vcs_x $vcs_y
    rect m2 [expr {$vcs_x - 0.1}] $vcs_y [expr {$vcs_x + 0.1}] 0

    # VBOOST straight up from its strap to its met3 line, which crosses the column here
    set vboost_y [expr {$mux_top - 1.0}]
    mcon $boost_contact(0) $vboost_y x
    mcon $boost_contact(2) $vboost_y x
    rect m1 [expr {$boost_contact(0) - 0.145}] [expr {$vboost_y - 0.13}] [expr {$boost_contact(2) + 0.145}] [expr {$vboost_y + 0.13}]
    via1 $vboost_x $vboost_y
    via2 $vboost_x $vboost_y
    rect m3 0 [expr {$vboost_y - 0.15}] $width [expr {$vboost_y + 0.15}]

    # the VCC met3 line sits here, clear of WBLB's met2
    set vcc_mux_y [expr {$mux_top - 1.65}]
    set vcc_pin_x [expr {$wblb_x}]
    mcon $vcc_contact(0) $vcc_mux_y x
    mcon $vcc_contact(2) $vcc_mux_y x
    rect m1 [expr {$vcc_contact(0) - 0.145}] [expr {$vcc_mux_y - 0.13}] [expr {$vcc_pin_x + 0.18}] [expr {$vcc_mux_y + 0.13}]
    via1 $vcc_x $vcc_mux_y
    rect m2 [expr {$vcc_x - 0.1}] $vcc_mux_y [expr {$vcc_x + 0.1}] $keeper_y
    rect m2 $vcc_x [expr {$vcc_mux_y - 0.19}] $vcc_pin_x [expr {$vcc_mux_y + 0.19}]
    via2 $vcc_pin_x $vcc_mux_y
    rect m3 0 [expr {$vcc_mux_y - 0.15}] $width [expr {$vcc_mux_y + 0.15}]

    # VNW tap under the switches, with the VNW met3 line
    set vnw_tap_y [expr {$gcc_y - 0.5}]
    set tap_left [expr {$boost_contact(0) - 0.145}]
    set tap_right [expr {$vcc_contact(2) + 0.145}]
    rect nsd $tap_left [expr {$vnw_tap_y - 0.145}] $tap_right [expr {$vnw_tap_y + 0.145}]
    rect li $tap_left [expr {$vnw_tap_y - 0.085}] $tap_right [expr {$vnw_tap_y + 0.085}]
    rect m1 $tap_left [expr {$vnw_tap_y - 0.17}] $tap_right [expr {$vnw_tap_y + 0.17}]
    for {set x [expr {$tap_left + 0.25}]} {$x < $tap_right - 0.2} {set x [expr {$x + 0.5}]} {
        square nsc $x $vnw_tap_y 0.17
        square mcon $x $vnw_tap_y 0.17
    }
    via1 $vnw_x $vnw_tap_y
    via2 $vnw_x $vnw_tap_y
    rect m2 [expr {$vnw_x - 0.15}] $vnw_tap_y [expr {$vnw_x + 0.15}] $vnw_step_y
    rect m3 0 [expr {$vnw_tap_y - 0.15}] $width [expr {$vnw_tap_y + 0.15}]
    rect nwell [expr {$tap_left - 0.3}] [expr {$vnw_tap_y - 0.325}] [expr {$tap_right + 0.3}] $well_top

    # pins of the column's own signals leave at the bottom edge
    set bottom [expr {$vnw_tap_y - 0.6}]
    rect m2 [expr {$so_x - 0.1}] $bottom [expr {$so_x + 0.1}] $so_via_y
    rect m2 [expr {$d_x - 0.1}] $bottom [expr {$d_x + 0.1}] $d_y
    rect m2 [expr {$gbst_x - 0.1}] $bottom [expr {$gbst_x + 0.1}] $gbst_y
    rect m2 [expr {$gcc_x - 0.1}] $bottom [expr {$gcc_x + 0.1}] $gcc_y

    set periphery(bottom) $bottom
    set periphery(wen_y) $wen_y
    set periphery(pre_y) $pre_y
    set periphery(vss_y) $vss_tap_y
    set periphery(vcc_y) $vcc_mux_y
    set periphery(vboost_y) $vboost_y
    set periphery(vnw_y) $vnw_tap_y
    set periphery(so_x) $so_x
    set periphery(d_x) $d_x
    set periphery(gbst_x) $gbst_x
    set periphery(gcc_x) $gcc_x
}
