# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tx_seg_t.tcl
# Every leaf is a row of NMOS under a channel of metal2 tracks and a row of PMOS
# over it, ports leave each leaf on metal4, and the segment joins its leaves on
# metal5.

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

# LEAF: NMOS BELOW A CHANNEL, PMOS AND RESISTORS ABOVE IT
# devices: {name model w l nf d g s} for MOS, {name rppd w l top bottom} for
# resistors, and "|" between clusters, whose two rows start at one x. NMOS
# terminals rise to their metal2 track on metal1, PMOS (upside down) and resistor
# terminals come down on metal3, and ports leave on metal4 at the top edge.
proc leaf {name ports devices {spread {}}} {
    global pins height

    set built {}
    foreach dev [concat $devices "|"] {
        if {$dev eq "|"} {lappend built "|"; continue}
        lassign $dev ref model
        if {$model eq "rppd"} {
            lassign $dev ref model w l top bottom
            lappend built [list rppd [rppd $w $l] [list $top $bottom] 0]
        } else {
            lassign $dev ref model w l nf d g s
            lappend built [list $model [mos $model $w $l $nf] [list $d $g $s] $nf]
        }
    }
    load $name -silent

    # x of every device, cluster by cluster; PMOS runs get an n-well and tap each
    set nx 0.46
    set px 0.0
    set runs {}
    set run ""
    set lower {}
    set upper {}
    set cluster {}
    foreach dev $built {
        if {$dev ne "|"} {lappend cluster $dev; continue}
        set nx [set px [expr {max($nx, $px)}]]
        foreach d $cluster {
            lassign $d model made nets nf
            lassign [lindex $made 1] bx1 by1 bx2 by2
            if {$model eq "sg13_lv_nmos"} {
                set ox [expr {$nx + 0.46 - $bx1}]
                lappend lower [list $made $nets $nf $ox [expr {$nx + 0.13}]]
                set nx [expr {$ox + $bx2 + 0.3}]
                continue
            }
            if {$model eq "sg13_lv_pmos" && $run eq ""} {
                set run $px
                set px [expr {$px + 0.5}]
            } elseif {$model eq "rppd" && $run ne ""} {
                lappend runs [list $run $px]
                set run ""
                set px [expr {$px + 0.6}]
            }
            set ox [expr {$px + 0.46 - $bx1}]
            lappend upper [list $model $made $nets $nf $ox [expr {$px + 0.13}]]
            set px [expr {$ox + $bx2 + ($model eq "rppd" ? 0.9 : 0.3)}]
        }
        set cluster {}
    }
    if {$run ne ""} {lappend runs [list $run $px]}

    # NMOS row, gates at the bottom
    set terminals {}
    set low 0.0
    set high 0.0
    foreach d $lower {
        lassign $d made nets nf ox gx
        lassign $made cell bbox points
        place $cell $ox 0
        set low [expr {min($low, [lindex $bbox 1])}]
        set high [expr {max($high, [lindex $bbox 3])}]
        foreach t [pins_of $points $nets $nf $ox 0 1 $gx] {lappend terminals [list {*}$t up]}
    }
    set tap [expr {$low - 0.6}]
    rect psubdiff 0 [expr {$tap - 0.3}] [expr {$nx - 0.3}] $tap
    rect psubdiffcont 0.07 [expr {$tap - 0.23}] [expr {$nx - 0.37}] [expr {$tap - 0.07}]
    rect metal1 0 [expr {$tap - 0.26}] [expr {$nx - 0.3}] [expr {$tap - 0.04}]
    lappend terminals [list vss 0.13 [expr {$tap - 0.15}] up]

    # x of every terminal above the channel, before its height is known
    set above {}
    foreach d $upper {
        lassign $d model made nets nf ox gx
        lassign $made cell bbox points
        if {$model eq "rppd"} {
            lappend above [list [lindex $nets 1] [expr {$ox + [lindex [dict get $points R2] 0]}]]
        } else {
            foreach t [pins_of $points $nets $nf $ox 0 -1 $gx 0] {lappend above [lrange $t 0 1]}
        }
    }
    foreach r $runs {lappend above [list vdd [expr {[lindex $r 0] + 0.13}]]}

    # ports above the middle of their nets, clear of the metal3 drops
    set span {}
    foreach t [concat $terminals $above] {dict lappend span [lindex $t 0] [lindex $t 1]}
    foreach net $spread {dict lappend span $net 0.5 [expr {max($nx, $px) - 0.5}]}
    set drops [lmap t $above {lindex $t 1}]
    set bus ""
    set ends {}
    foreach d $upper {
        if {[lindex $d 0] eq "rppd"} {
            set bus [lindex $d 2 0]
            lassign [lindex $d 1] cell bbox points
            dict lappend ends $bus [expr {[lindex $d 4] + [lindex [dict get $points R1] 0]}]
        }
    }
    set wanted {}
    foreach p $ports {
        set xs [expr {$p eq $bus ? [dict get $ends $p] : [dict get $span $p]}]
        lappend wanted [list $p [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
    }
    set pin -1.0
    foreach w [lsort -real -index 1 $wanted] {
        lassign $w p want
        set pin [grid [expr {max($want, $pin + 0.6, 0.5)}]]
        while {![clear $pin $drops]} {set pin [grid [expr {$pin + 0.1}]]}
        dict set pinx $p $pin
        if {$p ne $bus} {dict lappend span $p $pin}
    }

    # channel of metal2 tracks, nets that do not overlap sharing one
    set track [pack $span]
    set base [expr {$high + 0.8}]
    set count [expr {[tcl::mathfunc::max {*}[dict values $track]] + 1}]
    dict for {net i} $track {dict set track $net [expr {$base + $i * 0.5}]}
    set drop [expr {$base + $count * 0.5 + 0.3}]
    set floor [expr {$drop + 0.6}]

    # PMOS upside down and resistors upright above the drop line
    set top $floor
    set uppers {}
    set runtop {}
    foreach r $runs {dict set runtop [lindex $r 0] $floor}
    foreach d $upper {
        lassign $d model made nets nf ox gx
        lassign $made cell bbox points
        lassign $bbox bx1 by1 bx2 by2
        if {$model eq "rppd"} {
            set oy [expr {$floor - $by1}]
            place $cell $ox $oy
            lassign [dict get $points R2] rx ry
            lappend terminals [list [lindex $nets 1] [expr {$ox + $rx}] [expr {$oy + $ry}] down]
            lassign [dict get $points R1] rx ry
            lappend uppers [list [expr {$ox + $rx}] [expr {$oy + $ry}]]
            set top [expr {max($top, $oy + $by2)}]
        } else {
            set oy [expr {$floor + $by2}]
            box values $ox $oy $ox $oy
            getcell $cell v child 0 0
            foreach t [pins_of $points $nets $nf $ox $oy -1 $gx] {lappend terminals [list {*}$t down]}
            set top [expr {max($top, $oy - $by1)}]
            foreach r $runs {
                lassign $r x1 x2
                if {$ox > $x1 && $ox < $x2} {dict set runtop $x1 [expr {max([dict get $runtop $x1], $oy - $by1)}]}
            }
        }
    }
    foreach r $runs {
        lassign $r x1 x2
        set ntap [expr {[dict get $runtop $x1] + 0.6}]
        rect nwell [expr {$x1 - 0.4}] [expr {$floor - 0.3}] $x2 [expr {$ntap + 0.7}]
        rect nsubdiff $x1 $ntap [expr {$x2 - 0.3}] [expr {$ntap + 0.3}]
        rect nsubdiffcont [expr {$x1 + 0.07}] [expr {$ntap + 0.07}] [expr {$x2 - 0.37}] [expr {$ntap + 0.23}]
        rect metal1 $x1 [expr {$ntap + 0.04}] [expr {$x2 - 0.3}] [expr {$ntap + 0.26}]
        lappend terminals [list vdd [expr {$x1 + 0.13}] [expr {$ntap + 0.15}] down]
        set top [expr {max($top, $ntap + 0.6)}]
    }
    set top [expr {$top + 0.6}]
    if {$bus ne ""} {
        set y [expr {$top + 0.3}]
        foreach u $uppers {
            lassign $u ux uy
            rect metal1 [expr {$ux - 0.13}] $uy [expr {$ux + 0.13}] [expr {$y + 0.15}]
            via via1 $ux $y
        }
        lassign [reach [dict get $ends $bus]] x1 x2
        rect metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
        dict set track $bus $y
        set top [expr {$y + 0.8}]
    }

    # risers, drops and tracks
    foreach t $terminals {
        lassign $t net tx ty dir
        set y [dict get $track $net]
        if {$dir eq "up"} {
            rect metal1 [expr {$tx - 0.13}] $ty [expr {$tx + 0.13}] [expr {$y + 0.15}]
            via via1 $tx $y
        } else {
            rect metal1 [expr {$tx - 0.13}] [expr {$drop - 0.15}] [expr {$tx + 0.13}] $ty
            via via1 $tx $drop
            rect metal2 [expr {$tx - 0.13}] [expr {$drop - 0.28}] [expr {$tx + 0.13}] [expr {$drop + 0.28}]
            via via2 $tx $drop
            rect metal3 [expr {$tx - 0.13}] [expr {$y - 0.15}] [expr {$tx + 0.13}] [expr {$drop + 0.15}]
            via via2 $tx $y
        }
    }
    dict for {net xs} $span {
        lassign [reach $xs] x1 x2
        set y [dict get $track $net]
        rect metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
        if {[lsearch $ports $net] < 0} {label $net c metal2}
    }
    foreach p $ports {
        set x [dict get $pinx $p]
        set y [dict get $track $p]
        via via2 $x $y
        rect metal3 [expr {$x - 0.13}] [expr {$y - 0.28}] [expr {$x + 0.13}] [expr {$y + 0.28}]
        via via3 $x $y
        rect metal4 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] $top
        box values [grid [expr {$x - 0.13}]] [grid [expr {$top - 0.26}]] [grid [expr {$x + 0.13}]] [grid $top]
        label $p c metal4
    }
    set pins($name) [lmap p $ports {list $p [dict get $pinx $p]}]
    set height($name) [list [expr {$tap - 0.3}] $top [expr {max($nx, $px, $pin + 0.5)}]]
    save $name
}

# the gate and every source and drain column of a device placed at ox, oy
# (flip -1 for a device drawn upside down), the gate on its riser at gx
proc pins_of {points nets nf ox oy flip gx {paint 1}} {
    lassign $nets d g s
    lassign [dict get $points G] gxl gy
    set y [expr {$oy + $flip * $gy}]
    if {$paint} {rect metal1 [expr {$gx - 0.13}] [expr {$y - 0.08}] [expr {$ox + $gxl}] [expr {$y + 0.08}]}
    set out [list [list $g $gx $y]]
    if {[dict exists $points D0]} {
        lassign [dict get $points D0] cx cy
        set pitch [expr {[lindex [dict get $points S1] 0] - $cx}]
    } else {
        lassign [dict get $points D] cx cy
        set pitch [expr {[lindex [dict get $points S] 0] - $cx}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        lappend out [list [expr {$k % 2 ? $s : $d}] [expr {$ox + $cx + $k * $pitch}] [expr {$oy + $flip * $cy}]]
    }
    return $out
}

proc clear {x xs} {
    foreach other $xs {if {abs($other - $x) < 0.55} {return 0}}
    return 1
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

# SEGMENT, LEAVES SIDE BY SIDE UNDER ONE METAL5 CHANNEL
# The leaves hang from one line, so that every metal4 port meets the channel at once.
proc segment {name ports instances} {
    global pins height
    load $name -silent

    set ceiling 0.0
    foreach inst $instances {
        lassign $height([lindex $inst 1]) bottom top
        set ceiling [expr {max($ceiling, $top - $bottom + 1.0)}]
    }
    set x 0.0
    set ends {}
    foreach inst $instances {
        lassign $inst ref cell nets
        lassign $height($cell) bottom top width
        place $cell $x [expr {$ceiling - $top}]
        identify $ref
        foreach pin $pins($cell) net $nets {lappend ends [list $net [expr {$x + [lindex $pin 1]}]]}
        set x [expr {$x + $width + 1.5}]
    }

    set span {}
    foreach end $ends {dict lappend span {*}$end}
    set track [pack $span]
    set base [expr {$ceiling + 1.0}]
    foreach end $ends {
        lassign $end net ex
        set y [expr {$base + [dict get $track $net] * 0.5}]
        rect metal4 [expr {$ex - 0.13}] [expr {$ceiling - 0.26}] [expr {$ex + 0.13}] [expr {$y + 0.15}]
        via via4 $ex $y
    }
    dict for {net xs} $span {
        lassign [reach $xs] x1 x2
        set y [expr {$base + [dict get $track $net] * 0.5}]
        rect metal5 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
        if {[lsearch $ports $net] >= 0} {
            box values [grid $x1] [grid [expr {$y - 0.1}]] [grid [expr {$x1 + 0.3}]] [grid [expr {$y + 0.1}]]
            label $net c metal5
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
        [list M10$k $n 3 0.13 2 nx$k $d vss] [list Mdis$k $n 1 0.13 1 a$k ckn$k vss] \
        [list M4$k $n 0.5 0.13 1 $out x$k vss] [list M3$k $n 1.5 0.13 1 $out ckn$k vss] \
        [list M8$k $p 0.7 0.13 1 x$k $ckb vdd] [list M7$k $p 0.7 0.13 1 x$k $d vdd] \
        [list M5$k $p 2 0.13 1 ckn$k $cka vdd] [list M1$k $p 3 0.13 2 a$k ckn$k vdd] \
        [list M2$k $p 3 0.13 2 $out x$k a$k] "|"]
    return [expr {$flip ? [concat [lrange [lreverse $devices] 1 end] "|"] : $devices}]
}

# Each stack's inner node, and the output of both stacks, sit on neighbouring columns
# so that the pull-up charges as little wire as it can.
proc nor2 {a b out top bottom} {
    set n sg13_lv_nmos
    set p sg13_lv_pmos
    set up {2.2 0.13 1}
    set down {1.98 0.13 1}
    return [list \
        [list M$a$top $p {*}$up vdd $a $top] [list M$b$top $p {*}$up $top $b $out] \
        [list M$a$bottom $p {*}$up $out $a $bottom] [list M$b$bottom $p {*}$up $bottom $b vdd] \
        [list M${a}n $n {*}$down vss $a $out] [list M${b}n $n {*}$down $out $b vss] "|"]
}

# The merge's NAND sits in the middle of the pre-driver's cluster, and the four
# clock phases run the whole row, so every pulse line, NOR output and phase sees
# the same wire.
proc mux {name} {
    set n sg13_lv_nmos
    set p sg13_lv_pmos
    set middle [list \
        [list MN1 $n 2.5 0.13 2 mid out vss] \
        [list M15 $n 2 0.13 1 out n01 s0] [list M16 $n 2 0.13 1 s0 n23 vss] \
        [list M17 $n 2 0.13 1 out n23 s1] [list M18 $n 2 0.13 1 s1 n01 vss] \
        [list MN2 $n 11.4 0.13 6 drive mid vss] \
        [list MP1 $p 5 0.13 3 mid out vdd] \
        [list M13 $p 4 0.13 2 out n01 vdd] [list M14 $p 4 0.13 2 out n23 vdd] \
        [list MP2 $p 22.83 0.13 12 drive mid vdd] "|"]
    set devices [concat \
        [pgen 0 d0 ck0 ck90 p0 0] [nor2 p0 p1 n01 s01t s01u] [pgen 1 d1 ck90 ck180 p1 1] \
        $middle \
        [pgen 2 d2 ck180 ck270 p2 0] [nor2 p2 p3 n23 s23t s23u] [pgen 3 d3 ck270 ck0 p3 1]]
    leaf $name {d0 d1 d2 d3 ck0 ck90 ck180 ck270 drive vdd vss} $devices {ck0 ck90 ck180 ck270}
}

mux tx_mux

set inverters {}
foreach k {0 1 2 3 4} {
    lappend inverters [list MN$k sg13_lv_nmos 0.15 0.13 1 zpd${k}_n zpd$k vss] \
        [list MP$k sg13_lv_pmos 0.3 0.13 1 zpd${k}_n zpd$k vdd] "|"
}
leaf tx_zinv {zpd0 zpd1 zpd2 zpd3 zpd4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd vss} $inverters

# ONE SIDE: LAST-STAGE GATES AND BOTH LEGS, BIT BY BIT
# tx_gates_l and the two tx_leg8 of a pad, drawn as one leaf so that each leg gate
# sits beside the gates that drive it. Sizes {w l nf} as in the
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

proc side {name} {
    global bits
    set n sg13_lv_nmos
    set p sg13_lv_pmos
    set devices {}
    foreach {b up down nu eu nd hd pu hu ed pd ln lp r} $bits {
        lappend devices \
            [list MND$b $n {*}$nd down$b drive vss] [list MHD$b $n {*}$hd down$b $down vss] \
            [list MNU$b $n {*}$nu up$b drive su$b] [list MEU$b $n {*}$eu su$b $up vss] \
            [list MNA$b $n {*}$ln ta$b down$b vss] [list MNB$b $n {*}$ln tb$b down$b vss] \
            [list MPU$b $p {*}$pu up$b drive vdd] [list MHU$b $p {*}$hu up$b $up vdd] \
            [list MPA$b $p {*}$lp ta$b up$b vdd] [list MPB$b $p {*}$lp tb$b up$b vdd] \
            [list MED$b $p {*}$ed sd$b $down vdd] [list MPD$b $p {*}$pd down$b drive sd$b] \
            [list RA$b rppd {*}$r pad ta$b] [list RB$b rppd {*}$r pad tb$b] "|"
    }
    leaf $name {drive zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n pad vdd vss} $devices
}

side tx_side

# TOP
# The 4:1 stages and the enable inverters in the middle, so that the clock phases
# stay short, each side beside its own stage.
segment tx_seg_t {q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 zpu0 zpu1 zpu2 zpu3 zpu4
                  zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss} {
    {sidep tx_side {drivep zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n padp vdd vss}}
    {muxp tx_mux {q0 q1 q2 q3 ck0 ck90 ck180 ck270 drivep vdd vss}}
    {zinv tx_zinv {zpd0 zpd1 zpd2 zpd3 zpd4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd vss}}
    {muxn tx_mux {qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 driven vdd vss}}
    {siden tx_side {driven zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n padn vdd vss}}
}

writeall force
gds write tx_seg_t.gds
quit -noprompt
