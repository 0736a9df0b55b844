source [file join [file dirname [info script]] paint.tcl]

proc terminal {net layer x0 y0 x1 y1} {
    global index
    rect $layer $x0 $y0 $x1 $y1
    label $net c $layer
    port make [incr index]
}

load coupling -silent

# start from an empty cell when rerun over old output
box -1000um -1000um 1000um 1000um
select area
delete
select clear

# capacitor arrays
# In the unit's own frame the bottom plate (metal3) spans 11.86 um x 10.4 um
# about its centre, the MIM layer runs from -5.73 um to 4.27 um across, and
# a via3 column at 5.43 um to 5.91 um brings the bottom plate up to metal4.
# The columns are 13.06 um apart, not 12 um, because a bottom plate must
# keep 1.34 um from the MIM layer of a neighbour on another net (capm.11).
set pitch_x 13.06
set pitch_y 12.0
set centre 10.0
set row0 8.0
set last 12

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 10 l 10 nx 1 ny 1
select top cell
set unit [lindex [cellname list children] 0]
select cell unit
delete
select clear

proc column_x {c} {
    global centre pitch_x
    return [expr {$centre + 5.93 + $c * $pitch_x}]
}
proc row_y {r} {
    global row0 pitch_y
    return [expr {$row0 + $r * $pitch_y}]
}

# 13 x 13 places a side: a ring of dummies around an 11 x 11 core whose
# centre unit is cf, with five dummies cut from each corner of the core so
# that the 100 cin units are symmetric about cf in both directions
proc role {c r} {
    global last
    if {$c == 0 || $r == 0 || $c == $last || $r == $last} { return dummy }
    set i [expr {$c - 1}]
    set j [expr {$r - 1}]
    set a [expr {min($i, 10 - $i)}]
    set b [expr {min($j, 10 - $j)}]
    if {($a == 0 && $b <= 2) || ($b == 0 && $a <= 2)} { return dummy }
    if {$i == 5 && $j == 5} { return cf }
    return cin
}
proc active {c r} {
    return [expr {[role $c $r] in {cin cf}}]
}
# the net of a unit's bottom plate, for merging neighbours
proc plate {c r} {
    set role [role $c $r]
    if {$role eq "cf"} { return cf_$c$r }
    return $role
}

# every shape of an array is given as (u, y), u measured outward from the
# centre line, and lands at x = side * u, so the two arrays mirror each other
proc arect {side layer u0 y0 u1 y1} {
    rect $layer [expr {$side * $u0}] $y0 [expr {$side * $u1}] $y1
}
proc avia {side lower u y} {
    via $lower [expr {$side * $u}] $y
}

proc array {side prefix} {
    global unit last pitch_x pitch_y

    # units, the left array turned over so both have their via3 columns outward
    set count 0
    for {set c 0} {$c <= $last} {incr c} {
        for {set r 0} {$r <= $last} {incr r} {
            set x [expr {$side * [column_x $c]}]
            set y [row_y $r]
            box [expr {$x - 5.93}]um [expr {$y - 5.2}]um [expr {$x - 5.93}]um [expr {$y - 5.2}]um
            getcell $unit
            if {$side < 0} { sideways }
            move to [expr {$x - 5.93}]um [expr {$y - 5.2}]um
            identify ${prefix}_[role $c $r]_${c}_$r
            select clear
        }
    }

    for {set c 0} {$c <= $last} {incr c} {
        for {set r 0} {$r <= $last} {incr r} {
            set u [column_x $c]
            set y [row_y $r]
            set net [plate $c $r]

            # bottom plates of one net merged across the gaps
            if {$c < $last && [plate [expr {$c + 1}] $r] eq $net} {
                arect $side metal3 [expr {$u + 5.9}] [expr {$y - 5.2}] [expr {$u + $pitch_x - 5.9}] [expr {$y + 5.2}]
            }
            if {$r < $last && [plate $c [expr {$r + 1}]] eq $net} {
                arect $side metal3 [expr {$u - 5.93}] [expr {$y + 5.1}] [expr {$u + 5.93}] [expr {$y + $pitch_y - 5.1}]
            }
            if {$c < $last && $r < $last && [plate [expr {$c + 1}] $r] eq $net
                    && [plate $c [expr {$r + 1}]] eq $net
                    && [plate [expr {$c + 1}] [expr {$r + 1}]] eq $net} {
                arect $side metal3 [expr {$u + 5.9}] [expr {$y + 5.1}] [expr {$u + $pitch_x - 5.9}] [expr {$y + $pitch_y - 5.1}]
            }

            # top plates of a column joined on metal4
            if {[active $c $r] && $r < $last && [active $c [expr {$r + 1}]]} {
                arect $side metal4 [expr {$u - 2.73}] [expr {$y + 4.7}] [expr {$u + 1.27}] [expr {$y + $pitch_y - 4.7}]
            }

            # a dummy's top plate shorted to its bottom plate
            if {[role $c $r] eq "dummy"} {
                arect $side metal4 [expr {$u + 4.0}] [expr {$y - 1.0}] [expr {$u + 5.5}] [expr {$y + 1.0}]
            }
        }
    }
}

array 1 right
array -1 left

# the arrays' landmarks, in (u, y)
set u_cf [expr {[column_x 6] + 4.85}]
set y_cf [row_y 6]
set y_bus [expr {[row_y 6] + $pitch_y / 2}]
set u_edge [expr {[column_x $last] + 5.93}]
set y_top [expr {[row_y $last] + 5.2}]

foreach side {-1 1} {
    # top plates: a metal4 bus in the row gap above cf crosses every column
    # and leaves the array towards the centre
    arect $side metal4 1.0 [expr {$y_bus - 0.5}] [expr {[column_x 11] + 1.27}] [expr {$y_bus + 0.5}]
    avia $side 3 1.0 $y_bus
    avia $side 2 1.0 $y_bus

    # cf's bottom plate drops to metal2 beneath the electrode plates, runs
    # down its column and leaves under the bottom dummy row
    avia $side 2 $u_cf $y_cf
    arect $side metal2 [expr {$u_cf - 0.25}] [row_y 0] [expr {$u_cf + 0.25}] $y_cf
    arect $side metal2 3.25 [expr {[row_y 0] - 0.25}] [expr {$u_cf + 0.25}] [expr {[row_y 0] + 0.25}]

    # electrode plate out to the side on metal2 under the dummy column
    set u [expr {[column_x 11] + 4.85}]
    avia $side 2 $u $y_cf
    arect $side metal2 $u [expr {$y_cf - 0.25}] [expr {$u_edge + 1.5}] [expr {$y_cf + 0.25}]
}

# vss rail under both arrays, joined to the bottom dummy rows
rect metal3 [expr {-$u_edge}] 0.8 $u_edge 3.0

# centre devices
# pseudo-resistor elements, each pfet in its own well on cp or cn with the
# well tap ring on the centre-node side; S1, S2 and S3 in one isolated p-well
set y_upper 100.0
set y_lower 56.0
set y_switch 74.0
device Mrp1 pfet_01v8 -5.0 $y_upper w 0.42 l 0.6 nf 1 guard 1 viagl 100
device Mrp2 pfet_01v8 -5.0 $y_lower w 0.42 l 0.6 nf 1 guard 1 viagl 100
device Mrn1 pfet_01v8 5.0 $y_upper w 0.42 l 0.6 nf 1 guard 1 viagr 100
device Mrn2 pfet_01v8 5.0 $y_lower w 0.42 l 0.6 nf 1 guard 1 viagr 100
device S1 nfet_01v8_lvt -1.5 $y_switch w 0.42 l 0.15 nf 1 guard 1 viagl 100
device S2 nfet_01v8_lvt 1.5 $y_switch w 0.42 l 0.15 nf 1 guard 1 viagt 100
device S3 nfet_01v8_lvt 5.0 $y_switch w 0.42 l 0.15 nf 1 guard 1 viagr 100

# pseudo-resistors: gate and inner strip on the outer terminal, outer strip
# and ring on the centre node
foreach side {-1 1} {
    foreach y [list $y_upper $y_lower] outer [list 1.0 3.25] {
        set x [expr {$side * 5.0}]
        rect metal1 [expr {$x - $side * 0.2}] $y [expr {$x - $side * 0.56}] [expr {$y + 0.645}]
        rect metal1 [expr {$x - $side * 0.33}] [expr {$y - 0.1}] [expr {$side * $outer}] [expr {$y + 0.1}]
        via 1 [expr {$side * $outer}] $y
        rect metal1 [expr {$x + $side * 0.33}] [expr {$y - 0.1}] [expr {$side * 8.0}] [expr {$y + 0.1}]
        via 1 [expr {$side * 8.0}] $y
    }
    wire metal2 0.4 [expr {$side * 8.0}] $y_lower [expr {$side * 8.0}] $y_upper
}

# isolated p-well: deep n-well with its n-well ring on vdd, one p-well
# under all three switches
set dnw {-4.8 70.0 8.3 78.0}
lassign $dnw dx0 dy0 dx1 dy1
rect dnwell $dx0 $dy0 $dx1 $dy1
rect nwell [expr {$dx0 - 0.4}] [expr {$dy0 - 0.4}] [expr {$dx1 + 0.4}] [expr {$dy1 + 0.4}]
box [expr {$dx0 + 1.03}]um [expr {$dy0 + 1.03}]um [expr {$dx1 - 1.03}]um [expr {$dy1 - 1.03}]um
erase nwell
rect pwell [expr {$dx0 + 1.03}] [expr {$dy0 + 1.03}] [expr {$dx1 - 1.03}] [expr {$dy1 - 1.03}]
set y_tap [expr {$dy1 - 0.4}]
rect nsd 2.5 [expr {$y_tap - 0.35}] 5.5 [expr {$y_tap + 0.35}]
rect nsc 2.7 [expr {$y_tap - 0.17}] 5.3 [expr {$y_tap + 0.17}]
rect li 2.6 [expr {$y_tap - 0.25}] 5.4 [expr {$y_tap + 0.25}]
rect mcon 3.915 [expr {$y_tap - 0.085}] 4.085 [expr {$y_tap + 0.085}]
via 1 4.0 $y_tap
wire metal2 0.4 4.0 $y_tap 4.0 $y_top

# S1: inp to vref, source strip tied to its ring
set y $y_switch
rect metal1 -2.405 [expr {$y - 0.1}] -1.605 [expr {$y + 0.1}]
rect metal1 -3.25 [expr {$y - 0.1}] -2.405 [expr {$y + 0.1}]
via 1 -3.25 $y
rect metal1 -1.395 [expr {$y - 0.1}] -1.0 [expr {$y + 0.1}]
via 1 -1.0 $y

# S2: inn to out, ring tied to vref from its top side
rect metal1 1.0 [expr {$y - 0.1}] 1.395 [expr {$y + 0.1}]
via 1 1.0 $y
via 1 1.9 [expr {$y + 1.0}]

# S3: out to vref; out joins S2's right strip
rect metal1 1.605 [expr {$y - 0.1}] 4.895 [expr {$y + 0.1}]
via 1 3.25 $y
rect metal1 5.105 [expr {$y - 0.1}] 5.905 [expr {$y + 0.1}]
via 1 5.79 [expr {$y - 0.6}]

# vref across the top of the p-well on metal3
set y_vref [expr {$y + 3.0}]
foreach x {-3.25 1.9 5.79} from [list $y [expr {$y + 1.0}] [expr {$y - 0.6}]] {
    wire metal2 0.4 $x $from $x $y_vref
    via 2 $x $y_vref
}
wire metal3 0.4 -3.25 $y_vref 5.79 $y_vref

# gates: rst on S1 and S2, en_b on S3, from the lower gate contacts
# the upper gate contacts are left unwired, so they get enough metal1 for
# the minimum area
foreach x {-1.5 1.5 5.0} {
    via 1 $x [expr {$y - 0.6}]
    rect metal1 [expr {$x - 0.2}] [expr {$y + 0.37}] [expr {$x + 0.2}] [expr {$y + 0.6}]
}
set y_rst 70.0
set y_en_b 68.0
wire metal2 0.4 1.5 [expr {$y - 0.6}] 1.5 $y_rst
via 2 1.5 $y_rst
via 2 -1.5 $y_rst
wire metal3 0.4 -1.5 $y_rst 1.5 $y_rst
wire metal2 0.4 5.0 [expr {$y - 0.6}] 5.0 $y_en_b
via 2 5.0 $y_en_b
via 2 1.0 $y_en_b
wire metal3 0.4 1.0 $y_en_b 5.0 $y_en_b

# centre verticals on metal2
set y_pin 4.0
wire metal2 0.4 -1.0 $y -1.0 $y_upper
wire metal2 0.4 1.0 $y 1.0 $y_upper
wire metal2 0.4 -3.25 $y_pin -3.25 $y
wire metal2 0.4 3.25 $y_pin 3.25 $y
wire metal2 0.4 -1.5 $y_pin -1.5 [expr {$y - 0.6}]
wire metal2 0.4 1.0 $y_pin 1.0 $y_en_b

# substrate taps on vss, one a side of the centre
foreach x {-6.5 6.5} {
    rect psd [expr {$x - 0.6}] 1.55 [expr {$x + 0.6}] 2.25
    rect psc [expr {$x - 0.4}] 1.73 [expr {$x + 0.4}] 2.07
    rect li [expr {$x - 0.5}] 1.65 [expr {$x + 0.5}] 2.15
    rect mcon [expr {$x - 0.085}] 1.815 [expr {$x + 0.085}] 1.985
    via 1 $x 1.9
    via 2 $x 1.9
}

# ports, in the order of the schematic
set index 0
terminal vdd metal2 3.8 [expr {$y_top - 1.0}] 4.2 $y_top
terminal vss metal3 -0.5 0.8 0.5 3.0
terminal elp metal2 [expr {-$u_edge - 1.5}] [expr {$y_cf - 0.25}] [expr {-$u_edge - 0.5}] [expr {$y_cf + 0.25}]
terminal eln metal2 [expr {$u_edge + 0.5}] [expr {$y_cf - 0.25}] [expr {$u_edge + 1.5}] [expr {$y_cf + 0.25}]
terminal vref metal2 -3.45 $y_pin -3.05 [expr {$y_pin + 1.0}]
terminal inp metal4 -4.0 [expr {$y_bus - 0.5}] -3.0 [expr {$y_bus + 0.5}]
terminal inn metal4 3.0 [expr {$y_bus - 0.5}] 4.0 [expr {$y_bus + 0.5}]
terminal rst metal2 -1.7 $y_pin -1.3 [expr {$y_pin + 1.0}]
terminal en_b metal2 0.8 $y_pin 1.2 [expr {$y_pin + 1.0}]
terminal out metal2 3.05 $y_pin 3.45 [expr {$y_pin + 1.0}]
terminal cp metal2 -8.2 [expr {$y_lower + 5.0}] -7.8 [expr {$y_lower + 6.0}]
terminal cn metal2 7.8 [expr {$y_lower + 5.0}] 8.2 [expr {$y_lower + 6.0}]

select top cell
writeall force
quit -noprompt
