# varve_core: device rows, metal-2 tracks, metal-3 spines and the 10 pF MIM on vref

# Cells are {name kind w l nf gates columns}. w is the width of one finger, gates is
# one net or one net per finger, and columns lists the nf+1 diffusion strips from the
# left. A cell named dummy has every terminal on its rail. Rows run from the bottom
# up, each a kind (n, or p for pMOS) and groups of {well cells}. A pMOS group with a
# well other than vdd, or any group in an nMOS row whose well is not vss, gets a well
# of its own.

set kinds {n nfet_01v8 nl nfet_01v8_lvt p pfet_01v8}
set ports {vdd vss vref vctat vptat1 pg gate0 gate1 gate2 gate3 gate4 gate5}

# trim array: the unit, then the members that share it (units, gate, drain, source)
set unit {nl 4.8 2.4 2}
set members {
    {d1   8  vptat1 n_d1 n_s1}
    {seg0 1  vptat1 t_u0 t_l0}
    {seg1 2  vptat1 t_u1 t_l1}
    {seg2 4  vptat1 t_u2 t_l2}
    {seg3 8  vptat1 t_u3 t_l3}
    {seg4 16 vptat1 t_u4 t_l4}
    {seg5 32 vptat1 t_u5 t_l5}
    {d2   1  vref   vref n_s2}
}
set array_rows 5

# segment switches and island pull-ups: name kind w l gate drain source
set switches {
    {xsd0 n 1 0.5 gate0 n_d1 t_u0}
    {xss0 n 1 0.5 gate0 t_l0 n_s1}
    {xsd1 n 1 0.5 gate1 n_d1 t_u1}
    {xss1 n 1 0.5 gate1 t_l1 n_s1}
    {xsd2 n 1 0.5 gate2 n_d1 t_u2}
    {xss2 n 1 0.5 gate2 t_l2 n_s1}
    {xsd3 n 1 0.5 gate3 n_d1 t_u3}
    {xss3 n 1 0.5 gate3 t_l3 n_s1}
    {xsd4 n 1 0.5 gate4 n_d1 t_u4}
    {xss4 n 1 0.5 gate4 t_l4 n_s1}
    {xsd5 n 1 0.5 gate5 n_d1 t_u5}
    {xss5 n 1 0.5 gate5 t_l5 n_s1}
    {xpd0 p 0.42 0.15 gate0 t_u0 n_clamp}
    {xps0 p 0.42 0.15 gate0 t_l0 n_clamp}
    {xpd1 p 0.42 0.15 gate1 t_u1 n_clamp}
    {xps1 p 0.42 0.15 gate1 t_l1 n_clamp}
    {xpd2 p 0.42 0.15 gate2 t_u2 n_clamp}
    {xps2 p 0.42 0.15 gate2 t_l2 n_clamp}
    {xpd3 p 0.42 0.15 gate3 t_u3 n_clamp}
    {xps3 p 0.42 0.15 gate3 t_l3 n_clamp}
    {xpd4 p 0.42 0.15 gate4 t_u4 n_clamp}
    {xps4 p 0.42 0.15 gate4 t_l4 n_clamp}
    {xpd5 p 0.42 0.15 gate5 t_u5 n_clamp}
    {xps5 p 0.42 0.15 gate5 t_l5 n_clamp}
}

# nMOS rows, bottom up, above the trim array. The bias loop's 8/8 devices stand in row
# 2 as single 8 um fingers, MN1 beside MN2, because split fingers fall in another model
# bin. The followers and the second stage's sinks form a 3 x 3 square over rows 3 to 5,
# each follower once in every row and column. M3 against M4 of the first stage is a
# 2 x 2 cross over rows 3 and 4, and its mirror a cross over the last three rows, M2 in
# the middle of four M1 units with dummies at both ends of the middle row.
set nmos_rows {
    {n {{vss {
        {dummy nl 1 2.1 1}
        {xd34a_2 nl 1 2.1 2 {n_g3 n_g4} {n_s1 n_tail n_s2}}
        {xd34b_2 nl 1 2.1 2 n_g3 {n_tail n_s1 n_tail}}
        {xd4_2 nl 1 2.1 1 n_g4 {n_tail n_s2}}
        {xd34c_2 nl 1 2.1 2 n_g3 {n_tail n_s1 n_tail}}
        {xd34d_2 nl 1 2.1 2 {n_g4 n_g3} {n_s2 n_tail n_s1}}
        {dummy nl 1 2.1 1}
        {xt_2 n 1 8 3 ng {n_tail vss n_tail vss}}
        {xdc_2 nl 2.25 1.5 1 n_p5 {n_m1 n_d1}}
        {xmng n 1 8 1 ng {ng vss}}
    }}}}
    {n {{vss {
        {dummy n 8 8 1}
        {xmnp n 8 8 1 vctat {pc vss}}
        {xmnda n 8 8 1 vctat {b_nd vss}}
        {xmn1 n 8 8 1 vctat {b_n1 vss}}
        {xmn2 n 8 8 1 vctat {vss vctat}}
        {xmndb n 8 8 1 vctat {vss b_nd}}
        {dummy n 8 8 1}
        {dummy n 5 1 1}
        {xd56_1 n 5 1 16 {p_s1 p_s1 p_s1 p_s1 p_s1 p_s1 p_s1 p_s2 p_s2 p_s1 p_s1 p_s1 p_s1 p_s1 p_s1 p_s1}
            {p_g3 vdd p_g3 vdd p_g3 vdd p_g3 vdd p_g4 vdd p_g3 vdd p_g3 vdd p_g3 vdd p_g3}}
        {dummy n 5 1 1}
        {xmsense n 1 8 2 {nc ng} {u_hold u_sense vss}}
        {xminject nl 1 4 1 u_hold {vdd vctat}}
        {xmleak nl 2 0.5 1 u_hold {vdd u_hold}}
    }}}}
    {n {{vss {
        {xf3a n 1 8 1 n_p5 {vdd n_g3}}
        {xk3 n 0.5 8 1 ng {n_g3 vss}}
        {xf4a n 1 8 1 n_p6 {vdd n_g4}}
        {xm34a_1 n 1 16 2 ng {p_m3x vss p_m4x}}
        {xc1_1 n 1 8 1 nc {p_m1 p_m1x}}
        {xc3_1 n 1 8 1 nc {p_g3 p_m3x}}
        {xc4_1 n 1 8 1 nc {p_g4 p_m4x}}
        {xc2_1 n 1 20 1 nc {vptat1 p_m2x}}
    }}}}
    {n {{vss {
        {xk4 n 0.5 8 1 ng {n_g4 vss}}
        {xf4b n 1 8 1 n_p6 {vdd n_g4}}
        {xf3b n 1 8 1 n_p5 {vdd n_g3}}
        {xm34b_1 n 1 16 2 ng {p_m4x vss p_m3x}}
        {xmnc1 n 1 8 1 nc {pg b_n1}}
        {xmncd n 1 8 1 nc {b_mrg b_nd}}
        {xmnn_a n 0.6 20 1 nc {vss b_mnn1}}
    }}}}
    {n {{vss {
        {xf4c n 1 8 1 n_p6 {vdd n_g4}}
        {xf3c n 1 8 1 n_p5 {vdd n_g3}}
        {dummy n 1 8 1}
        {xmnn_b n 0.6 20 4 nc {b_mnn1 b_mnn2 b_mnn3 b_mnn4 b_mnn5}}
    }}}}
    {n {{vss {
        {xmnn_c n 0.6 20 3 nc {b_mnn5 b_mnn6 b_mnn7 b_mnn8}}
        {xmnn_d n 0.6 20 3 nc {b_mnn8 b_mnn9 b_mnn10 b_mnn11}}
    }}}}
    {n {{vss {
        {xmnn_e n 0.6 20 1 nc {b_mnn11 b_mnn12}}
        {dummy n 1 20 1}
        {xm1a_1 n 1 20 1 p_m1 {p_m1x vss}}
        {dummy n 1 20 1}
        {xmnn_f n 0.6 20 1 nc {b_mnn12 b_mnn13}}
    }}}}
    {n {{vss {
        {dummy n 1 20 1}
        {xm1b_1 n 1 20 1 p_m1 {p_m1x vss}}
        {xm2_1 n 1 20 1 p_m1 {vss p_m2x}}
        {xm1c_1 n 1 20 1 p_m1 {vss p_m1x}}
        {dummy n 1 20 1}
    }}}}
    {n {{vss {
        {xmnn_g n 0.6 20 1 nc {b_mnn13 b_mnn14}}
        {dummy n 1 20 1}
        {xm1d_1 n 1 20 1 p_m1 {p_m1x vss}}
        {dummy n 1 20 1}
        {xmnn_h n 0.6 20 1 nc {b_mnn14 nc}}
    }}}}
}

# pMOS rows, bottom up. The first two have wells on their own sources: the second
# stage's D6 halves around D5, the first stage's input pair and D3 with D4, with the
# tall cascodes and the second stage's mirror beside them; then the bias loop's MP2
# around MP1. M3 against M4 of the second stage is a 2 x 2 cross over two rows of the
# bias chains.
set pmos_rows {
    {p {
        {n_p6 {
            {dummy p 16 0.5 1}
            {xd6a_2 p 16 0.5 2 n_s2 {n_p6 vss n_p6}}
        }}
        {n_p5 {
            {xd5_2 p 16 0.5 5 n_s1 {n_p5 vss n_p5 vss n_p5 vss}}
        }}
        {n_p6 {
            {xd6b_2 p 16 0.5 2 n_s2 {n_p6 vss n_p6}}
            {dummy p 16 0.5 1}
        }}
        {p_s1 {
            {dummy p 14 0.35 1}
            {xd1a_1 p 14 0.35 5 vctat {p_s1 p_m1 p_s1 p_m1 p_s1 p_m1}}
        }}
        {p_s2 {
            {xd2_1 p 14 0.35 10 vptat1 {p_s2 vptat1 p_s2 vptat1 p_s2 vptat1 p_s2 vptat1 p_s2 vptat1 p_s2}}
        }}
        {p_s1 {
            {xd1b_1 p 14 0.35 5 vctat {p_m1 p_s1 p_m1 p_s1 p_m1 p_s1}}
            {dummy p 14 0.35 1}
        }}
        {p_tail {
            {dummy p 5 1.1 1}
            {xd34_1 p 5 1.1 4 {p_g3 p_g4 p_g4 p_g3} {p_s1 p_tail p_s2 p_tail p_s1}}
            {dummy p 5 1.1 1}
        }}
        {u_hold {
            {xmhold p 16 1.5 1 vdd {u_hold u_hold}}
        }}
        {vdd {
            {xmpc2 p 16 8 1 pc {b_d2 vctat}}
            {xc2_2 p 12 4 1 pc {n_m2x vref}}
            {dummy p 2 1 1}
            {xm2a_2 p 2 1 2 n_m1 {n_m2x vdd n_m2x}}
            {xm2b_2 p 2 1 2 n_m1 {n_m2x vdd n_m2x}}
            {xm1a_2 p 2 1 1 n_m1 {vdd n_m1x}}
            {xm2c_2 p 2 1 2 n_m1 {n_m2x vdd n_m2x}}
            {xm1b_2 p 2 1 1 n_m1 {vdd n_m1x}}
            {xm2d_2 p 2 1 2 n_m1 {n_m2x vdd n_m2x}}
            {xm1c_2 p 2 1 1 n_m1 {n_m1x vdd}}
            {xm2e_2 p 2 1 2 n_m1 {n_m2x vdd n_m2x}}
            {xm2f_2 p 2 1 2 n_m1 {n_m2x vdd n_m2x}}
            {dummy p 2 1 1}
            {xc1_2 p 3 4 1 pc {n_m1 n_m1x}}
            {xc3_2 p 2 4 1 pc {n_p5 n_m3x}}
            {xc4_2 p 2 4 1 pc {n_p6 n_m4x}}
        }}
    }}
    {p {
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
        {vdd {
            {xmpg p 1 8 1 pg {vdd b_ngs}}
            {xmpcg p 1 8 1 pc {b_ngs ng}}
            {xt_1 p 1 8 1 pg {vdd p_tail}}
            {xmk p 1 8 1 pg {vdd n_mkx}}
            {xck p 2 4 1 pc {n_clamp n_mkx}}
            {xdk p 2 1 1 vss {vss n_clamp}}
        }}
    }}
    {p {{vdd {
        {xmr_a p 0.42 20 6 b_mrg {vdd b_mr1 b_mr2 b_mr3 b_mr4 b_mr5 b_mr6}}
    }}}}
    {p {{vdd {
        {xmr_b p 0.42 20 5 b_mrg {b_mr6 b_mr7 b_mr8 b_mr9 b_mr10 b_s2}}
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
        {xm34a_2 p 1 16 2 pg {n_m3x vdd n_m4x}}
    }}}}
    {p {{vdd {
        {xmpn_a p 1 20 6 pc {vdd b_mpn1 b_mpn2 b_mpn3 b_mpn4 b_mpn5 b_mpn6}}
    }}}}
    {p {{vdd {
        {xmpn_b p 1 20 4 pc {b_mpn6 b_mpn7 b_mpn8 b_mpn9 b_mpn10}}
        {xm34b_2 p 1 16 2 pg {n_m4x vdd n_m3x}}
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
# middle and the edges. Rows are weighted 1.5 for their pitch against the columns'.
# Each row ends in the nMOS switches of its bits, the top bits one a row and the
# lowest ones together on the first row.
proc trim_array {} {
    global unit members array_rows switches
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
                set distance [expr {hypot(($r - ($rows - 1) / 2.0) * 1.5, $c - ($columns - 1) / 2.0)}]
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

        # the switches of the bits that end on this row
        set gates {}
        foreach switch $switches {
            set gate [lindex $switch 4]
            set bit [string range $gate 4 end]
            if {max(0, $bit + $rows - 6) == $r && $gate ni $gates} {
                lappend gates $gate
            }
        }
        lappend cells {*}[switch_cells 0 $gates]

        # Pull-ups stand in a well at the row's start, filled with dummies to five cells
        # in every row, so the wells line up and merge from row to row. Their fingers
        # stay single, because the kit's cell puts the gate contacts of two 0.15 um
        # fingers on opposite sides.
        set pullups [switch_cells 1 $gates]
        while {[llength $pullups] < 5} {
            lappend pullups {dummy p 0.42 0.15 1}
        }
        lappend result [list n [list [list vdd $pullups] [list vss $cells]]]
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
        set tallest 0.0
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
                    set x [expr {$x + ($last != $g ? 2.0 : 0.6)}]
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
                set tallest [expr {max($tallest, $height)}]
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
            ties $ties wells $wells width $x gtop $gtop \
            tall [expr {$kind ne "n" && $tallest > 13.0}]]
    }
}

# A group's rail reaches the spine of its well directly where the spine lies over the
# group, or right of the row's last group.
proc rail_global {row g} {
    global rail_x
    set wells [dict get $row wells]
    lassign [lindex $wells $g] well x1 x2
    if {![dict exists $rail_x $well]} {
        return 0
    }
    set xs [dict get $rail_x $well]
    return [expr {$x1 + 0.3 <= $xs && ($xs + 0.3 <= $x2 || $g == [llength $wells] - 1)}]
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
        set top [expr {$gtop + ([dict get $row tall] ? 0.8 : 0.1)}]
        set gtracks {}
        set j 0
        foreach net [dict get $row gate_nets] {
            set ty [expr {$gtop + 0.3 + $j * 0.46}]
            dict set gtracks $net $ty
            set top [expr {max($top, $ty + 0.15)}]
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

# An n-tap without metal above the gates of a tall pMOS row, which keeps the tops of
# its devices within the latch-up distance of a tap
proc top_tap {x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect nsc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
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
    set islands {}
    dict for {r row} $plan {
        set y0 [dict get $row y0]
        set yr [dict get $row rail]
        set kind [dict get $row kind]
        set wells [dict get $row wells]
        foreach cell [dict get $row cells] {
            lassign $cell name dev ox
            place $name $dev $ox [expr {$y0 - [dict get $dev bottom]}]
        }

        # Strips on their group's rail meet the track once a group, since the rail
        # joins the rest; close strips of small devices would crowd their via pads.
        set joined {}
        foreach strip [dict get $row strips] {
            lassign $strip net x g
            set ends {}
            set ty ""
            set rail [expr {$net eq [lindex $wells $g 0]}]
            if {[dict exists $row tracks $net] && !($rail && $g in $joined)} {
                set ty [dict get $row tracks $net]
                lappend ends $ty
                reach [list $r tracks $net] $x
                if {$rail} {
                    lappend joined $g
                }
            }
            if {$rail} {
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
            set island [expr {$kind eq "pi" || ($kind eq "n" && $well ne "vss")}]
            tap [expr {$kind eq "n" && !$island ? "n" : "p"}] $x1 $x2 $yr
            rect m1 $x1 [expr {$yr - 0.15}] $x2 [expr {$yr + 0.15}]
            if {[rail_global $row $g]} {
                lappend rails [list $well $x2 $yr]
            }
            if {$island} {
                set top [expr {$y0 + [dict get $row gtop] + 0.2}]
                if {[dict get $row tall]} {
                    top_tap $x1 $x2 [expr {$top + 0.25}]
                    set top [expr {$top + 0.6}]
                }
                rect nwell [expr {$x1 - 0.3}] [dict get $row bottom] [expr {$x2 + 0.3}] $top
                if {$kind eq "n"} {
                    lappend islands [list $r $x1 $x2 [dict get $row bottom] $top]
                }
            }
        }
        if {$kind eq "p"} {
            rect nwell -0.3 [dict get $row bottom] [expr {[dict get $row width] + 0.3}] [dict get $row top]
            if {[dict get $row tall]} {
                top_tap 0 [dict get $row width] [expr {$y0 + [dict get $row gtop] + 0.45}]
            }
        }
    }

    foreach below $islands {
        lassign $below r x1 x2 - top
        foreach above $islands {
            if {[lindex $above 0] == $r + 1 && abs([lindex $above 1] - $x1) < 1e-6 &&
                    abs([lindex $above 2] - $x2) < 1e-6} {
                rect nwell [expr {$x1 - 0.3}] $top [expr {$x2 + 0.3}] [lindex $above 3]
            }
        }
    }
}

# Spines: a metal-3 line for each net with tracks in more than one place, over the rows
# right of the MIM, where the rows have no metal 3. Lines that do not overlap in height
# share a column; vss takes the first, next to the MIM's bottom plate, and vdd the
# second, so the rails know where to meet them.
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
    foreach net {vdd vss} {
        set index [lsearch -index 0 $lines $net]
        set lines [linsert [lreplace $lines $index $index] 0 [lindex $lines $index]]
    }
    set ends {}
    set spine [dict create]
    foreach line $lines {
        lassign $line net y1 y2
        set column [llength $ends]
        for {set k 2} {$k < [llength $ends]} {incr k} {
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
        set x1 [expr {$x1 - 0.2}]
        set x2 [expr {$x2 + 0.2}]
        if {[dict exists $spine $net]} {
            set xs [dict get $spine $net]
            set x1 [expr {min($x1, $xs - 0.25)}]
            set x2 [expr {max($x2, $xs + 0.25)}]
            via2 $xs $ty
        }
        rect m2 $x1 [expr {$ty - 0.15}] $x2 [expr {$ty + 0.15}]
    }
    foreach rail $rails {
        lassign $rail net x y
        set xs [dict get $spine $net]
        if {$xs > $x} {
            rect m1 $x [expr {$y - 0.15}] [expr {$xs + 0.2}] [expr {$y + 0.15}]
        }
        via1 $xs $y
        rect m2 [expr {$xs - 0.2}] [expr {$y - 0.15}] [expr {$xs + 0.2}] [expr {$y + 0.15}]
        via2 $xs $y
    }
    return $spine
}

# The 10 pF MIM: its cell, and its bottom plate's lower left corner and its capm box
# in the cell, in um
proc mim {} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 71 l 71]
    load $cell -silent
    box values -100000 -100000 100000 100000
    select area metal3
    set plate [lrange [select bbox] 0 1]
    select clear
    box values -100000 -100000 100000 100000
    select area mimcap
    set capm [select bbox]
    select clear
    load $::top -silent
    set result [list $cell]
    foreach value [concat $plate $capm] {
        lappend result [expr {$value * 0.005}]
    }
    return $result
}

# The MIM with its bottom plate's lower left corner at x y. Returns the capm box.
proc place_mim {x y} {
    lassign [mim] cell m1 m2 c1 c2 c3 c4
    set ox [expr {$x - $m1}]
    set oy [expr {$y - $m2}]
    box values [grid $ox] [grid $oy] [grid $ox] [grid $oy]
    getcell $cell child 0 0
    identify xcref
    return [list [expr {$ox + $c1}] [expr {$oy + $c2}] [expr {$ox + $c3}] [expr {$oy + $c4}]]
}

# The switches on the given gates as cells, nMOS or pMOS
proc switch_cells {pmos gates} {
    global switches
    set cells {}
    foreach switch $switches {
        lassign $switch name kind w l gate drain source
        if {($kind eq "p") == $pmos && $gate in $gates} {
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
foreach row [concat $nmos_rows $pmos_rows] {
    if {[llength [lindex $row 1 0 1]] > 0} {
        lappend rows $row
    }
}
# the spines start 2.8 um right of the MIM, vss first and vdd next
lassign [mim] - m1 - - - c3
set spine_x [expr {0.5 + $c3 - $m1 + 2.8}]
set rail_x [dict create vss $spine_x vdd [expr {$spine_x + 0.7}]]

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
set spine [draw_spines $spine_x \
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
