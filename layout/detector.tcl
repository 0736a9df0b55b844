proc on_grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

# a rectangle of half sizes (hx, hy) about (x, y)
proc pad {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# a wire of width w from (x0, y0) to (x1, y1), horizontal or vertical
proc wire {layer w x0 y0 x1 y1} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
        [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
}

# via1 on a vertical metal1 strip (v) or a horizontal one (h), with the
# longer enclosure along the strip in metal1 and across it in metal2
proc via1 {x y dir} {
    if {$dir eq "v"} {
        pad metal1 $x $y 0.13 0.16
        pad metal2 $x $y 0.16 0.13
    } else {
        pad metal1 $x $y 0.18 0.13
        pad metal2 $x $y 0.13 0.16
    }
    pad via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    pad metal2 $x $y 0.14 0.185
    pad metal3 $x $y 0.17 0.17
    pad via2 $x $y 0.14 0.14
}

proc via3 {x y} {
    pad metal3 $x $y 0.19 0.17
    pad metal4 $x $y 0.2 0.2
    pad via3 $x $y 0.16 0.16
}

# a kit device or a new instance of an existing cell, centred on (x, y)
proc place {name x y} {
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [on_grid [expr {$x - ($x1 - $x0) / 400.0}]]um [on_grid [expr {$y - ($y1 - $y0) / 400.0}]]um
    select clear
}

proc device {name type x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    place $name $x $y
}

proc copy {name def x y} {
    box 0 0 0 0
    select cell [getcell $def]
    identify $name
    select clear
    place $name $x $y
}

proc celldef {name} {
    select cell $name
    set def [instance list celldef]
    select clear
    return $def
}

# the generator's gate contact above a device's centre and its source and
# drain strips either side
proc contacts {type w l} {
    switch -glob $type {
        pfet* { return [list [expr {$w / 2.0 + 0.32}] [expr {$l / 2.0 + 0.145}]] }
        default { return [list [expr {$w / 2.0 + 0.275}] [expr {$l / 2.0 + 0.145}]] }
    }
}

load detector -silent
box -1000um -1000um 1000um 1000um
select area
delete
select clear

# rows, bottom first, each with its bottom line, the top of its tallest
# device, the tracks of the channel above it and its groups. A group is its
# body net, its left and right ends and its devices, each as name, type, w,
# l, left net, gate net, right net and centre; a MIM unit gives its top net
# on the left and its bottom net on the right. Equal nets on the facing sides
# of neighbours in a group are strapped. Groups on vss are nmos, and any
# other body gets an n-well of its own.
#
# The comparator outputs, the edge levels and ibias are nodes of a few
# nanoamperes. Each channel takes the edge levels first, then vss, ibias and
# vdd, and the outputs only after them, so no output lies beside its own edge
# level. A MIM unit sits 1.2 um above its row's bottom line and 1.5 um from
# its left neighbour (capm.11), and MHR2 keeps 2 um from the thin-oxide
# devices for its thick-oxide marker.
set rows {
    {
        1 3.335
        {
            vss 3.935 armed 4.585 dwell 5.235 dwell_bias 5.885 outside 6.535
        }
        {
            vss 2 123.87 {
                MDS0 nfet_01v8 0.5 20 vss dwell_bias dwell_4 12.715 2.035
                MDS1 nfet_01v8 0.5 20 dwell_4 dwell_bias dwell_3 34.645 2.035
                MDS2 nfet_01v8 0.5 20 dwell_3 dwell_bias dwell_2 56.575 2.035
                MDS3 nfet_01v8 0.5 20 dwell_2 dwell_bias dwell_1 78.505 2.035
                MDS4 nfet_01v8 0.5 20 dwell_1 dwell_bias dwell 100.435 2.035
                MFB nfet_01v8 0.42 0.5 dwell armed dwell_feedback 112.615 1.995
                MFS nfet_01v8 0.42 0.5 dwell_feedback outside dwell_limit 115.045 1.995
                MFL nfet_01v8 0.42 2 dwell_limit dwell_bias vss 118.225 1.995
                MAL nfet_01v8 0.42 2 vss dwell_bias armed 122.155 1.995
            }
        }
    }
    {
        7.435 18.27
        {
            edge_low 18.87 edge_high 19.52 vss 20.17 ibias 20.82 vdd 21.47 above 22.12
            armed 22.77 below 23.42 below_b 24.07 dwell 24.72 dwell_bias 25.37 en_b 26.02
            fast 26.67 inside_high 27.32 low_tail 27.97 outside 28.62 ovl 29.27 ovl_b 29.92
            restore 30.57 restore_b 31.22 rst 31.87
        }
        {
            vdd 2 85.66 {
                MDP pfet_01v8 0.5 20 dwell_bias ibias vdd 12.715 8.515
                MDR pfet_01v8 0.42 4 vdd outside dwell 26.645 8.475
                MTP pfet_01v8 1 1 armed dwell vdd 31.075 8.765
                MEL0 pfet_01v8 1 4 vdd ibias mel_2 35.505 8.765
                MEL1 pfet_01v8 1 4 mel_2 ibias mel_1 41.435 8.765
                MEL2 pfet_01v8 1 4 mel_1 ibias edge_low 47.365 8.765
                MEH2 pfet_01v8 1 4 edge_high ibias meh_1 53.295 8.765
                MEH1 pfet_01v8 1 4 meh_1 ibias meh_2 59.225 8.765
                MEH0 pfet_01v8 1 4 meh_2 ibias vdd 65.155 8.765
                MLT0 pfet_01v8 1 4 vdd ibias low_tail_2 71.085 8.765
                MLT1 pfet_01v8 1 4 low_tail_2 ibias low_tail_1 77.015 8.765
                MLT2 pfet_01v8 1 4 low_tail_1 ibias low_tail 82.945 8.765
            }
            vss 88.16 113.46 {
                MDB nfet_01v8 9 2 dwell_bias dwell_bias vss 89.875 12.72
                MAE nfet_01v8 0.42 0.5 vss en_b armed 93.055 8.43
                MRGNA nfet_01v8 0.42 0.5 restore_b armed mrg_mid 95.485 8.43
                MRGNB nfet_01v8 0.42 0.5 mrg_mid fast vss 97.915 8.43
                MRIN nfet_01v8 0.42 0.5 vss restore_b restore 100.345 8.43
                MOGNA nfet_01v8 0.42 0.5 ovl_b outside vss 102.775 8.43
                MOGNB nfet_01v8 0.42 0.5 vss rst ovl_b 105.205 8.43
                MOIN nfet_01v8 0.42 0.5 ovl ovl_b vss 107.635 8.43
                MWCN nfet_01v8 0.42 0.5 vss below below_b 110.065 8.43
                MWAN nfet_01v8 0.42 0.5 above inside_high vss 112.495 8.43
            }
        }
    }
    {
        32.77 42.695
        {
            edge_low 43.295 vss 43.945 ibias 44.595 vdd 45.245 inside_low 45.895 vref 46.545
            in 47.195 above 47.845 armed 48.495 below 49.145 below_b 49.795 en 50.445
            fast 51.095 inside_high 51.745 low_edge_source 52.395 low_mirror 53.045 low_tail 53.695 low_vref_source 54.345
            outside 54.995 ovl 55.645 ovl_b 56.295 restore 56.945 restore_b 57.595 rst 58.245
        }
        {
            low_tail 2 53.5 {
                MLV0 pfet_01v8_lvt 8 4 low_vref_source vref vss 4.715 37.6
                MLV1 pfet_01v8_lvt 8 4 vss vref low_vref_source 10.645 37.6
                MLV2 pfet_01v8_lvt 8 4 low_vref_source vref vss 16.575 37.6
                MLV3 pfet_01v8_lvt 8 4 vss vref low_vref_source 22.505 37.6
                MLSV pfet_01v8_lvt 2 0.35 low_vref_source below_b low_tail 26.61 34.6
                MLA0 pfet_01v8_lvt 1 4 low_tail in low_mirror 30.715 34.1
                MLB0 pfet_01v8_lvt 1 4 low_edge_source edge_low vss 36.645 34.1
                MLB1 pfet_01v8_lvt 1 4 low_edge_source edge_low vss 42.575 34.1
                MLA1 pfet_01v8_lvt 1 4 low_tail in low_mirror 48.505 34.1
                MLSB pfet_01v8_lvt 2 0.35 low_tail below low_edge_source 52.61 34.6
            }
            vss 56 92.28 {
                MLD nfet_01v8 2 8 low_mirror low_mirror vss 60.715 34.555
                MLO nfet_01v8 4 8 vss low_mirror inside_low 70.645 35.555
                MWBN nfet_01v8 0.42 0.5 below inside_low vss 76.825 33.765
                MWONA nfet_01v8 0.42 0.5 outside inside_low mwo_mid 79.255 33.765
                MWONB nfet_01v8 0.42 0.5 mwo_mid inside_high vss 81.685 33.765
                CLO cap 5 5 inside_low - vss 87.58 36.67
            }
            vdd 94.78 141.23 {
                MLL2 pfet_01v8 1 4 inside_low ibias low_load_1 97.495 34.1
                MLL1 pfet_01v8 1 4 low_load_1 ibias low_load_2 103.425 34.1
                MLL0 pfet_01v8 1 4 low_load_2 ibias vdd 109.355 34.1
                MLE pfet_01v8 1 0.5 vdd en inside_low 113.535 34.1
                MWBP pfet_01v8 1 0.5 vdd inside_low below 115.965 34.1
                MWOPA pfet_01v8 1 0.5 vdd inside_low outside 118.395 34.1
                MWOPB pfet_01v8 1 0.5 outside inside_high vdd 120.825 34.1
                MWAP pfet_01v8 1 0.5 vdd inside_high above 123.255 34.1
                MWCP pfet_01v8 1 0.5 below_b below vdd 125.685 34.1
                MRGPA pfet_01v8 1 0.5 vdd armed restore_b 128.115 34.1
                MRGPB pfet_01v8 1 0.5 restore_b fast vdd 130.545 34.1
                MRIP pfet_01v8 1 0.5 vdd restore_b restore 132.975 34.1
                MOIP pfet_01v8 1 0.5 ovl ovl_b vdd 135.405 34.1
                MOGPA pfet_01v8 1 0.5 vdd outside mog_mid 137.835 34.1
                MOGPB pfet_01v8 1 0.5 mog_mid rst ovl_b 140.265 34.1
            }
        }
    }
    {
        59.145 69.07
        {
            edge_low 69.67 edge_high 70.32 vdd 70.97 outside_high 71.62 vref 72.27 in 72.92
            above 73.57 edge_mid 74.22 en_b 74.87 high_edge_source 75.52 high_mirror 76.17 high_tail 76.82
            high_vref_source 77.47 inside_high 78.12 vss 78.77
        }
        {
            vss 2 75.13 {
                MHT nfet_01v8_lvt 1 10 vss edge_low high_tail 7.715 60.43
                MHA0 nfet_01v8 1 4 high_tail in high_mirror 16.645 60.43
                MHB0 nfet_01v8 1 4 high_edge_source edge_high vdd 22.575 60.43
                MHB1 nfet_01v8 1 4 high_edge_source edge_high vdd 28.505 60.43
                MHA1 nfet_01v8 1 4 high_tail in high_mirror 34.435 60.43
                MHSB nfet_01v8_lvt 0.42 0.35 high_tail inside_high high_edge_source 38.54 60.14
                MHSV nfet_01v8_lvt 0.42 0.35 high_tail above high_vref_source 40.82 60.14
                MHV0 nfet_01v8 8 4 high_vref_source vref vdd 44.925 63.93
                MHV1 nfet_01v8 8 4 vdd vref high_vref_source 50.855 63.93
                MLR nfet_01v8_lvt 1 10 vss edge_low edge_low 59.785 60.43
                CHT cap 5 5 high_tail - vss 70.43 63.045
            }
            vdd 77.63 91.42 {
                MHD pfet_01v8_lvt 4 4 high_mirror high_mirror vdd 80.345 61.975
                MHO pfet_01v8_lvt 8 4 vdd high_mirror outside_high 86.275 63.975
                MWIP pfet_01v8 1 0.5 vdd outside_high inside_high 90.455 60.475
            }
            vss 93.92 139.4 {
                MHL nfet_01v8_lvt 1 10 vss edge_low outside_high 99.635 60.43
                MHE nfet_01v8 0.42 0.5 outside_high en_b vss 106.815 60.14
                MWIN nfet_01v8 0.42 0.5 vss outside_high inside_high 109.245 60.14
                CHO cap 5 5 outside_high - vss 115.14 63.045
                MHR1 nfet_01v8_lvt 1 4 edge_high edge_high edge_mid 123.055 60.43
                MHR2 nfet_g5v0d10v5 0.42 10 edge_mid edge_mid vss 133.585 60.32
            }
        }
    }
}

# metal4 risers of the nets that meet more than one row. They keep 0.85 um
# from each other and from the MIM units they pass, and 3.6 um from the
# risers and rises of edge_low, edge_high and ibias, because a riser of the
# logic 1 um from MHR1 put 5.7 fF between above and edge_high.
set risers {
    vss 93.55
    dwell_bias 86.585
    dwell 18.315
    armed 113.485
    outside 114.66
    ibias 31.645
    vdd 79.5
    edge_low 3.93
    edge_high 126.72
    low_tail 46.895
    en_b 81.935
    restore_b 116.03
    fast 116.93
    restore 118.255
    ovl_b 119.295
    rst 122.735
    ovl 120.825
    below 80.93
    below_b 78.455
    above 76.89
    inside_high 131.04
    vref 32.235
    in 33.475
}

# the dwell capacitor's left end and the bar under it, over the top channel
set dwell_x0 2.0
set bar_y 80.47

# dwell capacitor from the size table, like the schematic
package require json
set file [open [file join [file dirname [info script]] .. xschem sizes.json]]
set sizes [dict get [json::json2dict [read $file]] detector]
close $file
set dwell_units [dict get $sizes dwell_units]
set dwell_w [dict get $sizes dwell_cap_w]
set dwell_l [dict get $sizes dwell_cap_l]
set dwell_rows 2
set dwell_columns [expr {($dwell_units + $dwell_rows - 1) / $dwell_rows}]

set ports {vdd vss ibias en en_b fast in vref rst ovl restore restore_b}
set probes {dwell edge_low edge_high}

# risers, each from the lowest track of its net to the highest; dwell goes
# on up to the bar under its capacitor
foreach {net x} $risers {
    set ys {}
    foreach row $rows {
        set tracks [lindex $row 2]
        if {[dict exists $tracks $net]} { lappend ys [dict get $tracks $net] }
    }
    set ylo [tcl::mathfunc::min {*}$ys]
    set yhi [tcl::mathfunc::max {*}$ys]
    if {$net eq "dwell"} { set yhi $bar_y }
    wire metal4 0.4 $x $ylo $x $yhi
}

# devices, straps, and every terminal up to its track: a source or drain
# jogs 0.3 um outwards on metal2, a gate rises from its contact, and a body
# from the left end of its group
set r 0
foreach row $rows {
    lassign $row y0 top tracks groups
    set terminals {}
    foreach {body left right list} $groups {
        set last ""
        foreach {name type w l net_left gate net_right x y} $list {
            if {$type eq "cap"} {
                device $name cap_mim_m3_1 $x $y w $w l $l nx 1 ny 1
                lappend terminals [list $net_left top [expr {$x - 0.73}] $y]
                lappend terminals [list $net_right bottom [expr {$x + $w / 2.0 + 1.75}] $y]
                set last ""
                continue
            }
            device $name $type $x $y w $w l $l nf 1 guard 1
            lassign [contacts $type $w $l] gy sd
            # the lower gate contact of a 0.35 um gate is under metal1's minimum area
            if {$l < 0.5} { pad metal1 $x [expr {$y - $gy}] 0.18 0.13 }
            set xl [expr {$x - $sd}]
            set xr [expr {$x + $sd}]
            if {$last ne "" && [lindex $last 0] eq $net_left} {
                lassign $last net xa ya
                set xm [expr {($xa + $xl) / 2}]
                wire metal2 0.26 $xa $ya $xm $ya
                wire metal2 0.26 $xm $ya $xm $y
                wire metal2 0.26 $xm $y $xl $y
                via1 $xa $ya v
                via1 $xl $y v
            } else {
                lappend terminals [list $net_left side $xl $y -0.3]
            }
            lappend terminals [list $gate gate $x [expr {$y + $gy}]]
            lappend terminals [list $net_right side $xr $y 0.3]
            set last [list $net_right $xr $y]
        }
        lappend terminals [list $body body [expr {$left - 0.7}] [expr {$y0 + 0.55}]]

        # li along the bottom of every ring, and an n-well over each pmos group
        wire locali 0.17 [expr {$left - 0.9}] $y0 $right $y0
        if {$body ne "vss"} {
            rect nwell [expr {$left - 0.265}] [expr {$y0 - 0.265}] [expr {$right + 0.265}] $top
        }
    }

    set spans [dict create]
    foreach t $terminals {
        lassign $t net what x y jog
        if {![dict exists $tracks $net]} {
            if {$what eq "side"} { via1 $x $y v }
            continue
        }
        set yt [dict get $tracks $net]
        set xj $x
        switch $what {
            side {
                set xj [expr {$x + $jog}]
                via1 $x $y v
                wire metal2 0.26 $x $y $xj $y
                wire metal2 0.26 $xj $y $xj $yt
                via2 $xj $yt
            }
            gate {
                via1 $x $y h
                wire metal2 0.26 $x $y $x $yt
                via2 $x $yt
            }
            body {
                set yb [expr {$y - 0.55}]
                pad locali $x $yb 0.2 0.2
                pad mcon $x $yb 0.085 0.085
                rect metal1 [expr {$x - 0.2}] [expr {$yb - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.16}]
                via1 $x $y h
                wire metal2 0.26 $x $y $x $yt
                via2 $x $yt
            }
            top {
                wire metal4 0.6 $x $y $x $yt
                via3 $x $yt
            }
            bottom {
                rect metal3 [expr {$x - 1.0}] [expr {$y - 0.45}] [expr {$x + 0.4}] [expr {$y + 0.45}]
                via2 $x $y
                wire metal2 0.26 $x $y $x $yt
                via2 $x $yt
            }
        }
        dict lappend spans $net $xj
    }
    set row_spans($r) $spans
    incr r
}
set top_row [expr {$r - 1}]
set top_tracks [lindex $rows end 2]

# dwell capacitor over the top channel. Bottom plates are joined on metal3
# across every gap and drop on metal2 to the vdd track; top plates are
# joined on metal4 down each column and along a bar under the array, which
# the dwell riser meets.
set half_x [expr {$dwell_w / 2.0 + 0.93}]
set half_y [expr {$dwell_l / 2.0 + 0.2}]
set pitch_x [expr {2 * $half_x + 1.2}]
set pitch_y [expr {2 * $half_y + 1.2}]
set x_array0 [expr {$dwell_x0 + $half_x}]
set y_array0 [expr {$bar_y + 0.7 + $half_y}]
set unit 0
for {set r 0} {$r < $dwell_rows} {incr r} {
    for {set c 0} {$c < $dwell_columns && $unit < $dwell_units} {incr c} {
        set xc [expr {$x_array0 + $c * $pitch_x}]
        set yc [expr {$y_array0 + $r * $pitch_y}]
        if {$unit == 0} {
            device CDW0 cap_mim_m3_1 $xc $yc w $dwell_w l $dwell_l nx 1 ny 1
            set dwell_def [celldef CDW0]
        } else {
            copy CDW$unit $dwell_def $xc $yc
        }
        set top_x [expr {$xc - 0.73}]
        if {$c < $dwell_columns - 1} {
            rect metal3 [expr {$xc + $half_x - 0.1}] [expr {$yc - 1.0}] [expr {$xc + $pitch_x - $half_x + 0.1}] [expr {$yc + 1.0}]
        }
        if {$r < $dwell_rows - 1} {
            rect metal3 [expr {$xc + 1.5}] [expr {$yc + $half_y - 0.1}] [expr {$xc + 3.5}] [expr {$yc + $pitch_y - $half_y + 0.1}]
            wire metal4 0.6 $top_x [expr {$yc + $half_y - 0.5}] $top_x [expr {$yc + $pitch_y - $half_y + 0.5}]
        }
        if {$r == 0} {
            wire metal4 0.6 $top_x [expr {$yc - $half_y + 0.5}] $top_x $bar_y
        }
        incr unit
    }
}
set dwell_x [dict get $risers dwell]
set bar_end [expr {$x_array0 + ($dwell_columns - 1) * $pitch_x - 0.73}]
wire metal4 0.6 [expr {min($dwell_x, $x_array0 - 0.73)}] $bar_y [expr {max($dwell_x, $bar_end)}] $bar_y
set plate_x [expr {$x_array0 + 2.5}]
set via_y [expr {$y_array0 - $half_y - 1.1}]
rect metal3 [expr {$plate_x - 0.4}] [expr {$via_y - 0.3}] [expr {$plate_x + 0.4}] [expr {$y_array0 - $half_y + 0.1}]
via2 $plate_x $via_y
set yt [dict get $top_tracks vdd]
wire metal2 0.26 $plate_x $via_y $plate_x $yt
via2 $plate_x $yt
dict lappend row_spans($top_row) vdd $plate_x

# tracks, with a via up to the riser where the net has one
set r 0
foreach row $rows {
    dict for {net y} [lindex $row 2] {
        set xs [dict get $row_spans($r) $net]
        if {[dict exists $risers $net]} {
            set xr [dict get $risers $net]
            lappend xs $xr
            via3 $xr $y
        }
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        # a track of one point still needs metal3's minimum area
        if {$x1 - $x0 < 0.8} { set x1 [expr {$x0 + 0.8}] }
        wire metal3 0.34 $x0 $y $x1 $y
        # labels sit on bare metal3, between two of the track's vias
        set at [expr {$x1 - 0.2}]
        set xs [lsort -real $xs]
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
            if {$xb - $xa >= 1.0} {
                set at [expr {($xa + $xb) / 2}]
                break
            }
        }
        if {![info exists label_at($net)]} { set label_at($net) [list $at $y] }
    }
    incr r
}

# ports and probed nets, labelled at the left end of their lowest track
set number 0
foreach net [list {*}$ports {*}$probes] {
    lassign $label_at($net) x y
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $net c metal3
    if {$net in $ports} { port make [incr number] }
}

select top cell
writeall force
quit -noprompt
