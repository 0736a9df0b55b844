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

load detector -silent
box -1000um -1000um 1000um 1000um
select area
delete
select clear

# rows, bottom first, each a list of groups: the body net, then its devices.
# A device is name, type, w, l, left net, gate net, right net; a MIM unit is
# name, cap, w, l, top net, -, bottom net. Sources and drains are written
# left and right as they lie, and equal nets on facing sides are strapped.
# Groups on vss are nmos; any other body gets an n-well of its own.
set rows {
    {
        vss {
            MDS0 nfet_01v8 0.5 20 vss dwell_bias dwell_4
            MDS1 nfet_01v8 0.5 20 dwell_4 dwell_bias dwell_3
            MDS2 nfet_01v8 0.5 20 dwell_3 dwell_bias dwell_2
            MDS3 nfet_01v8 0.5 20 dwell_2 dwell_bias dwell_1
            MDS4 nfet_01v8 0.5 20 dwell_1 dwell_bias dwell
            MFB nfet_01v8 0.42 0.5 dwell armed dwell_feedback
            MFS nfet_01v8 0.42 0.5 dwell_feedback outside dwell_limit
            MFL nfet_01v8 0.42 2 dwell_limit dwell_bias vss
            MAL nfet_01v8 0.42 2 vss dwell_bias armed
        }
    }
    {
        vdd {
            MDP pfet_01v8 0.5 20 dwell_bias ibias vdd
            MDR pfet_01v8 0.42 4 vdd outside dwell
            MTP pfet_01v8 1 1 armed dwell vdd
            MEL0 pfet_01v8 1 4 vdd ibias mel_2
            MEL1 pfet_01v8 1 4 mel_2 ibias mel_1
            MEL2 pfet_01v8 1 4 mel_1 ibias edge_low
            MEH2 pfet_01v8 1 4 edge_high ibias meh_1
            MEH1 pfet_01v8 1 4 meh_1 ibias meh_2
            MEH0 pfet_01v8 1 4 meh_2 ibias vdd
            MLT0 pfet_01v8 1 4 vdd ibias low_tail_2
            MLT1 pfet_01v8 1 4 low_tail_2 ibias low_tail_1
            MLT2 pfet_01v8 1 4 low_tail_1 ibias low_tail
        }
        vss {
            MDB nfet_01v8 9 2 dwell_bias dwell_bias vss
            MAE nfet_01v8 0.42 0.5 vss en_b armed
            MRGNA nfet_01v8 0.42 0.5 restore_b armed mrg_mid
            MRGNB nfet_01v8 0.42 0.5 mrg_mid fast vss
            MRIN nfet_01v8 0.42 0.5 vss restore_b restore
            MOGNA nfet_01v8 0.42 0.5 ovl_b outside vss
            MOGNB nfet_01v8 0.42 0.5 vss rst ovl_b
            MOIN nfet_01v8 0.42 0.5 ovl ovl_b vss
            MWCN nfet_01v8 0.42 0.5 vss below below_b
            MWAN nfet_01v8 0.42 0.5 above inside_high vss
        }
    }
    {
        low_tail {
            MLV0 pfet_01v8_lvt 8 2 low_vref_source vref vss
            MLV1 pfet_01v8_lvt 8 2 vss vref low_vref_source
            MLV2 pfet_01v8_lvt 8 2 low_vref_source vref vss
            MLV3 pfet_01v8_lvt 8 2 vss vref low_vref_source
            MLSV pfet_01v8_lvt 2 0.35 low_vref_source below_b low_tail
            MLA0 pfet_01v8_lvt 1 2 low_tail in low_mirror
            MLB0 pfet_01v8_lvt 1 2 low_edge_source edge_low vss
            MLB1 pfet_01v8_lvt 1 2 low_edge_source edge_low vss
            MLA1 pfet_01v8_lvt 1 2 low_tail in low_mirror
            MLSB pfet_01v8_lvt 2 0.35 low_tail below low_edge_source
        }
        vss {
            MLD nfet_01v8 1 4 low_mirror low_mirror vss
            MLO nfet_01v8 2 4 vss low_mirror inside_low
            MWBN nfet_01v8 0.42 0.5 below inside_low vss
            MWONA nfet_01v8 0.42 0.5 outside inside_low mwo_mid
            MWONB nfet_01v8 0.42 0.5 mwo_mid inside_high vss
            CLO cap 5 5 inside_low - vss
        }
        vdd {
            MLL2 pfet_01v8 1 4 inside_low ibias low_load_1
            MLL1 pfet_01v8 1 4 low_load_1 ibias low_load_2
            MLL0 pfet_01v8 1 4 low_load_2 ibias vdd
            MLE pfet_01v8 1 0.5 vdd en inside_low
            MWBP pfet_01v8 1 0.5 vdd inside_low below
            MWOPA pfet_01v8 1 0.5 vdd inside_low outside
            MWOPB pfet_01v8 1 0.5 outside inside_high vdd
            MWAP pfet_01v8 1 0.5 vdd inside_high above
            MWCP pfet_01v8 1 0.5 below_b below vdd
            MRGPA pfet_01v8 1 0.5 vdd armed restore_b
            MRGPB pfet_01v8 1 0.5 restore_b fast vdd
            MRIP pfet_01v8 1 0.5 vdd restore_b restore
            MOIP pfet_01v8 1 0.5 ovl ovl_b vdd
            MOGPA pfet_01v8 1 0.5 vdd outside mog_mid
            MOGPB pfet_01v8 1 0.5 mog_mid rst ovl_b
        }
    }
    {
        vss {
            MHT nfet_01v8_lvt 0.55 4 vss edge_low high_tail
            MHA0 nfet_01v8 1 2 high_tail in high_mirror
            MHB0 nfet_01v8 1 2 high_edge_source edge_high vdd
            MHB1 nfet_01v8 1 2 high_edge_source edge_high vdd
            MHA1 nfet_01v8 1 2 high_tail in high_mirror
            MHSB nfet_01v8_lvt 1 0.35 high_tail inside_high high_edge_source
            MHSV nfet_01v8_lvt 1 0.35 high_tail above high_vref_source
            MHV0 nfet_01v8 8 2 high_vref_source vref vdd
            MHV1 nfet_01v8 8 2 vdd vref high_vref_source
            MLR nfet_01v8_lvt 0.55 4 vss edge_low edge_low
        }
        vdd {
            MHD pfet_01v8_lvt 2 2 high_mirror high_mirror vdd
            MHO pfet_01v8_lvt 4 2 vdd high_mirror outside_high
            MWIP pfet_01v8 1 0.5 vdd outside_high inside_high
        }
        vss {
            MHL nfet_01v8_lvt 0.55 4 vss edge_low outside_high
            MHE nfet_01v8 0.42 0.5 outside_high en_b vss
            MWIN nfet_01v8 0.42 0.5 vss outside_high inside_high
            CHO cap 5 5 outside_high - vss
            MHR1 nfet_01v8_lvt 1 4 edge_high edge_high edge_mid
            MHR2 nfet_g5v0d10v5 0.42 10 edge_mid edge_mid vss
        }
    }
}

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

# half width, half height, gate above centre, strip beside centre, and the
# room a MIM unit's bottom plate needs on its right to leave on metal3
proc shape {type w l} {
    switch -glob $type {
        cap { return [list [expr {$w / 2.0 + 0.93}] [expr {$l / 2.0 + 0.2}] 0 0 1.27] }
        nfet_g5v0d10v5 { return [list [expr {$l / 2.0 + 0.815}] [expr {$w / 2.0 + 0.965}] [expr {$w / 2.0 + 0.275}] [expr {$l / 2.0 + 0.145}] 0] }
        nfet* { return [list [expr {$l / 2.0 + 0.715}] [expr {$w / 2.0 + 0.785}] [expr {$w / 2.0 + 0.275}] [expr {$l / 2.0 + 0.145}] 0] }
        pfet* { return [list [expr {$l / 2.0 + 0.715}] [expr {$w / 2.0 + 0.83}] [expr {$w / 2.0 + 0.32}] [expr {$l / 2.0 + 0.145}] 0] }
    }
}

set x_start 2.0
set pitch 0.65
set margin 0.6

# placement, each row from its own y0 of zero until the channels below it
# are known: bottoms on y0, groups 2.5 um apart
set row_count [llength $rows]
for {set r 0} {$r < $row_count} {incr r} {
    set y0 0
    set x $x_start
    set devices {}
    set bodies {}
    set height 0
    foreach {body list} [lindex $rows $r] {
        if {$x > $x_start} { set x [expr {$x + 2.5}] }
        set group_left $x
        set previous ""
        foreach {name type w l left gate right} $list {
            lassign [shape $type $w $l] hx hy gy sd extra
            set space [expr {$previous eq "" ? 0 : 0.5}]
            if {$type eq "nfet_g5v0d10v5" || $previous eq "nfet_g5v0d10v5"} { set space 2.0 }
            if {$type eq "cap"} { set space 1.5 }
            # a MIM top plate keeps 1.34 um from the tracks below (capm.11)
            set lift [expr {$type eq "cap" ? 1.2 : 0}]
            set cx [expr {$x + $space + $hx}]
            set cy [expr {$y0 + $hy + $lift}]
            set x [expr {$cx + $hx + $extra}]
            set height [expr {max($height, 2 * $hy + $lift)}]
            lappend devices [list $name $type $w $l $left $gate $right $cx $cy $hx $hy $gy $sd $body]
            set previous $type
        }
        lappend bodies [list $body $group_left $x]
    }
    set row_y0($r) $y0
    set row_top($r) [expr {$y0 + $height + 0.265}]
    set row_devices($r) $devices
    set row_bodies($r) $bodies
    set row_right($r) $x

    # terminals: net, kind, x, y, and the side a source or drain jogs to;
    # facing sources and drains of neighbours in a group share one
    set terminals {}
    set straps {}
    set last ""
    foreach device $devices {
        lassign $device name type w l left gate right cx cy hx hy gy sd body
        if {$type eq "cap"} {
            lappend terminals [list $left top [expr {$cx - 0.73}] $cy]
            lappend terminals [list $right bottom [expr {$cx + $hx + 0.82}] $cy]
            set last ""
            continue
        }
        set xl [expr {$cx - $sd}]
        set xr [expr {$cx + $sd}]
        if {$last ne "" && [lindex $last 0] eq $left && [lindex $last 3] eq $body} {
            lappend straps [list [lindex $last 1] [lindex $last 2] $xl $cy]
        } else {
            lappend terminals [list $left side $xl $cy -0.3]
        }
        lappend terminals [list $gate gate $cx [expr {$cy + $gy}]]
        lappend terminals [list $right side $xr $cy 0.3]
        set last [list $right $xr $cy $body]
    }
    foreach item $bodies {
        lassign $item body left
        lappend terminals [list $body body [expr {$left - 0.7}] [expr {$y0 + 0.55}]]
    }
    set row_terminals($r) $terminals
    set row_straps($r) $straps

    set count [dict create]
    foreach t $terminals { dict incr count [lindex $t 0] }
    dict set row_count_of $r $count
}

# one track a net in the channel above each row, where the net leaves the
# row, meets itself again or is a port
set meets [dict create]
for {set r 0} {$r < $row_count} {incr r} {
    foreach net [dict keys [dict get $row_count_of $r]] { dict lappend meets $net $r }
}
for {set r 0} {$r < $row_count} {incr r} {
    set count [dict get $row_count_of $r]
    # The comparator outputs, their edge levels and ibias are slow,
    # high-impedance nodes, so they lie between quiet tracks, apart from the
    # logic and from each other. An output beside its own edge level kicks
    # it back on every trip, and the high comparator chattered at ff.
    set tracks {}
    foreach net {edge_low edge_high vss ibias vdd inside_low outside_high vref in} {
        if {[dict exists $count $net]} { lappend tracks $net }
    }
    foreach net [lsort [dict keys $count]] {
        if {$net in $tracks} continue
        if {[dict get $count $net] > 1 || [llength [dict get $meets $net]] > 1 || $net in $ports || $net in $probes} {
            lappend tracks $net
        }
    }
    # the top channel ends in vss, which the dwell array drops to
    if {$r == $row_count - 1} {
        set tracks [lsearch -all -inline -not $tracks vss]
        lappend tracks vss
    }
    set row_tracks($r) $tracks
}

# rows moved up over the channels below them
set shift 1.0
for {set r 0} {$r < $row_count} {incr r} {
    if {$r > 0} { set shift [expr {$channel_top([expr {$r - 1}]) + 0.3}] }
    set row_y0($r) [expr {$row_y0($r) + $shift}]
    set row_top($r) [expr {$row_top($r) + $shift}]
    set devices {}
    foreach device $row_devices($r) {
        lset device 8 [expr {[lindex $device 8] + $shift}]
        lappend devices $device
    }
    set row_devices($r) $devices
    set terminals {}
    foreach t $row_terminals($r) {
        lset t 3 [expr {[lindex $t 3] + $shift}]
        lappend terminals $t
    }
    set row_terminals($r) $terminals
    set straps {}
    foreach s $row_straps($r) {
        lset s 1 [expr {[lindex $s 1] + $shift}]
        lset s 3 [expr {[lindex $s 3] + $shift}]
        lappend straps $s
    }
    set row_straps($r) $straps
    set track_y [dict create]
    set k 0
    foreach net $row_tracks($r) {
        dict set track_y $net [expr {$row_top($r) + $margin + $k * $pitch}]
        incr k
    }
    set row_track_y($r) $track_y
    set channel_top($r) [expr {$row_top($r) + $margin + max($k - 1, 0) * $pitch + $margin}]
}

# where each terminal's metal leaves for its track
proc exit_x {t} {
    lassign $t net what x y jog
    if {$what eq "side"} { return [expr {$x + $jog}] }
    return $x
}

# risers: one metal4 vertical a net that meets more than one row, at the
# mean place of its terminals, moved aside from risers already placed and
# from the MIM units of the rows it crosses. The edge levels and ibias keep
# 3.6 um from any other riser, and so do their terminals' rises, for the
# same reason as their tracks: a riser of the logic passing 1 um from MHR1
# put 5.7 fF between above and edge_high. dwell rises on to the bar under
# its capacitor.
set quiet {edge_low edge_high ibias}
set top_row [expr {$row_count - 1}]
set bar_y [expr {$channel_top($top_row) + 1.1}]
set riser_x [dict create]
set taken {}
for {set r 0} {$r < $row_count} {incr r} {
    foreach t $row_terminals($r) {
        set net [lindex $t 0]
        if {$net in $quiet} {
            set x [exit_x $t]
            lappend taken [list $x $x [expr {[lindex $t 3] - 1.0}] [dict get $row_track_y($r) $net] $net]
        }
    }
    foreach device $row_devices($r) {
        lassign $device name type w l left gate right cx cy hx hy
        if {$type eq "cap"} {
            lappend taken [list [expr {$cx - $hx - 0.9}] [expr {$cx + $hx + 0.9}] [expr {$cy - $hy - 0.5}] $channel_top($r) $name]
        }
    }
}
dict for {net list} $meets {
    if {[llength $list] < 2} continue
    set xs {}
    set ys {}
    foreach r $list {
        foreach t $row_terminals($r) {
            if {[lindex $t 0] eq $net} { lappend xs [exit_x $t] }
        }
        lappend ys [dict get $row_track_y($r) $net]
    }
    set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    set ylo [tcl::mathfunc::min {*}$ys]
    set yhi [tcl::mathfunc::max {*}$ys]
    if {$net eq "dwell"} { set yhi $bar_y }
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$mean + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.9}]
        set free 1
        foreach item $taken {
            lassign $item a b c d other
            set gap [expr {$net in $quiet || $other in $quiet ? 3.6 : 0.85}]
            if {$x > $a - $gap && $x < $b + $gap && $yhi > $c - 0.5 && $ylo < $d + 0.5} { set free 0 }
        }
        if {$free && $x > 0.5} break
    }
    set x [on_grid $x]
    dict set riser_x $net $x
    lappend taken [list $x $x $ylo $yhi $net]
    wire metal4 0.4 $x $ylo $x $yhi
}

# devices, straps, and every terminal up to its track
for {set r 0} {$r < $row_count} {incr r} {
    set y0 $row_y0($r)
    set track_y $row_track_y($r)
    foreach device $row_devices($r) {
        lassign $device name type w l left gate right cx cy hx hy gy
        if {$type eq "cap"} {
            device $name cap_mim_m3_1 $cx $cy w $w l $l nx 1 ny 1
            continue
        }
        device $name $type $cx $cy w $w l $l nf 1 guard 1
        # the lower gate contact of a 0.35 um gate is under metal1's minimum area
        if {$l < 0.5} { pad metal1 $cx [expr {$cy - $gy}] 0.18 0.13 }
    }
    foreach strap $row_straps($r) {
        lassign $strap xa ya xb yb
        set xm [expr {($xa + $xb) / 2}]
        wire metal2 0.26 $xa $ya $xm $ya
        wire metal2 0.26 $xm $ya $xm $yb
        wire metal2 0.26 $xm $yb $xb $yb
        via1 $xa $ya v
        via1 $xb $yb v
    }
    set spans [dict create]
    foreach t $row_terminals($r) {
        lassign $t net what x y jog
        if {![dict exists $track_y $net]} {
            if {$what eq "side"} { via1 $x $y v }
            continue
        }
        set yt [dict get $track_y $net]
        set xj [exit_x $t]
        switch $what {
            side {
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

    # bodies: li along the bottom of every ring, and an n-well over each
    # pmos group
    foreach item $row_bodies($r) {
        lassign $item body left right
        wire locali 0.17 [expr {$left - 0.9}] $y0 $right $y0
        if {$body ne "vss"} {
            rect nwell [expr {$left - 0.265}] [expr {$y0 - 0.265}] [expr {$right + 0.265}] $row_top($r)
        }
    }
    set row_spans($r) $spans
}

# dwell capacitor over the top channel. Bottom plates are joined on metal3
# across every gap and drop on metal2 to the vss track; top plates are
# joined on metal4 down each column and along a bar under the array, which
# the dwell riser meets.
set half_x [expr {$dwell_w / 2.0 + 0.93}]
set half_y [expr {$dwell_l / 2.0 + 0.2}]
set pitch_x [expr {2 * $half_x + 1.2}]
set pitch_y [expr {2 * $half_y + 1.2}]
set x_array0 [expr {$x_start + $half_x}]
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
set dwell_x [dict get $riser_x dwell]
set bar_end [expr {$x_array0 + ($dwell_columns - 1) * $pitch_x - 0.73}]
wire metal4 0.6 [expr {min($dwell_x, $x_array0 - 0.73)}] $bar_y [expr {max($dwell_x, $bar_end)}] $bar_y
set vss_x [expr {$x_array0 + 2.5}]
set via_y [expr {$y_array0 - $half_y - 1.1}]
rect metal3 [expr {$vss_x - 0.4}] [expr {$via_y - 0.3}] [expr {$vss_x + 0.4}] [expr {$y_array0 - $half_y + 0.1}]
via2 $vss_x $via_y
set yt [dict get $row_track_y($top_row) vss]
wire metal2 0.26 $vss_x $via_y $vss_x $yt
via2 $vss_x $yt
dict lappend row_spans($top_row) vss $vss_x

# tracks, with a via up to the riser where the net has one
for {set r 0} {$r < $row_count} {incr r} {
    dict for {net y} $row_track_y($r) {
        set xs [dict get $row_spans($r) $net]
        if {[dict exists $riser_x $net]} {
            set xr [dict get $riser_x $net]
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
