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
# devices: {name model w l nf d g s} for MOS, {name rppd w l top bottom} for resistors.
# Each run of one type gets its own tap, and PMOS runs their own n-well. A resistor
# keeps its slot in the row free and stands above the channel, its top on a bus.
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
    set groups {}
    set resistors {}
    set kind ""
    foreach dev $built {
        lassign $dev model made nets nf
        lassign $made cell bbox points
        lassign $bbox bx1 by1 bx2 by2

        if {$model eq "rppd"} {
            lappend resistors [list $cell $bbox $points $nets [expr {$x - $bx1}]]
            set x [expr {$x + $bx2 - $bx1 + 0.6}]
            continue
        }

        # a new run starts with its tap riser
        if {$model ne $kind} {
            if {$kind ne ""} {
                lappend groups [list $kind $start $x]
                set x [expr {$x + 0.6}]
            }
            set start $x
            set kind $model
            set supply [expr {$model eq "sg13_lv_pmos" ? "vdd" : "vss"}]
            lappend terminals [list $supply [expr {$x + 0.13}] tap]
            set x [expr {$x + 0.46}]
        }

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
    lappend groups [list $kind $start $x]
    set width $x

    # taps under each run
    set tap [expr {$low - 0.6}]
    foreach group $groups {
        lassign $group model x1 x2
        if {$model eq "sg13_lv_pmos"} {
            rect nwell [expr {$x1 - 0.4}] [expr {$tap - 0.7}] $x2 [expr {$high + 0.1}]
            set diff nsubdiff
            set cont nsubdiffcont
        } else {
            set diff psubdiff
            set cont psubdiffcont
        }
        rect $diff $x1 [expr {$tap - 0.3}] [expr {$x2 - 0.3}] $tap
        rect $cont [expr {$x1 + 0.07}] [expr {$tap - 0.23}] [expr {$x2 - 0.37}] [expr {$tap - 0.07}]
        rect metal1 $x1 [expr {$tap - 0.26}] [expr {$x2 - 0.3}] [expr {$tap - 0.04}]
    }
    set terminals [lmap t $terminals {
        lassign $t net tx ty
        list $net $tx [expr {$ty eq "tap" ? $tap - 0.15 : $ty}]
    }]

    # ports leave at the top edge, each above the middle of its net
    set bus ""
    set span {}
    foreach t $terminals {dict lappend span [lindex $t 0] [lindex $t 1]}
    foreach r $resistors {
        lassign $r cell bbox points nets ox
        lassign $nets bus lower
        dict lappend span $lower [expr {$ox + [lindex [dict get $points R2] 0]}]
        dict lappend ends $bus [expr {$ox + [lindex [dict get $points R1] 0]}]
    }
    set wanted {}
    foreach p $ports {
        set xs [expr {$p eq $bus ? [dict get $ends $p] : [dict get $span $p]}]
        lappend wanted [list $p [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
    }
    set px -1.0
    foreach w [lsort -real -index 1 $wanted] {
        lassign $w p want
        set px [grid [expr {max($want, $px + 0.6, 0.5)}]]
        dict set pinx $p $px
        if {$p eq $bus} {dict lappend ends $p $px} else {dict lappend span $p $px}
    }

    # channel of metal2 tracks, nets that do not overlap sharing one
    set track [pack $span]
    set base [expr {$high + 0.8}]
    set count 0
    dict for {net i} $track {
        dict set track $net [expr {$base + $i * 0.5}]
        set count [expr {max($count, $i + 1)}]
    }
    set top [expr {$base + $count * 0.5}]

    # resistors above the channel, their upper ends on one metal2 bus
    set rtop $top
    set uppers {}
    foreach r $resistors {
        lassign $r cell bbox points nets ox
        set oy [expr {$top + 0.5 - [lindex $bbox 1]}]
        place $cell $ox $oy
        lassign [dict get $points R2] rx ry
        lappend terminals [list [lindex $nets 1] [expr {$ox + $rx}] [expr {$oy + $ry}] down]
        lassign [dict get $points R1] rx ry
        lappend uppers [list [expr {$ox + $rx}] [expr {$oy + $ry}]]
        set rtop [expr {max($rtop, $oy + [lindex $bbox 3])}]
    }
    if {$bus ne ""} {
        set y [expr {$rtop + 0.5}]
        foreach u $uppers {
            lassign $u ux uy
            rect metal1 [expr {$ux - 0.13}] $uy [expr {$ux + 0.13}] [expr {$y + 0.15}]
            via via1 $ux $y
        }
        set x1 [expr {[tcl::mathfunc::min {*}[dict get $ends $bus]] - 0.15}]
        rect metal2 $x1 [expr {$y - 0.1}] [expr {[tcl::mathfunc::max {*}[dict get $ends $bus]] + 0.15}] [expr {$y + 0.1}]
        dict set track $bus $y
        set top [expr {$y + 0.5}]
    }

    # risers, tracks and pins
    foreach t $terminals {
        lassign $t net tx ty dir
        set y [dict get $track $net]
        if {$dir eq "down"} {
            rect metal1 [expr {$tx - 0.13}] [expr {$y - 0.15}] [expr {$tx + 0.13}] $ty
        } else {
            rect metal1 [expr {$tx - 0.13}] $ty [expr {$tx + 0.13}] [expr {$y + 0.15}]
        }
        via via1 $tx $y
    }
    dict for {net xs} $span {
        lassign [reach $xs] x1 x2
        set y [dict get $track $net]
        rect metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
        if {[lsearch $ports $net] < 0} {label $net c metal2}
    }
    foreach p $ports {
        set px [dict get $pinx $p]
        set y [dict get $track $p]
        via via2 $px $y
        rect metal3 [expr {$px - 0.13}] [expr {$y - 0.15}] [expr {$px + 0.13}] $top
        box values [grid [expr {$px - 0.13}]] [grid [expr {$top - 0.26}]] [grid [expr {$px + 0.13}]] [grid $top]
        label $p c metal3
    }
    set pins($name) [lmap p $ports {list $p [dict get $pinx $p]}]
    set height($name) [list $tap $top [expr {max($width, $px + 0.5)}]]
    save $name
}

# the metal a track needs for its points, at least the minimum area
proc reach {xs} {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    return [list $x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.8)}]]
}

# track numbers by the left-edge rule: a net takes the lowest track free at its left end
proc pack {span} {
    set order {}
    dict for {net xs} $span {lappend order [list $net {*}[reach $xs]]}
    set ends {}
    set track {}
    foreach item [lsort -real -index 1 $order] {
        lassign $item net x1 x2
        set i 0
        while {$i < [llength $ends] && [lindex $ends $i] + 0.3 > $x1} {incr i}
        if {$i == [llength $ends]} {lappend ends $x2} else {lset ends $i $x2}
        dict set track $net $i
    }
    return $track
}

# SEGMENT, TWO ROWS OF LEAVES ON ONE METAL4 CHANNEL
# instances: {name cell nets row}. Row 0 hangs below the channel and rises to it
# on metal3; row 1 stands above it upside down and comes down on metal5.
proc segment {name ports instances} {
    global pins height
    load $name -silent

    # the lower row hangs from one line, so that every pin meets the channel at once
    set ceiling 0.0
    foreach inst $instances {
        lassign $height([lindex $inst 1]) bottom top
        set ceiling [expr {max($ceiling, $top - $bottom + 1.0)}]
    }
    set cursor {0 0.0 1 0.0}
    set ends {}
    foreach inst $instances {
        lassign $inst ref cell nets row
        set x [dict get $cursor $row]
        foreach pin $pins($cell) net $nets {
            lappend ends [list $net [expr {$x + [lindex $pin 1]}] $row]
        }
        dict set cursor $row [expr {$x + [lindex $height($cell) 2] + 1.5}]
    }

    set span {}
    foreach end $ends {dict lappend span [lindex $end 0] [lindex $end 1]}
    set track [pack $span]
    set base [expr {$ceiling + 1.0}]
    set count [expr {[tcl::mathfunc::max {*}[dict values $track]] + 1}]
    set floor [expr {$base + $count * 0.5 + 0.5}]

    set cursor {0 0.0 1 0.0}
    foreach inst $instances {
        lassign $inst ref cell nets row
        lassign $height($cell) bottom top width
        set x [dict get $cursor $row]
        if {$row} {
            box values $x [grid [expr {$floor + $top}]] $x [grid [expr {$floor + $top}]]
            getcell $cell v child 0 0
        } else {
            place $cell $x [expr {$ceiling - $top}]
        }
        identify $ref
        dict set cursor $row [expr {$x + $width + 1.5}]
    }

    foreach end $ends {
        lassign $end net ex row
        set y [expr {$base + [dict get $track $net] * 0.5}]
        if {$row} {
            set ey [expr {$floor + 0.2}]
            via via3 $ex $ey
            rect metal4 [expr {$ex - 0.15}] [expr {$ey - 0.15}] [expr {$ex + 0.15}] [expr {$ey + 0.35}]
            via via4 $ex $ey
            rect metal5 [expr {$ex - 0.13}] [expr {$y - 0.15}] [expr {$ex + 0.13}] [expr {$ey + 0.15}]
            via via4 $ex $y
        } else {
            rect metal3 [expr {$ex - 0.13}] [expr {$ceiling - 0.26}] [expr {$ex + 0.13}] [expr {$y + 0.15}]
            via via3 $ex $y
        }
    }
    dict for {net xs} $span {
        lassign [reach $xs] x1 x2
        set y [expr {$base + [dict get $track $net] * 0.5}]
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
# 4:1 STAGE: FOUR PULSE GENERATORS AND THE MERGE IN ONE ROW
# Each NOR half of tx_merge4 sits between the two generators it takes, so the pulse
# lines stay inside a few devices. A generator's output devices face its NOR.
proc pgen {k d cka ckb out flip} {
    set n sg13_lv_nmos
    set p sg13_lv_pmos
    set devices [list \
        [list M6$k $n 1 0.13 1 ckn$k $cka vss] [list M9$k $n 2 0.13 1 x$k $ckb nx$k] \
        [list M10$k $n 2 0.13 1 nx$k $d vss] [list Mdis$k $n 1 0.13 1 a$k ckn$k vss] \
        [list M4$k $n 0.5 0.13 1 $out x$k vss] [list M3$k $n 1 0.13 1 $out ckn$k vss] \
        [list M2$k $p 3 0.13 2 $out x$k a$k] [list M1$k $p 3 0.13 2 a$k ckn$k vdd] \
        [list M5$k $p 2 0.13 1 ckn$k $cka vdd] [list M7$k $p 0.7 0.13 1 x$k $d vdd] \
        [list M8$k $p 0.7 0.13 1 x$k $ckb vdd]]
    return [expr {$flip ? [lreverse $devices] : $devices}]
}

proc nor2 {a b out top bottom} {
    set n sg13_lv_nmos
    set p sg13_lv_pmos
    return [list \
        [list M$a$top $p 2 0.13 1 $top $a vdd] [list M$b$top $p 2 0.13 1 $out $b $top] \
        [list M$b$bottom $p 2 0.13 1 $bottom $b vdd] [list M$a$bottom $p 2 0.13 1 $out $a $bottom] \
        [list M${a}n $n 1.8 0.13 1 $out $a vss] [list M${b}n $n 1.8 0.13 1 $out $b vss]]
}

proc mux {name} {
    set n sg13_lv_nmos
    set p sg13_lv_pmos
    set nand [list \
        [list M15 $n 2 0.13 1 out n01 s0] [list M16 $n 2 0.13 1 s0 n23 vss] \
        [list M17 $n 2 0.13 1 out n23 s1] [list M18 $n 2 0.13 1 s1 n01 vss] \
        [list M13 $p 4 0.13 2 out n01 vdd] [list M14 $p 4 0.13 2 out n23 vdd]]
    set devices [concat \
        [pgen 0 d0 ck0 ck90 p0 0] [nor2 p0 p1 n01 s01t s01u] [pgen 1 d1 ck90 ck180 p1 1] \
        $nand \
        [pgen 2 d2 ck180 ck270 p2 0] [nor2 p2 p3 n23 s23t s23u] [pgen 3 d3 ck270 ck0 p3 1]]
    leaf $name {d0 d1 d2 d3 ck0 ck90 ck180 ck270 out vdd vss} $devices
}

mux tx_mux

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

# ONE SIDE: PRE-DRIVER, LAST-STAGE GATES AND BOTH LEGS, BIT BY BIT
# tx_predrv_l, tx_gates_l and the two tx_leg8 of a pad, drawn as one row so that
# each leg gate sits beside the gates that drive it. Sizes {w l nf} as in the
# schematics: NAND pair, NOR pair, their held and enable devices, leg transistors,
# then the leg resistor {w l}.
set bits {
    base vdd vss {6.65 0.13 4} {6.65 0.13 4} {2.59 0.13 2} {0.65 0.13 1}
        {11.7 0.13 6} {2.92 0.13 2} {7.52 0.13 4} {7.52 0.13 4} {16 0.13 8} {44.8 0.13 23} {8 13.5}
    0 zpu0 zpd0_n {0.47 0.13 1} {0.47 0.13 1} {0.8 0.13 1} {0.2 0.13 1}
        {0.67 0.13 1} {0.17 0.13 1} {1.99 0.13 1} {1.99 0.13 1} {1.2 0.58 1} {1.2 0.16 1} {0.5 52.52}
    1 zpu1 zpd1_n {0.57 0.13 1} {0.57 0.13 1} {0.52 0.13 1} {0.15 0.13 1}
        {0.82 0.13 1} {0.2 0.13 1} {1.39 0.13 1} {1.39 0.13 1} {1.2 0.27 1} {1.92 0.13 1} {0.5 26.12}
    2 zpu2 zpd2_n {0.82 0.13 1} {0.82 0.13 1} {0.41 0.13 1} {0.15 0.13 1}
        {1.24 0.13 1} {0.31 0.13 1} {1.21 0.13 1} {1.21 0.13 1} {1.36 0.13 1} {3.68 0.13 2} {0.5 12.92}
    3 zpu3 zpd3_n {1.3 0.13 1} {1.3 0.13 1} {0.6 0.13 1} {0.15 0.13 1}
        {2.14 0.13 2} {0.54 0.13 1} {1.68 0.13 1} {1.68 0.13 1} {2.72 0.13 2} {7.52 0.13 4} {0.5 6.325}
    4 zpu4 zpd4_n {2.32 0.13 2} {2.32 0.13 2} {0.93 0.13 1} {0.23 0.13 1}
        {3.89 0.13 2} {0.97 0.13 1} {2.53 0.13 2} {2.53 0.13 2} {5.44 0.13 3} {14.88 0.13 8} {0.5 3.025}
}

# The pre-driver stands at the end nearer the 4:1 stage.
proc side {name mirror} {
    global bits
    set n sg13_lv_nmos
    set p sg13_lv_pmos
    set predriver [list \
        [list MN1 $n 1 0.13 1 mid data vss] [list MN2 $n 4.56 0.13 3 drive mid vss] \
        [list MP1 $p 2 0.13 1 mid data vdd] [list MP2 $p 9.13 0.13 5 drive mid vdd]]
    set devices {}
    foreach {b up down nu eu nd hd pu hu ed pd ln lp r} $bits {
        lappend devices \
            [list MND$b $n {*}$nd down$b drive vss] [list MHD$b $n {*}$hd down$b $down vss] \
            [list MNU$b $n {*}$nu up$b drive su$b] [list MEU$b $n {*}$eu su$b $up vss] \
            [list MNA$b $n {*}$ln ta$b down$b vss] [list MNB$b $n {*}$ln tb$b down$b vss] \
            [list MPU$b $p {*}$pu up$b drive vdd] [list MHU$b $p {*}$hu up$b $up vdd] \
            [list MPA$b $p {*}$lp ta$b up$b vdd] [list MPB$b $p {*}$lp tb$b up$b vdd] \
            [list MED$b $p {*}$ed sd$b $down vdd] [list MPD$b $p {*}$pd down$b drive sd$b] \
            [list RA$b rppd {*}$r pad ta$b] [list RB$b rppd {*}$r pad tb$b]
    }
    if {$mirror} {
        set devices [concat $devices $predriver]
    } else {
        set devices [concat $predriver $devices]
    }
    leaf $name {data zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n pad vdd vss} $devices
}

side tx_side_p 1
side tx_side_n 1

# TOP
# Each side below its own 4:1 stage, the n side upside down above the channel, so
# that the clock phases and the enables stay short.
segment tx_seg_t {q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 zpu0 zpu1 zpu2 zpu3 zpu4
                  zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss} {
    {sidep tx_side_p {datap zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n padp vdd vss} 0}
    {muxp tx_mux {q0 q1 q2 q3 ck0 ck90 ck180 ck270 datap vdd vss} 0}
    {siden tx_side_n {datan zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n padn vdd vss} 1}
    {muxn tx_mux {qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 datan vdd vss} 1}
    {zinv tx_zinv {zpd0 zpd1 zpd2 zpd3 zpd4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd vss} 0}
}

writeall force
gds write tx_seg_t.gds
quit -noprompt
