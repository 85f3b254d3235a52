# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tx_seg_t.tcl
# Every leaf is one row of kit devices under a channel that gives each net one
# metal2 track. Sources, drains and gates rise on metal1 to their track, ports
# leave the channel on metal3, and the segment joins its leaves on metal4.

file mkdir build/layout
cd build/layout
units microns
snap internal
drc off

# DRAWING
proc grid {x} {return [expr {round($x * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a kit device as a cell, with the points where its nets are met
# The toolkit's own cell names are a short hash that two sizes can share, so
# each size gets a numbered name here.
set made {}
proc device {model params} {
    global made
    set key "$model $params"
    if {[dict exists $made $key]} {return [dict get $made $key]}
    set p [magic::gencell_defaults $model sg13g2 [dict create {*}$params]]
    set cell ${model}_[dict size $made]
    cellname create $cell
    pushstack $cell
    sg13g2::${model}_draw $p
    select top cell
    set bbox [box values]
    set points {}
    foreach name {D D0 S S1 G R1 R2} {
        if {![catch {findlabel $name}]} {
            set b [box values]
            dict set points $name [list [lindex $b 0] [lindex $b 1]]
        }
    }
    popstack
    dict set made $key [list $cell $bbox $points]
    return [list $cell $bbox $points]
}

proc mos {model w l nf} {
    set finger [grid [expr {double($w) / $nf}]]
    return [device $model [list w $finger l $l nf $nf guard 0 topc 0 botc 1 \
        conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 1]]
}

proc rppd {w l} {
    return [device rppd [list w $w l $l bar 0 guard 0 vias 0 doports 1]]
}

proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0
}

# ROW OF DEVICES UNDER A CHANNEL
# devices: {name model w l nf d g s} for MOS, {name rppd w l top bottom} for resistors,
# NMOS first, then PMOS, then resistors, which stand above the channel.
proc leaf {name ports devices} {
    global pins height

    set built {}
    foreach dev $devices {
        lassign $dev ref model
        if {$model eq "rppd"} {
            lassign $dev ref model w l top bottom
            lappend built [list rppd [rppd $w $l] [list $top $bottom]]
        } else {
            lassign $dev ref model w l nf d g s
            lappend built [list $model [mos $model $w $l $nf] [list $d $g $s] $nf]
        }
    }

    load $name -silent
    set terminals {}
    set x 0.0
    set low 0.0
    set high 0.0
    set nwell {}
    set nmos {}
    set resistors {}
    set uppers {}
    set kind ""
    foreach dev $built {
        lassign $dev model made nets nf
        lassign $made cell bbox points
        lassign $bbox bx1 by1 bx2 by2

        # a new group starts with its tap riser
        if {$model ne $kind && $model ne "rppd"} {
            if {$kind eq "sg13_lv_nmos"} {lappend nmos $x}
            if {$kind ne ""} {set x [expr {$x + 0.6}]}
            if {$model eq "sg13_lv_pmos"} {
                set nwell [list [expr {$x - 0.4}]]
                lappend terminals [list vdd [expr {$x + 0.13}] tap_n]
            } else {
                set nmos [list $x]
                lappend terminals [list vss [expr {$x + 0.13}] tap_p]
            }
            set x [expr {$x + 0.46}]
        }
        if {$model eq "rppd"} {
            lappend resistors [list $cell $bbox $points $nets]
            continue
        }
        set kind $model

        # gate riser, then the device
        set gx [expr {$x + 0.13}]
        set ox [expr {$x + 0.46 - $bx1}]
        place $cell $ox 0
        set low [expr {min($low, $by1)}]
        set high [expr {max($high, $by2)}]
        lassign $nets d g s
        lassign [dict get $points G] gxl gy
        rect metal1 $x [expr {$gy - 0.08}] [expr {$ox + $gxl}] [expr {$gy + 0.08}]
        lappend terminals [list $g $gx $gy]

        if {[dict exists $points D0]} {
            lassign [dict get $points D0] cx cy
            set pitch [expr {[lindex [dict get $points S1] 0] - $cx}]
        } else {
            lassign [dict get $points D] cx cy
            set pitch [expr {[lindex [dict get $points S] 0] - $cx}]
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $s : $d}]
            lappend terminals [list $net [expr {$ox + $cx + $k * $pitch}] $cy]
        }
        set x [expr {$ox + $bx2 + 0.3}]
    }
    if {$kind eq "sg13_lv_pmos"} {lappend nwell $x} elseif {[llength $nmos] == 1} {lappend nmos $x}

    # taps under each group
    set tap [expr {$low - 0.6}]
    foreach {group diff cont} [list $nmos psubdiff psubdiffcont $nwell nsubdiff nsubdiffcont] {
        if {[llength $group] < 2} continue
        lassign $group x1 x2
        if {$diff eq "nsubdiff"} {
            rect nwell $x1 [expr {$tap - 0.7}] $x2 [expr {$high + 0.1}]
            set x1 [expr {$x1 + 0.4}]
        }
        rect $diff $x1 [expr {$tap - 0.3}] [expr {$x2 - 0.3}] $tap
        rect $cont [expr {$x1 + 0.07}] [expr {$tap - 0.23}] [expr {$x2 - 0.37}] [expr {$tap - 0.07}]
        rect metal1 $x1 [expr {$tap - 0.26}] [expr {$x2 - 0.3}] [expr {$tap - 0.04}]
    }
    set fixed {}
    foreach t $terminals {
        lassign $t net tx ty
        if {$ty eq "tap_n" || $ty eq "tap_p"} {set ty [expr {$tap - 0.15}]}
        lappend fixed [list $net $tx $ty]
    }
    set terminals $fixed
    set width $x

    # channel, one metal2 track a net
    set base [expr {$high + 0.8}]
    set nets {}
    foreach t $terminals {if {[lsearch $nets [lindex $t 0]] < 0} {lappend nets [lindex $t 0]}}
    foreach r $resistors {foreach n [lindex $r 3] {if {[lsearch $nets $n] < 0} {lappend nets $n}}}
    foreach p $ports {if {[lsearch $nets $p] < 0} {lappend nets $p}}
    set track {}
    set i 0
    foreach n $nets {dict set track $n [expr {$base + $i * 0.5}]; incr i}
    set top [expr {$base + $i * 0.5}]

    # resistors stand above the channel, the upper ends joined on metal2
    set rx [expr {$width + 0.5}]
    set rtop $top
    foreach r $resistors {
        lassign $r cell bbox points nets
        lassign $bbox bx1 by1 bx2 by2
        set ox [expr {$rx - $bx1}]
        set oy [expr {$top + 0.5 - $by1}]
        place $cell $ox $oy
        lassign $nets upper lower
        lassign [dict get $points R2] px py
        lappend terminals [list $lower [expr {$ox + $px}] [expr {$oy + $py}] down]
        lassign [dict get $points R1] px py
        lappend uppers [list $upper [expr {$ox + $px}] [expr {$oy + $py}]]
        set rtop [expr {max($rtop, $oy + $by2)}]
        set rx [expr {$ox + $bx2 + 0.6}]
    }
    if {[llength $resistors]} {
        set bus [expr {$rtop + 0.5}]
        set xs {}
        foreach u $uppers {
            lassign $u net ux uy
            rect metal1 [expr {$ux - 0.13}] $uy [expr {$ux + 0.13}] [expr {$bus + 0.15}]
            via via1 $ux $bus
            lappend xs $ux
        }
        dict set track [lindex [lindex $uppers 0] 0] $bus
        lappend terminals {*}[lmap u $uppers {list [lindex $u 0] [lindex $u 1] $bus}]
        set top [expr {$bus + 0.5}]
        set width $rx
    }

    # risers and tracks
    set span {}
    foreach t $terminals {
        lassign $t net tx ty dir
        set ty0 [dict get $track $net]
        if {$dir eq "down"} {
            rect metal1 [expr {$tx - 0.13}] [expr {$ty0 - 0.15}] [expr {$tx + 0.13}] $ty
        } elseif {$ty != $ty0} {
            rect metal1 [expr {$tx - 0.13}] $ty [expr {$tx + 0.13}] [expr {$ty0 + 0.15}]
        }
        if {$ty != $ty0} {via via1 $tx $ty0}
        dict lappend span $net $tx
    }

    # ports leave on metal3 at the top edge
    set px 0.5
    set pins($name) {}
    foreach p $ports {
        dict lappend span $p $px
        set y [dict get $track $p]
        via via2 $px $y
        rect metal3 [expr {$px - 0.13}] [expr {$y - 0.15}] [expr {$px + 0.13}] $top
        box values [grid [expr {$px - 0.13}]] [grid [expr {$top - 0.26}]] [grid [expr {$px + 0.13}]] [grid $top]
        label $p c metal3
        lappend pins($name) [list $p $px]
        set px [expr {$px + 0.6}]
    }
    dict for {net xs} $span {
        set y [dict get $track $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.8)}]
        rect metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    }
    set height($name) [list $tap $top [expr {max($width, $px)}]]
    save $name
}

# SEGMENT, LEAVES SIDE BY SIDE UNDER ONE METAL4 CHANNEL
proc segment {name ports instances} {
    global pins height
    load $name -silent
    set x 0.0
    set ends {}
    set ceiling 0.0
    foreach inst $instances {
        lassign $inst ref cell nets
        lassign $height($cell) bottom top width
        set oy [expr {1.0 - $bottom}]
        place $cell $x $oy
        identify $ref
        foreach pin $pins($cell) net $nets {
            lappend ends [list $net [expr {$x + [lindex $pin 1]}] [expr {$oy + $top}]]
        }
        set ceiling [expr {max($ceiling, $oy + $top)}]
        set x [expr {$x + $width + 1.5}]
    }

    set base [expr {$ceiling + 1.0}]
    set track {}
    set i 0
    foreach end $ends {
        set net [lindex $end 0]
        if {![dict exists $track $net]} {dict set track $net [expr {$base + $i * 0.5}]; incr i}
    }
    set span {}
    foreach end $ends {
        lassign $end net ex ey
        set y [dict get $track $net]
        rect metal3 [expr {$ex - 0.13}] [expr {$ey - 0.26}] [expr {$ex + 0.13}] [expr {$y + 0.15}]
        via via3 $ex $y
        dict lappend span $net $ex
    }
    dict for {net xs} $span {
        set y [dict get $track $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.8)}]
        rect metal4 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
        if {[lsearch $ports $net] >= 0} {
            box values [grid $x1] [grid [expr {$y - 0.1}]] [grid [expr {$x1 + 0.3}]] [grid [expr {$y + 0.1}]]
            label $net c metal4
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }
    save $name
}

# LEAVES
leaf tx_pgen {d cka ckb out vdd vss} {
    {M6 sg13_lv_nmos 1 0.13 1 ckn cka vss}
    {M9 sg13_lv_nmos 2 0.13 1 x ckb nx}
    {M10 sg13_lv_nmos 2 0.13 1 nx d vss}
    {M3 sg13_lv_nmos 1.5 0.13 1 out ckn vss}
    {M4 sg13_lv_nmos 0.5 0.13 1 out x vss}
    {Mdis sg13_lv_nmos 1 0.13 1 a ckn vss}
    {M5 sg13_lv_pmos 2 0.13 1 ckn cka vdd}
    {M7 sg13_lv_pmos 0.7 0.13 1 x d vdd}
    {M8 sg13_lv_pmos 0.7 0.13 1 x ckb vdd}
    {M1 sg13_lv_pmos 3 0.13 2 a ckn vdd}
    {M2 sg13_lv_pmos 3 0.13 2 out x a}
}

leaf tx_merge4 {p0 p1 p2 p3 out vdd vss} {
    {M5 sg13_lv_nmos 1.8 0.13 1 n01 p0 vss}
    {M6 sg13_lv_nmos 1.8 0.13 1 n01 p1 vss}
    {M11 sg13_lv_nmos 1.8 0.13 1 n23 p2 vss}
    {M12 sg13_lv_nmos 1.8 0.13 1 n23 p3 vss}
    {M15 sg13_lv_nmos 2 0.13 1 out n01 s0}
    {M16 sg13_lv_nmos 2 0.13 1 s0 n23 vss}
    {M17 sg13_lv_nmos 2 0.13 1 out n23 s1}
    {M18 sg13_lv_nmos 2 0.13 1 s1 n01 vss}
    {M1 sg13_lv_pmos 2 0.13 1 s01t p0 vdd}
    {M2 sg13_lv_pmos 2 0.13 1 n01 p1 s01t}
    {M3 sg13_lv_pmos 2 0.13 1 s01u p1 vdd}
    {M4 sg13_lv_pmos 2 0.13 1 n01 p0 s01u}
    {M7 sg13_lv_pmos 2 0.13 1 s23t p2 vdd}
    {M8 sg13_lv_pmos 2 0.13 1 n23 p3 s23t}
    {M9 sg13_lv_pmos 2 0.13 1 s23u p3 vdd}
    {M10 sg13_lv_pmos 2 0.13 1 n23 p2 s23u}
    {M13 sg13_lv_pmos 4 0.13 2 out n01 vdd}
    {M14 sg13_lv_pmos 4 0.13 2 out n23 vdd}
}

leaf tx_zinv {zpd0 zpd1 zpd2 zpd3 zpd4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd vss} {
    {MN0 sg13_lv_nmos 0.15 0.13 1 zpd0_n zpd0 vss}
    {MN1 sg13_lv_nmos 0.15 0.13 1 zpd1_n zpd1 vss}
    {MN2 sg13_lv_nmos 0.15 0.13 1 zpd2_n zpd2 vss}
    {MN3 sg13_lv_nmos 0.15 0.13 1 zpd3_n zpd3 vss}
    {MN4 sg13_lv_nmos 0.15 0.13 1 zpd4_n zpd4 vss}
    {MP0 sg13_lv_pmos 0.3 0.13 1 zpd0_n zpd0 vdd}
    {MP1 sg13_lv_pmos 0.3 0.13 1 zpd1_n zpd1 vdd}
    {MP2 sg13_lv_pmos 0.3 0.13 1 zpd2_n zpd2 vdd}
    {MP3 sg13_lv_pmos 0.3 0.13 1 zpd3_n zpd3 vdd}
    {MP4 sg13_lv_pmos 0.3 0.13 1 zpd4_n zpd4 vdd}
}

leaf tx_predrv_l {in out vdd vss} {
    {MN1 sg13_lv_nmos 1 0.13 1 mid in vss}
    {MN2 sg13_lv_nmos 4.56 0.13 3 out mid vss}
    {MP1 sg13_lv_pmos 2 0.13 1 mid in vdd}
    {MP2 sg13_lv_pmos 9.13 0.13 5 out mid vdd}
}

# The enables and their held devices sit beside the device they gate.
leaf tx_gates_l {in_up in_down zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n
                 up_base up0 up1 up2 up3 up4 down_base down0 down1 down2 down3 down4 vdd vss} {
    {MNUB sg13_lv_nmos 6.65 0.13 4 up_base in_up s_up_base}
    {MEUB sg13_lv_nmos 6.65 0.13 4 s_up_base vdd vss}
    {MNU0 sg13_lv_nmos 0.47 0.13 1 up0 in_up s_up0}
    {MEU0 sg13_lv_nmos 0.47 0.13 1 s_up0 zpu0 vss}
    {MNU1 sg13_lv_nmos 0.57 0.13 1 up1 in_up s_up1}
    {MEU1 sg13_lv_nmos 0.57 0.13 1 s_up1 zpu1 vss}
    {MNU2 sg13_lv_nmos 0.82 0.13 1 up2 in_up s_up2}
    {MEU2 sg13_lv_nmos 0.82 0.13 1 s_up2 zpu2 vss}
    {MNU3 sg13_lv_nmos 1.3 0.13 1 up3 in_up s_up3}
    {MEU3 sg13_lv_nmos 1.3 0.13 1 s_up3 zpu3 vss}
    {MNU4 sg13_lv_nmos 2.32 0.13 2 up4 in_up s_up4}
    {MEU4 sg13_lv_nmos 2.32 0.13 2 s_up4 zpu4 vss}
    {MNDB sg13_lv_nmos 2.59 0.13 2 down_base in_down vss}
    {MHDB sg13_lv_nmos 0.65 0.13 1 down_base vss vss}
    {MND0 sg13_lv_nmos 0.8 0.13 1 down0 in_down vss}
    {MHD0 sg13_lv_nmos 0.2 0.13 1 down0 zpd0_n vss}
    {MND1 sg13_lv_nmos 0.52 0.13 1 down1 in_down vss}
    {MHD1 sg13_lv_nmos 0.15 0.13 1 down1 zpd1_n vss}
    {MND2 sg13_lv_nmos 0.41 0.13 1 down2 in_down vss}
    {MHD2 sg13_lv_nmos 0.15 0.13 1 down2 zpd2_n vss}
    {MND3 sg13_lv_nmos 0.6 0.13 1 down3 in_down vss}
    {MHD3 sg13_lv_nmos 0.15 0.13 1 down3 zpd3_n vss}
    {MND4 sg13_lv_nmos 0.93 0.13 1 down4 in_down vss}
    {MHD4 sg13_lv_nmos 0.23 0.13 1 down4 zpd4_n vss}
    {MPUB sg13_lv_pmos 11.7 0.13 6 up_base in_up vdd}
    {MHUB sg13_lv_pmos 2.92 0.13 2 up_base vdd vdd}
    {MPU0 sg13_lv_pmos 0.67 0.13 1 up0 in_up vdd}
    {MHU0 sg13_lv_pmos 0.17 0.13 1 up0 zpu0 vdd}
    {MPU1 sg13_lv_pmos 0.82 0.13 1 up1 in_up vdd}
    {MHU1 sg13_lv_pmos 0.2 0.13 1 up1 zpu1 vdd}
    {MPU2 sg13_lv_pmos 1.24 0.13 1 up2 in_up vdd}
    {MHU2 sg13_lv_pmos 0.31 0.13 1 up2 zpu2 vdd}
    {MPU3 sg13_lv_pmos 2.14 0.13 2 up3 in_up vdd}
    {MHU3 sg13_lv_pmos 0.54 0.13 1 up3 zpu3 vdd}
    {MPU4 sg13_lv_pmos 3.89 0.13 2 up4 in_up vdd}
    {MHU4 sg13_lv_pmos 0.97 0.13 1 up4 zpu4 vdd}
    {MEDB sg13_lv_pmos 7.52 0.13 4 s_down_base vss vdd}
    {MPDB sg13_lv_pmos 7.52 0.13 4 down_base in_down s_down_base}
    {MED0 sg13_lv_pmos 1.99 0.13 1 s_down0 zpd0_n vdd}
    {MPD0 sg13_lv_pmos 1.99 0.13 1 down0 in_down s_down0}
    {MED1 sg13_lv_pmos 1.39 0.13 1 s_down1 zpd1_n vdd}
    {MPD1 sg13_lv_pmos 1.39 0.13 1 down1 in_down s_down1}
    {MED2 sg13_lv_pmos 1.21 0.13 1 s_down2 zpd2_n vdd}
    {MPD2 sg13_lv_pmos 1.21 0.13 1 down2 in_down s_down2}
    {MED3 sg13_lv_pmos 1.68 0.13 1 s_down3 zpd3_n vdd}
    {MPD3 sg13_lv_pmos 1.68 0.13 1 down3 in_down s_down3}
    {MED4 sg13_lv_pmos 2.53 0.13 2 s_down4 zpd4_n vdd}
    {MPD4 sg13_lv_pmos 2.53 0.13 2 down4 in_down s_down4}
}

# The resistors stand above the channel with their pad ends on one bus.
leaf tx_leg8 {up_base up0 up1 up2 up3 up4 down_base down0 down1 down2 down3 down4 pad vdd vss} {
    {MN0 sg13_lv_nmos 16 0.13 8 base down_base vss}
    {MN1 sg13_lv_nmos 1.2 0.58 1 trim0 down0 vss}
    {MN2 sg13_lv_nmos 1.2 0.27 1 trim1 down1 vss}
    {MN3 sg13_lv_nmos 1.36 0.13 1 trim2 down2 vss}
    {MN4 sg13_lv_nmos 2.72 0.13 2 trim3 down3 vss}
    {MN5 sg13_lv_nmos 5.44 0.13 3 trim4 down4 vss}
    {MP0 sg13_lv_pmos 44.8 0.13 23 base up_base vdd}
    {MP1 sg13_lv_pmos 1.2 0.16 1 trim0 up0 vdd}
    {MP2 sg13_lv_pmos 1.92 0.13 1 trim1 up1 vdd}
    {MP3 sg13_lv_pmos 3.68 0.13 2 trim2 up2 vdd}
    {MP4 sg13_lv_pmos 7.52 0.13 4 trim3 up3 vdd}
    {MP5 sg13_lv_pmos 14.88 0.13 8 trim4 up4 vdd}
    {R0 rppd 8 13.5 pad base}
    {R1 rppd 0.5 52.52 pad trim0}
    {R2 rppd 0.5 26.12 pad trim1}
    {R3 rppd 0.5 12.92 pad trim2}
    {R4 rppd 0.5 6.325 pad trim3}
    {R5 rppd 0.5 3.025 pad trim4}
}

# TOP
set gates {zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n}
set p_legs {p_up_base p_up0 p_up1 p_up2 p_up3 p_up4 p_down_base p_down0 p_down1 p_down2 p_down3 p_down4}
set n_legs {n_up_base n_up0 n_up1 n_up2 n_up3 n_up4 n_down_base n_down0 n_down1 n_down2 n_down3 n_down4}
# Legs outside, the two 4:1 stages side by side in the middle, so the clock phases stay short.
segment tx_seg_t {q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 zpu0 zpu1 zpu2 zpu3 zpu4
                  zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss} [list \
    [list legp0 tx_leg8 [list {*}$p_legs padp vdd vss]] \
    [list legp1 tx_leg8 [list {*}$p_legs padp vdd vss]] \
    [list gatesp tx_gates_l [list drivep drivep {*}$gates {*}$p_legs vdd vss]] \
    {predrvp tx_predrv_l {datap drivep vdd vss}} \
    {mergep tx_merge4 {pp0 pp1 pp2 pp3 datap vdd vss}} \
    {pgenp3 tx_pgen {q3 ck270 ck0 pp3 vdd vss}} \
    {pgenp2 tx_pgen {q2 ck180 ck270 pp2 vdd vss}} \
    {pgenp1 tx_pgen {q1 ck90 ck180 pp1 vdd vss}} \
    {pgenp0 tx_pgen {q0 ck0 ck90 pp0 vdd vss}} \
    {zinv tx_zinv {zpd0 zpd1 zpd2 zpd3 zpd4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd vss}} \
    {pgenn0 tx_pgen {qb0 ck0 ck90 pn0 vdd vss}} \
    {pgenn1 tx_pgen {qb1 ck90 ck180 pn1 vdd vss}} \
    {pgenn2 tx_pgen {qb2 ck180 ck270 pn2 vdd vss}} \
    {pgenn3 tx_pgen {qb3 ck270 ck0 pn3 vdd vss}} \
    {mergen tx_merge4 {pn0 pn1 pn2 pn3 datan vdd vss}} \
    {predrvn tx_predrv_l {datan driven vdd vss}} \
    [list gatesn tx_gates_l [list driven driven {*}$gates {*}$n_legs vdd vss]] \
    [list legn1 tx_leg8 [list {*}$n_legs padn vdd vss]] \
    [list legn0 tx_leg8 [list {*}$n_legs padn vdd vss]]]

writeall force
gds write tx_seg_t.gds
quit -noprompt
