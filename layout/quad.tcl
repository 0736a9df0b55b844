load ota_quad -silent

# local scope, to keep these names out of the script that sources this file
apply {{} {
    # unit grid
    set pitch 5.5
    set x_first 3.4
    set width 56.3
    set height 58.3
    set row_y {15.0 43.3}
    set pin_width 1.6

    # two rows of eight units between dummies
    # Each half takes two units in each row and all four halves share the
    # array centre, which cancels a linear gradient in either direction. No
    # unit is mirrored, to keep the source on the same side for every half.
    set halves {
        A {name M1a drain recycle_a gate inp}
        B {name M1b drain fold_a gate inp}
        C {name M2a drain recycle_b gate inn}
        D {name M2b drain fold_b gate inn}
    }
    set patterns {{A B C D D C B A} {D C B A A B C D}}

    # source and drain tracks, the same order in both rows
    # Each drain then has one track beside the gate channel and one beside
    # the ring, and the same neighbours as its partner.
    set track_offset {recycle_a -8 fold_a -4 tail 0 fold_b 4 recycle_b 8}

    # gaps between units that carry each net's vertical on metal1
    set column {inp 2 recycle_a 3 fold_a 4 tail 5 fold_b 6 recycle_b 7 inn 8}
    foreach {net gap} $column {
        set column_x($net) [expr {$x_first + $pitch * ($gap - 0.5)}]
    }

    # gate channel between the rows, one track per input
    set channel_bottom [expr {[lindex $row_y 0] + 12.935}]
    set gate_track(inp) [expr {$channel_bottom + 0.3}]
    set gate_track(inn) [expr {$channel_bottom + 1.5}]

    # units and dummies
    # Dummies at both row ends give the outer units the same poly and
    # diffusion surroundings as the inner ones.
    set count(X) 0
    foreach key {A B C D} {
        set count($key) 0
    }
    for {set row 0} {$row < 2} {incr row} {
        set y [lindex $row_y $row]
        for {set i 0} {$i < 10} {incr i} {
            set x [expr {$x_first + $pitch * $i}]
            if {$i == 0 || $i == 9} {
                set key X
                set name X
            } else {
                set key [lindex $patterns $row [expr {$i - 1}]]
                set name [dict get $halves $key name]
            }
            device ${name}_$count($key) pfet_01v8_lvt $x $y \
                w 25 l 2.5 nf 1 m 1 guard 0
            incr count($key)
        }
    }

    # source and drain vias
    for {set row 0} {$row < 2} {incr row} {
        set y [lindex $row_y $row]
        for {set i 0} {$i < 10} {incr i} {
            set x [expr {$x_first + $pitch * $i}]
            if {$i == 0 || $i == 9} {
                set drain tail
            } else {
                set key [lindex $patterns $row [expr {$i - 1}]]
                set drain [dict get $halves $key drain]
            }
            foreach side {-1.395 1.395} net [list tail $drain] {
                set xs [expr {$x + $side}]
                set ys [expr {$y + [dict get $track_offset $net]}]
                rect metal1 [format %.3f [expr {$xs - 0.2}]] [format %.3f [expr {$ys - 0.25}]] \
                    [format %.3f [expr {$xs + 0.2}]] [format %.3f [expr {$ys + 0.25}]]
                rect via1 [format %.3f [expr {$xs - 0.13}]] [format %.3f [expr {$ys - 0.13}]] \
                    [format %.3f [expr {$xs + 0.13}]] [format %.3f [expr {$ys + 0.13}]]
            }
        }
    }

    # dummy gates to tail
    # The jumper sits on the outer gate contact to keep the gate channel free.
    foreach x [list $x_first [expr {$x_first + $pitch * 9}]] {
        set y [lindex $row_y 0]
        rect metal1 [format %.3f [expr {$x - 1.51}]] [format %.3f [expr {$y - 12.935}]] \
            [format %.3f [expr {$x - 1.0}]] [format %.3f [expr {$y - 12.3}]]
        set y [lindex $row_y 1]
        rect metal1 [format %.3f [expr {$x - 1.51}]] [format %.3f [expr {$y + 12.3}]] \
            [format %.3f [expr {$x - 1.0}]] [format %.3f [expr {$y + 12.935}]]
    }

    # source and drain tracks
    set track_left [format %.3f [expr {$x_first + $pitch - 1.6}]]
    set track_right [format %.3f [expr {$x_first + $pitch * 8 + 1.6}]]
    for {set row 0} {$row < 2} {incr row} {
        set y [lindex $row_y $row]
        dict for {net offset} $track_offset {
            set ys [expr {$y + $offset}]
            if {$net eq "tail"} {
                rect metal2 0.18 [format %.3f [expr {$ys - 0.4}]] \
                    [format %.3f [expr {$width - 0.18}]] [format %.3f [expr {$ys + 0.4}]]
                foreach xs [list 0.48 [expr {$width - 0.48}]] {
                    rect via1 [format %.3f [expr {$xs - 0.13}]] [format %.3f [expr {$ys - 0.13}]] \
                        [format %.3f [expr {$xs + 0.13}]] [format %.3f [expr {$ys + 0.13}]]
                }
            } else {
                rect metal2 $track_left [format %.3f [expr {$ys - 0.4}]] \
                    $track_right [format %.3f [expr {$ys + 0.4}]]
            }
        }
    }

    # gate stubs and tracks
    # Row 1 stubs take the left half of the gate contact and row 2 stubs the
    # right half, so a stub crossing to the far track never meets one from the
    # other row.
    foreach net {inp inn} {
        set ys $gate_track($net)
        rect metal2 $track_left [format %.3f $ys] $track_right [format %.3f [expr {$ys + 0.6}]]
    }
    for {set row 0} {$row < 2} {incr row} {
        set y [lindex $row_y $row]
        for {set i 1} {$i < 9} {incr i} {
            set key [lindex $patterns $row [expr {$i - 1}]]
            set gate [dict get $halves $key gate]
            set xs [expr {$x_first + $pitch * $i + ($row == 0 ? -0.6 : 0.6)}]
            set ys [expr {$gate_track($gate) + 0.3}]
            if {$row == 0} {
                set y0 [expr {$y + 12.705}]
                set y1 [expr {$gate_track($gate) + 0.6}]
            } else {
                set y0 $gate_track($gate)
                set y1 [expr {$y - 12.705}]
            }
            rect metal1 [format %.3f [expr {$xs - 0.25}]] [format %.3f $y0] \
                [format %.3f [expr {$xs + 0.25}]] [format %.3f $y1]
            rect via1 [format %.3f [expr {$xs - 0.13}]] [format %.3f [expr {$ys - 0.13}]] \
                [format %.3f [expr {$xs + 0.13}]] [format %.3f [expr {$ys + 0.13}]]
        }
    }

    # verticals
    # All four drain verticals run the same length, past the last track they
    # need, to keep their capacitance matched.
    set drain_top [expr {[lindex $row_y 1] + 8.7}]
    set gate_top [expr {$height - 1.18}]
    foreach net {recycle_a fold_a fold_b recycle_b} {
        set xs $column_x($net)
        rect metal1 [format %.3f [expr {$xs - 0.3}]] 1.2 \
            [format %.3f [expr {$xs + 0.3}]] [format %.3f $drain_top]
        set stops [list 2.0]
        for {set row 0} {$row < 2} {incr row} {
            lappend stops [expr {[lindex $row_y $row] + [dict get $track_offset $net]}]
        }
        foreach ys $stops {
            rect via1 [format %.3f [expr {$xs - 0.13}]] [format %.3f [expr {$ys - 0.13}]] \
                [format %.3f [expr {$xs + 0.13}]] [format %.3f [expr {$ys + 0.13}]]
        }
    }
    foreach net {inp inn} {
        set xs $column_x($net)
        rect metal1 [format %.3f [expr {$xs - 0.3}]] [format %.3f $gate_track(inp)] \
            [format %.3f [expr {$xs + 0.3}]] [format %.3f $gate_top]
        foreach ys [list [expr {$gate_track($net) + 0.3}] [expr {$height - 2.0}]] {
            rect via1 [format %.3f [expr {$xs - 0.13}]] [format %.3f [expr {$ys - 0.13}]] \
                [format %.3f [expr {$xs + 0.13}]] [format %.3f [expr {$ys + 0.13}]]
        }
    }
    set xs $column_x(tail)
    rect metal1 [format %.3f [expr {$xs - 0.3}]] 0.18 \
        [format %.3f [expr {$xs + 0.3}]] [format %.3f [expr {$height - 0.18}]]
    foreach ys [list 0.48 2.0 {*}$row_y] {
        rect via1 [format %.3f [expr {$xs - 0.13}]] [format %.3f [expr {$ys - 0.13}]] \
            [format %.3f [expr {$xs + 0.13}]] [format %.3f [expr {$ys + 0.13}]]
    }

    # well and tap ring
    rect nwell 0 0 $width $height
    set far_x [format %.3f [expr {$width - 0.18}]]
    set far_y [format %.3f [expr {$height - 0.18}]]
    set bands [list \
        0.18 0.18 $far_x 0.78 \
        0.18 [format %.3f [expr {$height - 0.78}]] $far_x $far_y \
        0.18 0.18 0.78 $far_y \
        [format %.3f [expr {$width - 0.78}]] 0.18 $far_x $far_y]
    foreach {bx0 by0 bx1 by1} $bands {
        rect nsubdiff $bx0 $by0 $bx1 $by1
        rect locali $bx0 $by0 $bx1 $by1
        rect metal1 $bx0 $by0 $bx1 $by1
        set cx0 [format %.3f [expr {$bx0 + 0.215}]]
        set cy0 [format %.3f [expr {$by0 + 0.215}]]
        set cx1 [format %.3f [expr {$bx1 - 0.215}]]
        set cy1 [format %.3f [expr {$by1 - 0.215}]]
        rect nsubdiffcont $cx0 $cy0 $cx1 $cy1
        rect mcon $cx0 $cy0 $cx1 $cy1
    }

    # tap strip across the gate channel
    # The ring alone leaves the row centres more than 15 um from a tap (LU.3).
    # The strip stays on li because the gate stubs own metal1 here.
    set ys [expr {($channel_bottom + [lindex $row_y 1] - 12.935) / 2}]
    rect nsubdiff 0.18 [format %.3f [expr {$ys - 0.205}]] $far_x [format %.3f [expr {$ys + 0.205}]]
    rect locali 0.18 [format %.3f [expr {$ys - 0.165}]] $far_x [format %.3f [expr {$ys + 0.165}]]
    rect nsubdiffcont 0.78 [format %.3f [expr {$ys - 0.085}]] \
        [format %.3f [expr {$width - 0.78}]] [format %.3f [expr {$ys + 0.085}]]

    # pins
    set number 0
    foreach net {inp inn tail recycle_a fold_a recycle_b fold_b} {
        set xs $column_x($net)
        set px0 [format %.3f [expr {$xs - $pin_width / 2}]]
        set px1 [format %.3f [expr {$xs + $pin_width / 2}]]
        if {$net in {inp inn}} {
            rect metal2 $px0 [format %.3f [expr {$height - 3.3}]] $px1 $height
        } else {
            rect metal2 $px0 0 $px1 3.5
        }
        label $net c metal2
        port make [incr number]
    }
}}

writeall force
