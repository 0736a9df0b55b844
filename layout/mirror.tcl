load ota_mirror -silent

# start from an empty cell when rerun over old output
box -1000um -1000um 1000um 1000um
select area
delete
select clear

# each group (M3, M4) is a 4 by 4 latin square: column c holds the c-th
# device of every stack counted from the top net, and row r holds stack
# (r + c) mod 4. every stack then meets each row and each column once, so
# the diode and its three copies share one centroid and a gradient cannot
# skew the ratio of 3. a stack steps down one row (row 0 wraps to row 3) at
# each column gap, where its jog runs on metal1 across and metal2 up.

# the number of devices in series a stack comes from the size table, like the schematic
package require json
set file [open [file join [file dirname [info script]] .. xschem sizes.json]]
set series [dict get [json::json2dict [read $file]] ota mir_series]
close $file

set ring 0.6
set pitch_x 23.52
set pitch_y 3.8
set edge 10.26
set inner 10.03
set column0 13.96
set row0 2.5
# the ports keep their places whatever the length of the stacks
set width [expr {max($column0 + ($series - 1) * $pitch_x + $edge + 0.7 + $ring, 85.0)}]
set height [expr {$row0 + 10 * $pitch_y + 1.9 + $ring}]

# left channel tracks, in port order
set track(recycle_a) 1.1
set track(fold_b) 1.8
set track(recycle_b) 2.5
set track(fold_a) 3.2

set vias {}

# devices
# rows 0, 5 and 10 hold dummies, so row 5 serves both groups
set groups {
    M4 1 recycle_b fold_a
    M3 6 recycle_a fold_b
}
set stacks {a b0 b1 b2}

for {set i 0} {$i < 11} {incr i} {
    set y($i) [expr {$row0 + $i * $pitch_y}]
}
for {set c 0} {$c < $series} {incr c} {
    set x($c) [expr {$column0 + $c * $pitch_x}]
}
set last [expr {$series - 1}]

foreach i {0 5 10} {
    for {set c 0} {$c < $series} {incr c} {
        device MD${i}_$c nfet_01v8 $x($c) $y($i) w 2.5 l 20 nf 1 m 1 guard 0
    }
}

foreach {group base diode copy} $groups {
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < $series} {incr c} {
            set stack [lindex $stacks [expr {($r + $c) % 4}]]
            device ${group}${stack}_$c nfet_01v8 $x($c) $y([expr {$base + $r}]) \
                w 2.5 l 20 nf 1 m 1 guard 0
        }
    }
}

# substrate ring
foreach {x0 y0 x1 y1} [list 0 0 $width $ring 0 [expr {$height - $ring}] $width $height \
        0 0 $ring $height [expr {$width - $ring}] 0 $width $height] {
    rect psubdiff $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $y1
}
set cut [expr {($ring - 0.17) / 2}]
foreach {x0 y0 x1 y1} [list $cut $cut [expr {$width - $cut}] [expr {$ring - $cut}] \
        $cut [expr {$height - $ring + $cut}] [expr {$width - $cut}] [expr {$height - $cut}] \
        $cut $cut [expr {$ring - $cut}] [expr {$height - $cut}] \
        [expr {$width - $ring + $cut}] $cut [expr {$width - $cut}] [expr {$height - $cut}]] {
    rect psubdiffcont $x0 $y0 $x1 $y1
    rect viali $x0 $y0 $x1 $y1
}

# taps down the column gaps
# with 20 um channels the ring alone leaves the middle of the array out of
# reach of LU.2 (15 um), so every gap gets a tap strip joined to the ring on li
for {set c 0} {$c < $last} {incr c} {
    set xg [expr {$x($c) + $pitch_x / 2}]
    rect psubdiff [expr {$xg - 0.205}] 0 [expr {$xg + 0.205}] $height
    rect locali [expr {$xg - 0.205}] 0 [expr {$xg + 0.205}] $height
    rect psubdiffcont [expr {$xg - 0.085}] $cut [expr {$xg + 0.085}] [expr {$height - $cut}]
    foreach i {0 5 10} {
        rect viali [expr {$xg - 0.085}] [expr {$y($i) - 1.2}] [expr {$xg + 0.085}] [expr {$y($i) + 1.2}]
    }
}

# dummy rows tied to the ring
# the outer dummy rows run into the ring, because the gap left between them
# would be under the 0.28 um spacing of wide metal1
rect metal1 $ring $ring [expr {$width - $ring}] [expr {$y(0) + 1.64}]
rect metal1 $ring [expr {$y(5) - 1.64}] [expr {$width - $ring}] [expr {$y(5) + 1.64}]
rect metal1 $ring [expr {$y(10) - 1.64}] [expr {$width - $ring}] [expr {$height - $ring}]

foreach {group base diode copy} $groups {
    set gate $track($diode)
    set right [expr {$x($last) + 9.98}]

    # gate bars
    for {set r 0} {$r < 4} {incr r} {
        set yr $y([expr {$base + $r}])
        rect metal1 [expr {$gate - 0.2}] [expr {$yr - 1.64}] $right [expr {$yr - 1.41}]
        lappend vias $gate [expr {$yr - 1.525}]
        if {$r < 3} {
            rect metal1 [expr {$gate - 0.2}] [expr {$yr + 1.41}] $right [expr {$yr + $pitch_y - 1.41}]
            lappend vias $gate [expr {$yr + $pitch_y / 2}]
        } else {
            rect metal1 [expr {$gate - 0.2}] [expr {$yr + 1.41}] $right [expr {$yr + 1.64}]
            lappend vias $gate [expr {$yr + 1.525}]
        }
    }

    # top nets at column 0
    for {set r 0} {$r < 4} {incr r} {
        set yr $y([expr {$base + $r}])
        set net [expr {$r == 0 ? $diode : $copy}]
        rect metal1 [expr {$track($net) - 0.2}] [expr {$yr - 0.16}] [expr {$x(0) - $inner}] [expr {$yr + 0.16}]
        lappend vias $track($net) $yr
    }

    # sources of the last column to the ring
    for {set r 0} {$r < 4} {incr r} {
        set yr $y([expr {$base + $r}])
        rect metal1 [expr {$x($last) + $inner}] [expr {$yr - 0.3}] [expr {$width - $ring}] [expr {$yr + 0.3}]
    }

    # series jogs in the column gaps
    for {set c 0} {$c < $last} {incr c} {
        for {set r 0} {$r < 4} {incr r} {
            set xt [expr {$x($c) + $edge + 0.45 + 0.7 * $r}]
            set leave [expr {$y([expr {$base + $r}]) - 0.6}]
            set arrive [expr {$y([expr {$base + ($r + 3) % 4}]) + 0.6}]
            rect metal1 [expr {$x($c) + $inner}] [expr {$leave - 0.16}] [expr {$xt + 0.2}] [expr {$leave + 0.16}]
            rect metal1 [expr {$xt - 0.2}] [expr {$arrive - 0.16}] [expr {$x([expr {$c + 1}]) - $inner}] [expr {$arrive + 0.16}]
            rect metal2 [expr {$xt - 0.16}] [expr {min($leave, $arrive)}] [expr {$xt + 0.16}] [expr {max($leave, $arrive)}]
            lappend vias $xt $leave $xt $arrive
        }
    }
}

# tracks up to the ports
# each track turns right one level lower than the track to its left, so
# that none of the turns cross
set port_x {10 28 46 64}
set level [expr {$y(10) - 0.4}]
set index 1
foreach {group base diode copy} {M3 6 recycle_a fold_b M4 1 recycle_b fold_a} {
    foreach net [list $diode $copy] {
        set px [lindex $port_x [expr {$index - 1}]]
        set bottom [expr {$net eq $diode ? $y($base) - 1.725 : $y([expr {$base + 1}]) - 0.2}]
        rect metal2 [expr {$track($net) - 0.16}] $bottom [expr {$track($net) + 0.16}] [expr {$level + 0.16}]
        rect metal2 [expr {$track($net) - 0.16}] [expr {$level - 0.16}] [expr {$px + 1.5}] [expr {$level + 0.16}]
        rect metal2 $px [expr {$level - 0.16}] [expr {$px + 1.5}] $height
        box ${px}um [expr {$height - 1.5}]um [expr {$px + 1.5}]um ${height}um
        label $net c metal2
        port make $index
        set level [expr {$level - 0.7}]
        incr index
    }
}

# vss port on the top of the ring
set px 82
rect metal2 $px [expr {$height - 1.5}] [expr {$px + 1.5}] $height
foreach dx {0.4 1.1} {
    foreach dy {0.25 0.85} {
        lappend vias [expr {$px + $dx}] [expr {$height - 1.5 + $dy}]
    }
}
box ${px}um [expr {$height - 1.5}]um [expr {$px + 1.5}]um ${height}um
label vss c metal2
port make 5

# metal1 to metal2 vias
foreach {xv yv} $vias {
    rect metal1 [expr {$xv - 0.2}] [expr {$yv - 0.2}] [expr {$xv + 0.2}] [expr {$yv + 0.2}]
    rect metal2 [expr {$xv - 0.2}] [expr {$yv - 0.2}] [expr {$xv + 0.2}] [expr {$yv + 0.2}]
    rect via1 [expr {$xv - 0.13}] [expr {$yv - 0.13}] [expr {$xv + 0.13}] [expr {$yv + 0.13}]
}

writeall force
