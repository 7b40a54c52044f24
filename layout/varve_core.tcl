# varve_core: device rows, metal-2 tracks, metal-3 spines and the 10 pF MIM on vref

# Cells are {name kind w l nf gates columns}. w is the width of one finger, gates is
# one net or one net per finger, and columns lists the nf+1 diffusion strips from the
# left. A cell named dummy has every terminal on its rail. Rows run from the bottom
# up, each a kind (n, or p for pMOS) and groups of {well cells}; pMOS groups with a
# well other than vdd get a well of their own.

set kinds {n nfet_01v8 nl nfet_01v8_lvt p pfet_01v8}
set ports {vdd vss vref vctat vptat1 pg gate0 gate1 gate2 gate3 gate4 gate5}

# trim array: the unit, then the members that share it (units, gate, drain, source)
set unit {nl 4.8 2.4 2}
set members {
    {d1   8  vptat1 n_d1 n_s1}
    {seg0 1  vptat1 n_d1 t_seg0}
    {seg1 2  vptat1 n_d1 t_seg1}
    {seg2 4  vptat1 n_d1 t_seg2}
    {seg3 8  vptat1 n_d1 t_seg3}
    {seg4 16 vptat1 n_d1 t_seg4}
    {seg5 32 vptat1 n_d1 t_seg5}
    {d2   4  vref   vref n_s2}
}
set array_rows 5

# segment switches: name kind w l gate drain source
set switches {
    {xs0 n 1 0.5 gate0 t_seg0 n_s1}
    {xs1 n 1 0.5 gate1 t_seg1 n_s1}
    {xs2 n 1 0.5 gate2 t_seg2 n_s1}
    {xs3 n 1 0.5 gate3 t_seg3 n_s1}
    {xs4 n 1 0.5 gate4 t_seg4 n_s1}
    {xs5 n 1 0.5 gate5 t_seg5 n_s1}
}

# nMOS rows, bottom up, above the trim array. The nMOS segment switches take the
# place of SWITCHES, and pMOS ones fill the last pMOS row (PULLUPS), which is left
# out while empty. Rows 6 to 8 hold the first stage's mirror as a cross, M2 in the
# middle of four M1 units.
set nmos_rows {
    {n {{vss {
        {dummy nl 1 2 1}
        {xd34_2 nl 1 2 6 {n_g3 n_g3 n_g4 n_g4 n_g3 n_g3} {n_tail n_s1 n_tail n_s2 n_tail n_s1 n_tail}}
        {dummy nl 1 2 1}
        {dummy n 1 8 1}
        {xf34_2 n 1 8 6 {n_p5 n_p6 n_p6 n_p5 n_p5 n_p6} {n_g3 vdd n_g4 vdd n_g3 vdd n_g4}}
        {dummy n 1 8 1}
        {dummy n 5 1 1}
        {xd56_1 n 5 1 16 {p_s1 p_s1 p_s1 p_s1 p_s1 p_s1 p_s1 p_s2 p_s2 p_s1 p_s1 p_s1 p_s1 p_s1 p_s1 p_s1}
            {p_g3 vdd p_g3 vdd p_g3 vdd p_g3 vdd p_g4 vdd p_g3 vdd p_g3 vdd p_g3 vdd p_g3}}
        {dummy n 5 1 1}
        {xmleak n 2 1 1 vss {u_hold vss}}
        {xmhold n 5 5 1 u_hold {vss vss}}
    }}}}
    {n {{vss {
        {dummy n 0.5 8 1}
        {xk34_2 n 0.5 8 2 ng {n_g3 vss n_g4}}
        {dummy n 0.5 8 1}
        {xt_2 n 1 8 2 ng {n_tail vss n_tail}}
        {xdc_2 nl 1.5 1.5 1 n_p5 {n_m1 n_d1}}
        {xmng n 1 8 1 ng {ng vss}}
        SWITCHES
    }}}}
    {n {{vss {
        {dummy n 4 8 1}
        {xmn2a n 4 8 1 vctat {vctat vss}}
        {xmn1 n 4 8 2 vctat {vss b_n1 vss}}
        {xmn2b n 4 8 1 vctat {vss vctat}}
        {dummy n 4 8 1}
        {xmnd n 4 8 4 vctat {vss b_nd vss b_nd vss}}
        {xmnp n 4 8 2 vctat {vss pc vss}}
    }}}}
    {n {{vss {
        {xmnn_e n 0.6 20 3 nc {b_mnn12 b_mnn13 b_mnn14 nc}}
        {dummy n 1 8 1}
        {xm34_1 n 1 8 2 ng {p_m3x vss p_m4x}}
        {dummy n 1 8 1}
        {xmnc1 n 1 8 1 nc {pg b_n1}}
        {xmncd n 1 8 1 nc {b_mrg b_nd}}
    }}}}
    {n {{vss {
        {xmnn_d n 0.6 20 3 nc {b_mnn9 b_mnn10 b_mnn11 b_mnn12}}
        {xc2_1 n 1 20 1 nc {vptat1 p_m2x}}
        {xc1_1 n 1 8 1 nc {p_m1 p_m1x}}
        {xc3_1 n 1 8 1 nc {p_g3 p_m3x}}
        {xc4_1 n 1 8 1 nc {p_g4 p_m4x}}
    }}}}
    {n {{vss {
        {xmnn_c n 0.6 20 3 nc {b_mnn6 b_mnn7 b_mnn8 b_mnn9}}
        {dummy n 1 20 1}
        {xm1a_1 n 1 20 1 p_m1 {p_m1x vss}}
        {dummy n 1 20 1}
    }}}}
    {n {{vss {
        {xmnn_b n 0.6 20 3 nc {b_mnn3 b_mnn4 b_mnn5 b_mnn6}}
        {xm1b_1 n 1 20 1 p_m1 {p_m1x vss}}
        {xm2_1 n 1 20 1 p_m1 {vss p_m2x}}
        {xm1c_1 n 1 20 1 p_m1 {vss p_m1x}}
    }}}}
    {n {{vss {
        {xmnn_a n 0.6 20 3 nc {vss b_mnn1 b_mnn2 b_mnn3}}
        {dummy n 1 20 1}
        {xm1d_1 n 1 20 1 p_m1 {p_m1x vss}}
        {dummy n 1 20 1}
    }}}}
}

# pMOS rows, bottom up. The first two have wells on their own sources: the second
# stage's D5 and D6 and the bias loop's MP2 around MP1, then the first stage's input
# pair and D3 with D4.
set pmos_rows {
    {p {
        {n_p5 {
            {dummy p 5 0.5 1}
            {xd5a_2 p 5 0.5 8 n_s1 {n_p5 vss n_p5 vss n_p5 vss n_p5 vss n_p5}}
        }}
        {n_p6 {
            {xd6_2 p 5 0.5 16 n_s2 {n_p6 vss n_p6 vss n_p6 vss n_p6 vss n_p6 vss n_p6 vss n_p6 vss n_p6 vss n_p6}}
        }}
        {n_p5 {
            {xd5b_2 p 5 0.5 8 n_s1 {n_p5 vss n_p5 vss n_p5 vss n_p5 vss n_p5}}
            {dummy p 5 0.5 1}
        }}
        {b_s2 {
            {dummy p 1 8 1}
            {xmp2a p 1 8 2 pg {b_s2 b_d2 b_s2}}
        }}
        {vdd {
            {xmp1 p 1 8 1 pg {vdd pg}}
        }}
        {b_s2 {
            {xmp2b p 1 8 2 pg {b_s2 b_d2 b_s2}}
            {dummy p 1 8 1}
        }}
    }}
    {p {
        {p_s1 {
            {dummy p 7 0.35 1}
            {xd1a_1 p 7 0.35 10 vctat {p_s1 p_m1 p_s1 p_m1 p_s1 p_m1 p_s1 p_m1 p_s1 p_m1 p_s1}}
        }}
        {p_s2 {
            {xd2_1 p 7 0.35 20 vptat1 {p_s2 vptat1 p_s2 vptat1 p_s2 vptat1 p_s2 vptat1 p_s2 vptat1 p_s2
                vptat1 p_s2 vptat1 p_s2 vptat1 p_s2 vptat1 p_s2 vptat1 p_s2}}
        }}
        {p_s1 {
            {xd1b_1 p 7 0.35 10 vctat {p_s1 p_m1 p_s1 p_m1 p_s1 p_m1 p_s1 p_m1 p_s1 p_m1 p_s1}}
            {dummy p 7 0.35 1}
        }}
        {p_tail {
            {dummy p 2.5 0.55 1}
            {xd34_1 p 2.5 0.55 4 {p_g3 p_g4 p_g4 p_g3} {p_s1 p_tail p_s2 p_tail p_s1}}
            {dummy p 2.5 0.55 1}
        }}
        {vdd {
            {dummy p 2 1 1}
            {xm12_2 p 2 1 10 n_m1 {vdd n_m2x vdd n_m2x vdd n_m1x vdd n_m2x vdd n_m2x vdd}}
            {dummy p 2 1 1}
            {xc1_2 p 2 4 1 pc {n_m1 n_m1x}}
            {xc2_2 p 4 4 2 pc {n_m2x vref n_m2x}}
            {xc3_2 p 2 4 1 pc {n_p5 n_m3x}}
            {xc4_2 p 2 4 1 pc {n_p6 n_m4x}}
            {xmpc2 p 4 8 4 pc {b_d2 vctat b_d2 vctat b_d2}}
        }}
    }}
    {p {{vdd {
        {xmr_a p 0.42 20 6 b_mrg {vdd b_mr1 b_mr2 b_mr3 b_mr4 b_mr5 b_mr6}}
    }}}}
    {p {{vdd {
        {xmr_b p 0.42 20 5 b_mrg {b_mr6 b_mr7 b_mr8 b_mr9 b_mr10 b_s2}}
        {xminject p 0.42 20 1 u_hold {vctat vdd}}
    }}}}
    {p {{vdd {
        {xmpd_a p 0.42 20 6 b_mrg {vdd b_mpd1 b_mpd2 b_mpd3 b_mpd4 b_mpd5 b_mpd6}}
    }}}}
    {p {{vdd {
        {xmpd_b p 0.42 20 4 b_mrg {b_mpd6 b_mpd7 b_mpd8 b_mpd9 b_mrg}}
        {xmpp11 p 1 10 1 pc {b_mpp10 pc}}
        {xmpn11 p 1 10 1 pc {b_mpn10 nc}}
    }}}}
    {p {{vdd {
        {xmpp_a p 1 20 6 pc {vdd b_mpp1 b_mpp2 b_mpp3 b_mpp4 b_mpp5 b_mpp6}}
    }}}}
    {p {{vdd {
        {xmpp_b p 1 20 4 pc {b_mpp6 b_mpp7 b_mpp8 b_mpp9 b_mpp10}}
        {xmpg p 1 8 1 pg {vdd b_ngs}}
        {xmpcg p 1 8 1 pc {b_ngs ng}}
        {xmsense p 1 8 1 pg {vdd u_hold}}
        {xt_1 p 1 8 1 pg {vdd p_tail}}
    }}}}
    {p {{vdd {
        {xmpn_a p 1 20 6 pc {vdd b_mpn1 b_mpn2 b_mpn3 b_mpn4 b_mpn5 b_mpn6}}
    }}}}
    {p {{vdd {
        {xmpn_b p 1 20 4 pc {b_mpn6 b_mpn7 b_mpn8 b_mpn9 b_mpn10}}
        {dummy p 1 8 1}
        {xm34_2 p 1 8 2 pg {n_m3x vdd n_m4x}}
        {dummy p 1 8 1}
    }}}}
    {p {{vdd {
        PULLUPS
    }}}}
}

# geometry helpers

# Magic's internal unit here is 5 nm
proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# One kit device, drawn once and measured: diffusion edges, diffusion strip centres
# and the gate contact band, all relative to the cell origin.
proc device {kind w l nf} {
    global kinds devices
    set key [list $kind $w $l $nf]
    if {[info exists devices($key)]} {
        return $devices($key)
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__[dict get $kinds $kind] \
        w $w l $l nf $nf guard 0 topc 1 botc 0]
    load $cell -silent
    box values -100000 -100000 100000 100000
    select area [expr {$kind eq "p" ? "pdiffc" : "ndiffc"}]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    box values -100000 -100000 100000 100000
    select area polycont
    lassign [select bbox] - g1 - g2
    select clear
    load $::top -silent

    foreach name {x1 y1 x2 y2 g1 g2} {
        set $name [expr {[set $name] * 0.005}]
    }
    set pitch [expr {($x2 - $x1 - 0.17) / $nf}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$x1 + 0.085 + $i * $pitch}]
    }
    set devices($key) [dict create cell $cell w $w l $l nf $nf columns $columns \
        left [expr {$x1 - 0.06}] right [expr {$x2 + 0.06}] \
        bottom [expr {$y1 - 0.06}] top [expr {$y2 + 0.06}] \
        gbot [expr {$g1 - 0.03}] gtop [expr {$g2 + 0.03}]]
    return $devices($key)
}

# Trim array: the members' units on a grid, each member spread about the centre.
# Positions pair up through the centre and are taken nearest first; each member
# takes its pairs at even steps of that order, so a large segment reaches both the
# middle and the edges. Rows are weighted 1.2 for their pitch against the columns'.
proc trim_array {} {
    global unit members array_rows
    lassign $unit kind w l nf
    set total 0
    foreach member $members {
        incr total [lindex $member 1]
    }
    set rows $array_rows
    set columns [expr {($total + $rows - 1) / $rows}]

    set pairs {}
    set middle {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set index [expr {$r * $columns + $c}]
            set opposite [expr {$rows * $columns - 1 - $index}]
            set here [list $r $c]
            if {$index == $opposite} {
                set middle $here
            } elseif {$index < $opposite} {
                set mirror [list [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]
                set distance [expr {hypot(($r - ($rows - 1) / 2.0) * 1.2, $c - ($columns - 1) / 2.0)}]
                lappend pairs [list $distance $here $mirror]
            }
        }
    }
    set pairs [lsort -real -index 0 $pairs]

    set tokens {}
    set singles {}
    foreach member $members {
        lassign $member name count
        set half [expr {$count / 2}]
        for {set i 0} {$i < $half} {incr i} {
            lappend tokens [list [expr {($i + 0.5) / $half}] $name]
        }
        if {$count % 2} {
            lappend singles $name
        }
    }
    set tokens [lsort -real -index 0 $tokens]

    foreach token $tokens pair [lrange $pairs 0 [expr {[llength $tokens] - 1}]] {
        set name [lindex $token 1]
        set slot([lindex $pair 1]) $name
        set slot([lindex $pair 2]) $name
    }
    set free {}
    if {$middle ne ""} {
        lappend free $middle
    }
    foreach pair [lrange $pairs [llength $tokens] end] {
        lappend free [lindex $pair 1] [lindex $pair 2]
    }
    foreach name $singles place [lrange $free 0 [expr {[llength $singles] - 1}]] {
        set slot($place) $name
    }

    foreach member $members {
        lassign $member name count gate drain source
        set nets($name) [list $gate $drain $source]
        set used($name) 0
    }
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set cells [list [list dummy $kind $w $l $nf]]
        for {set c 0} {$c < $columns} {incr c} {
            if {![info exists slot([list $r $c])]} {
                lappend cells [list dummy $kind $w $l $nf]
                continue
            }
            set name $slot([list $r $c])
            lassign $nets($name) gate drain source
            set strips {}
            for {set i 0} {$i <= $nf} {incr i} {
                lappend strips [expr {$i % 2 ? $drain : $source}]
            }
            lappend cells [list x${name}_[incr used($name)] $kind $w $l $nf $gate $strips]
        }
        lappend cells [list dummy $kind $w $l $nf]
        lappend result [list n [list [list vss $cells]]]
    }
    return $result
}

# Every pin of the rows: diffusion strips, gate runs and dummy ties, with the rows'
# cells placed from the left. Heights are relative to the diffusion bottom.
proc plan_rows {} {
    global rows plan count ports
    set count [dict create]
    foreach port $ports {
        dict incr count $port
    }
    set dummies 0
    for {set r 0} {$r < [llength $rows]} {incr r} {
        lassign [lindex $rows $r] kind groups
        set islands 0
        set x 0.0
        set last ""
        set cells {}
        set strips {}
        set gates {}
        set ties {}
        set wells {}
        set gtop 0.0
        for {set g 0} {$g < [llength $groups]} {incr g} {
            lassign [lindex $groups $g] well members
            dict incr count $well
            if {$kind eq "p" && $well ne "vdd"} {
                set islands 1
            }
            set left ""
            foreach cell $members {
                lassign $cell name ckind w l nf fingers columns
                set dev [device $ckind $w $l $nf]
                if {$name eq "dummy"} {
                    set name xdummy[incr dummies]
                    set fingers $well
                    set columns [lrepeat [expr {$nf + 1}] $well]
                }
                if {[llength $fingers] == 1} {
                    set fingers [lrepeat $nf $fingers]
                }
                if {$last ne ""} {
                    set x [expr {$x + ($last != $g && $kind eq "p" ? 2.0 : 0.6)}]
                }
                set last $g
                set ox [expr {$x - [dict get $dev left]}]
                if {$left eq ""} {
                    set left $x
                }
                set x [expr {$ox + [dict get $dev right]}]
                set bottom [dict get $dev bottom]
                set gb [expr {[dict get $dev gbot] - $bottom}]
                set gt [expr {[dict get $dev gtop] - $bottom}]
                set gtop [expr {max($gtop, $gt)}]
                set height [expr {[dict get $dev top] - $bottom}]
                lappend cells [list $name $dev $ox]

                set at {}
                foreach column [dict get $dev columns] net $columns {
                    lappend at [expr {$ox + $column}]
                    lappend strips [list $net [expr {$ox + $column}] $g $height]
                    dict incr count $net
                }
                set half [expr {$l / 2.0 - 0.02}]
                set runs {}
                for {set i 0} {$i < $nf} {incr i} {
                    if {$i > 0 && [lindex $fingers $i] eq [lindex $fingers $i-1]} {
                        lset runs end 2 $i
                    } else {
                        lappend runs [list [lindex $fingers $i] $i $i]
                    }
                }

                # A gate on one of its own strips (a diode, a dummy) is tied to it
                # over the strip's end; any other gate run goes to its track.
                foreach run $runs {
                    lassign $run net from to
                    set x1 [expr {([lindex $at $from] + [lindex $at $from+1]) / 2.0 - $half}]
                    set x2 [expr {([lindex $at $to] + [lindex $at $to+1]) / 2.0 + $half}]
                    set tied ""
                    for {set c $from} {$c <= $to + 1} {incr c} {
                        if {[lindex $columns $c] eq $net && ($c == 0 || $c == $nf || ($c > $from && $c <= $to))} {
                            set tied [lindex $at $c]
                            break
                        }
                    }
                    if {$tied ne ""} {
                        lappend ties [list $tied [expr {min($x1, $tied - 0.115)}] \
                            [expr {max($x2, $tied + 0.115)}] $gb $gt $height]
                    } else {
                        lappend gates [list $net [expr {($x1 + $x2) / 2.0}] $x1 $x2 $gb $gt]
                        dict incr count $net
                    }
                }
            }
            lappend wells [list $well $left $x]
        }
        if {$islands} {
            set kind pi
        }
        dict set plan $r [dict create kind $kind cells $cells strips $strips gates $gates \
            ties $ties wells $wells width $x gtop $gtop]
    }
}

proc rail_global {row g} {
    set wells [dict get $row wells]
    return [expr {$g == [llength $wells] - 1 && [lindex $wells $g 0] in {vdd vss}}]
}

# Tracks: one a net in each row, under the gates for diffusion strips and over them
# for gates. A strip on its group's rail needs none unless the net goes elsewhere.
proc plan_tracks {} {
    global plan count
    dict for {r row} $plan {
        set strip_nets {}
        set gate_nets {}
        foreach strip [dict get $row strips] {
            lassign $strip net x g
            set pins [dict get $count $net]
            if {$net eq [lindex [dict get $row wells] $g 0]} {
                if {[rail_global $row $g]} {
                    continue
                }
                set local 1
                foreach other [dict get $row strips] {
                    if {[lindex $other 0] eq $net && [lindex $other 2] == $g} {
                        incr local
                    }
                }
                if {$pins <= $local} {
                    continue
                }
            } elseif {$pins < 2} {
                continue
            }
            if {$net ni $strip_nets} {
                lappend strip_nets $net
            }
        }
        foreach gate [dict get $row gates] {
            set net [lindex $gate 0]
            if {[dict get $count $net] >= 2 && $net ni $gate_nets} {
                lappend gate_nets $net
            }
        }
        dict set plan $r strip_nets $strip_nets
        dict set plan $r gate_nets $gate_nets
    }
}

# Spacing between rows: pMOS rows of the vdd well share one well, an island well keeps
# 1.27 um from any other well.
proc gap {below above} {
    set pair [list $below $above]
    if {$pair eq {n n}} {
        return 0.3
    }
    if {$pair eq {p p}} {
        return 0.0
    }
    if {"pi" in $pair && "n" ni $pair} {
        return 1.6
    }
    return 0.8
}

# Row heights from the tracks. A strip track goes over the diffusion where every strip
# of its net is tall enough to take the via, and below it otherwise; the rail lies
# under the lowest.
proc stack_rows {} {
    global plan
    set y 0.0
    set previous ""
    dict for {r row} $plan {
        set kind [dict get $row kind]
        set room {}
        foreach net [dict get $row strip_nets] {
            set height 1e9
            foreach strip [dict get $row strips] {
                if {[lindex $strip 0] eq $net} {
                    set height [expr {min($height, [lindex $strip 3])}]
                }
            }
            lappend room [list $net $height]
        }
        set tracks {}
        set lowest ""
        set over 0
        set under 0
        foreach item [lsort -real -index 1 $room] {
            lassign $item net height
            if {0.15 + $over * 0.46 <= $height - 0.11} {
                dict set tracks $net [expr {0.15 + $over * 0.46}]
                incr over
            } else {
                set lowest [expr {-0.31 - $under * 0.46}]
                dict set tracks $net $lowest
                incr under
            }
        }
        set rail [expr {$lowest eq "" ? -0.5 : $lowest - 0.46}]
        set bottom [expr {$rail - 0.35}]
        set gtop [dict get $row gtop]
        set top [expr {$gtop + 0.1}]
        set gtracks {}
        set j 0
        foreach net [dict get $row gate_nets] {
            set ty [expr {$gtop + 0.3 + $j * 0.46}]
            dict set gtracks $net $ty
            set top [expr {$ty + 0.15}]
            incr j
        }

        if {$previous ne ""} {
            set y [expr {$y + [gap $previous $kind]}]
        }
        set y0 [expr {$y - $bottom}]
        set y [expr {$y0 + $top}]
        set previous $kind
        dict for {net ty} $tracks {
            dict set tracks $net [expr {$y0 + $ty}]
        }
        dict for {net ty} $gtracks {
            dict set gtracks $net [expr {$y0 + $ty}]
        }
        dict set plan $r y0 $y0
        dict set plan $r rail [expr {$y0 + $rail}]
        dict set plan $r bottom [expr {$y0 + $bottom}]
        dict set plan $r top $y
        dict set plan $r tracks $tracks
        dict set plan $r gtracks $gtracks
    }
    return $y
}

proc tap {kind x1 x2 y} {
    set diff [expr {$kind eq "n" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    rect $diff $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

proc reach {key x} {
    global spans
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] x1 x2
        dict set spans $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}

# A kit cell with its origin at x y
proc place {name dev x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell [dict get $dev cell] child 0 0
    identify $name
}

# A metal-1 drop at x from y1 to y2, with a via to the track at y if one is given
proc drop {x y1 y2 {y ""}} {
    rect m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
    if {$y ne ""} {
        via1 $x $y
    }
}

# Cells, drops to the tracks, gate runs, gate ties, taps and wells
proc draw_rows {} {
    global plan spans rails
    set spans [dict create]
    set rails {}
    dict for {r row} $plan {
        set y0 [dict get $row y0]
        set yr [dict get $row rail]
        set kind [dict get $row kind]
        set wells [dict get $row wells]
        foreach cell [dict get $row cells] {
            lassign $cell name dev ox
            place $name $dev $ox [expr {$y0 - [dict get $dev bottom]}]
        }

        foreach strip [dict get $row strips] {
            lassign $strip net x g
            set ends {}
            set ty ""
            if {[dict exists $row tracks $net]} {
                set ty [dict get $row tracks $net]
                lappend ends $ty
                reach [list $r tracks $net] $x
            }
            if {$net eq [lindex $wells $g 0]} {
                lappend ends $yr
            }
            if {$ends ne ""} {
                drop $x [expr {min($y0 + 0.1, [tcl::mathfunc::min {*}$ends])}] [expr {$y0 + 0.1}] $ty
            }
        }

        foreach gate [dict get $row gates] {
            lassign $gate net xs x1 x2 gb gt
            rect m1 $x1 [expr {$y0 + $gb}] $x2 [expr {$y0 + $gt}]
            if {[dict exists $row gtracks $net]} {
                set ty [dict get $row gtracks $net]
                drop $xs [expr {$y0 + $gb}] $ty $ty
                reach [list $r gtracks $net] $xs
            }
        }

        foreach tie [dict get $row ties] {
            lassign $tie xc x1 x2 gb gt height
            rect m1 $x1 [expr {$y0 + $gb}] $x2 [expr {$y0 + $gt}]
            drop $xc [expr {$y0 + $height - 0.1}] [expr {$y0 + $gt}]
        }

        for {set g 0} {$g < [llength $wells]} {incr g} {
            lassign [lindex $wells $g] well x1 x2
            tap $kind $x1 $x2 $yr
            rect m1 $x1 [expr {$yr - 0.15}] $x2 [expr {$yr + 0.15}]
            if {[rail_global $row $g]} {
                lappend rails [list $well $x2 $yr]
            }
            if {$kind eq "pi"} {
                rect nwell [expr {$x1 - 0.3}] [dict get $row bottom] [expr {$x2 + 0.3}] \
                    [expr {$y0 + [dict get $row gtop] + 0.2}]
            }
        }
        if {$kind eq "p"} {
            rect nwell -0.3 [dict get $row bottom] [expr {[dict get $row width] + 0.3}] [dict get $row top]
        }
    }
}

# Spines: a metal-3 line for each net with tracks in more than one place, right of the
# rows. Lines that do not overlap in height share a column; vss takes the first, next
# to the MIM's bottom plate.
proc draw_spines {x0 extra} {
    global plan spans rails ports
    set heights $extra
    dict for {key span} $spans {
        lassign $key r zone net
        dict lappend heights $net [dict get $plan $r $zone $net]
    }
    foreach rail $rails {
        dict lappend heights [lindex $rail 0] [lindex $rail 2]
    }

    set lines {}
    dict for {net ys} $heights {
        if {[llength $ys] > 1 || $net in $ports} {
            lappend lines [list $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
        }
    }
    set lines [lsort -real -index 1 $lines]
    set index [lsearch -index 0 $lines vss]
    set lines [linsert [lreplace $lines $index $index] 0 [lindex $lines $index]]
    set ends {}
    set spine [dict create]
    foreach line $lines {
        lassign $line net y1 y2
        set column [llength $ends]
        for {set k 1} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 1.0 < $y1} {
                set column $k
                break
            }
        }
        if {$column == [llength $ends]} {
            lappend ends $y2
        } else {
            lset ends $column $y2
        }
        set x [expr {$x0 + $column * 0.7}]
        dict set spine $net $x
        set mid [expr {($y1 + $y2) / 2.0}]
        rect m3 [expr {$x - 0.2}] [expr {min($y1 - 0.25, $mid - 0.4)}] \
            [expr {$x + 0.2}] [expr {max($y2 + 0.25, $mid + 0.4)}]
        if {$net in $ports} {
            rect m3 [expr {$x - 0.2}] [expr {$mid - 0.2}] [expr {$x + 0.2}] [expr {$mid + 0.2}]
            label $net c metal3
        }
    }

    dict for {key span} $spans {
        lassign $key r zone net
        lassign $span x1 x2
        set ty [dict get $plan $r $zone $net]
        set x2 [expr {$x2 + 0.2}]
        if {[dict exists $spine $net]} {
            set xs [dict get $spine $net]
            set x2 [expr {max($x2, $xs + 0.25)}]
            via2 $xs $ty
        }
        rect m2 [expr {$x1 - 0.2}] [expr {$ty - 0.15}] $x2 [expr {$ty + 0.15}]
    }
    foreach rail $rails {
        lassign $rail net x y
        set xs [dict get $spine $net]
        rect m1 $x [expr {$y - 0.15}] [expr {$xs + 0.2}] [expr {$y + 0.15}]
        via1 $xs $y
        rect m2 [expr {$xs - 0.2}] [expr {$y - 0.15}] [expr {$xs + 0.2}] [expr {$y + 0.15}]
        via2 $xs $y
    }
    return $spine
}

# The 10 pF MIM with its bottom plate's lower left corner at x y. Returns the capm box.
proc place_mim {x y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 71 l 71]
    load $cell -silent
    box values -100000 -100000 100000 100000
    select area metal3
    lassign [select bbox] m1 m2
    select clear
    box values -100000 -100000 100000 100000
    select area mimcap
    set capm [select bbox]
    select clear
    load $::top -silent
    set ox [expr {$x - $m1 * 0.005}]
    set oy [expr {$y - $m2 * 0.005}]
    box values [grid $ox] [grid $oy] [grid $ox] [grid $oy]
    getcell $cell child 0 0
    identify xcref
    lassign $capm c1 c2 c3 c4
    return [list [expr {$ox + $c1 * 0.005}] [expr {$oy + $c2 * 0.005}] \
        [expr {$ox + $c3 * 0.005}] [expr {$oy + $c4 * 0.005}]]
}

# The switches of the list as cells, nMOS for the SWITCHES row and pMOS for PULLUPS
proc switch_cells {pmos} {
    global switches
    set cells {}
    foreach switch $switches {
        lassign $switch name kind w l gate drain source
        if {($kind eq "p") == $pmos} {
            lappend cells [list $name $kind $w $l 1 $gate [list $drain $source]]
        }
    }
    return $cells
}

# build

set top varve_core
file delete $top.mag
load $top -silent
snap internal

set rows [trim_array]
foreach row [concat [string map [list SWITCHES [switch_cells 0]] $nmos_rows] \
        [string map [list PULLUPS [switch_cells 1]] $pmos_rows]] {
    if {[llength [lindex $row 1 0 1]] > 0} {
        lappend rows $row
    }
}
plan_rows
plan_tracks
set height [stack_rows]
draw_rows

set width 0
dict for {r row} $plan {
    set width [expr {max($width, [dict get $row width])}]
}
set capm [place_mim 0.5 [expr {($height - 73) / 2.0}]]
lassign $capm c1 c2 c3 c4
set spine [draw_spines [expr {max($width, $c3 + 1.6) + 1.2}] \
    [dict create vss [list [expr {($c2 + $c4) / 2.0}]] vref [list [expr {$c4 + 2.75}]]]]

# MIM plates: the bottom plate straight to the vss spine, the top plate over the
# capacitor's upper edge to the vref spine, clear of the bottom plate's contact
set xs [dict get $spine vss]
set ym [expr {($c2 + $c4) / 2.0}]
rect m3 [expr {$c3 - 1.0}] [expr {$ym - 1.25}] [expr {$xs + 0.2}] [expr {$ym + 1.25}]
set xs [dict get $spine vref]
rect m4 [expr {$c1 + 2.0}] [expr {$c4 - 3.0}] [expr {$c1 + 4.0}] [expr {$c4 + 3.5}]
rect m4 [expr {$c1 + 2.0}] [expr {$c4 + 2.0}] [expr {$xs + 0.3}] [expr {$c4 + 3.5}]
rect via3 [expr {$xs - 0.16}] [expr {$c4 + 2.59}] [expr {$xs + 0.16}] [expr {$c4 + 2.91}]

select top cell
puts "varve_core: [format %.2f [expr {[lindex [box values] 2] * 0.005}]] x [format %.2f [expr {[lindex [box values] 3] * 0.005}]] um, [llength $rows] rows"
save $top
gds write $top.gds
quit -noprompt
