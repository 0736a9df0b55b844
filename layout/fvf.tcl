source [file join [file dirname [info script]] paint.tcl]

# local interconnect to metal1
proc contact {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

load fvf -silent

# cc: units of 10 um x 10 um filled column by column into a grid three high.
# Each column's top plates are joined by a metal4 spine over them and the
# spines by a bar above the grid; the bottom plates reach metal4 on each
# unit's right edge, where a second spine runs down to a vss bar below.
set cc_units 17
set pitch_x 13.0
set pitch_y 12.0
set cc_x0 7.0
set cc_y0 8.0
set columns {}
for {set unit 0} {$unit < $cc_units} {incr unit} {
    set column [expr {$unit / 3}]
    set row [expr {$unit % 3}]
    set x [expr {$cc_x0 + $pitch_x * $column}]
    set y [expr {$cc_y0 + $pitch_y * $row}]
    device fvf_cc$unit cap_mim_m3_1 $x $y w 10 l 10 nx 1 ny 1
    if {$row == 0} {
        lappend columns $x $y
    } else {
        lset columns end $y
    }
}
set top_bar [expr {$cc_y0 + $pitch_y * 2 + 8.0}]
set bottom_bar [expr {$cc_y0 - 6.5}]
foreach {x y_last} $columns {
    wire metal4 1.6 [expr {$x - 0.73}] $cc_y0 [expr {$x - 0.73}] $top_bar
    wire metal4 0.48 [expr {$x + 5.67}] $bottom_bar [expr {$x + 5.67}] $y_last
}
set first_x [lindex $columns 0]
set last_x [lindex $columns end-1]
wire metal4 1.6 [expr {$first_x + 5.67}] $bottom_bar [expr {$last_x + 5.67}] $bottom_bar

# m1 over the grid's left half in an isolated p-well (deep n-well on vdd),
# its tap ring on out with its source; m2 on the right, thick oxide
set m1_x 14.0
set m1_y 62.0
device fvf_m1 nfet_01v8_lvt $m1_x $m1_y w 32 l 4 nf 1 guard 1 viagl 100
box [expr {$m1_x - 5.3}]um [expr {$m1_y - 19.4}]um [expr {$m1_x + 5.3}]um [expr {$m1_y + 19.4}]um
sky130::deep_nwell_draw

set m2_x 30.0
set m2_y 62.0
device fvf_m2 nfet_g5v0d10v5 $m2_x $m2_y w 0.42 l 6 nf 1 guard 1 viagl 100

# out: m1 source and tap ring, m2 drain, on metal2 under m2
set source_x [expr {$m1_x - 2.145}]
rect metal1 [expr {$m1_x - 2.8}] [expr {$m1_y - 15.0}] [expr {$source_x + 0.1}] [expr {$m1_y + 15.0}]
set out_y [expr {$m2_y - 3.0}]
via 1 $source_x $out_y
set m2_drain_x [expr {$m2_x + 3.145}]
via 1 $m2_drain_x $m2_y
wire metal2 0.4 $source_x $out_y $m2_drain_x $out_y
wire metal2 0.4 $m2_drain_x $out_y $m2_drain_x $m2_y

# ifvf: m1 drain down to the cc top bar
set drain_x [expr {$m1_x + 2.145}]
wire metal4 1.6 [expr {min($first_x - 0.73, $drain_x)}] $top_bar [expr {max($last_x - 0.73, $drain_x)}] $top_bar
via 1 $drain_x [expr {$m1_y - 12.0}]
wire metal2 0.4 $drain_x [expr {$m1_y - 12.0}] $drain_x $top_bar
via 2 $drain_x $top_bar
via 3 $drain_x $top_bar

# vss: m2 source to its ring's left side, then over m2 and down to the cc bottom bar
set m2_source_x [expr {$m2_x - 3.145}]
set m2_ring_x [expr {$m2_x - 3.815}]
rect metal1 [expr {$m2_ring_x - 0.1}] [expr {$m2_y - 0.15}] [expr {$m2_source_x + 0.1}] [expr {$m2_y + 0.15}]
via 1 $m2_ring_x $m2_y
set vss_y [expr {$m2_y + 4.0}]
set vss_x [expr {max($last_x + 5.67, $m2_x + 3.96) + 6.0}]
wire metal2 0.6 $m2_ring_x $m2_y $m2_ring_x $vss_y
wire metal2 0.6 $m2_ring_x $vss_y $vss_x $vss_y
wire metal2 0.6 $vss_x $vss_y $vss_x $bottom_bar
via 2 $vss_x $bottom_bar
via 3 $vss_x $bottom_bar
wire metal4 1.6 [expr {$last_x + 5.67}] $bottom_bar $vss_x $bottom_bar

# gate: m2 gate contact above the device
set gate_y [expr {$m2_y + 0.485}]
via 1 $m2_x $gate_y
wire metal2 0.4 $m2_x $gate_y $m2_x [expr {$m2_y + 2.5}]

# in: m1 gate contacts at both ends of the channel, joined on metal2
foreach side {-1 1} {
    via 1 [expr {$m1_x - 0.8}] [expr {$m1_y + $side * 16.275}]
}
set in_x [expr {$m1_x - 0.8}]
wire metal2 0.4 $in_x [expr {$m1_y - 16.275}] $in_x [expr {$m1_y - 14.0}]

# vdd: deep n-well ring, left side
set ring_x [expr {$m1_x - 5.3 - 0.03}]
contact $ring_x $m1_y

# ports, in the order of the schematic
set ports [list \
    vdd metal1 [list [expr {$ring_x - 0.145}] [expr {$m1_y - 0.145}] [expr {$ring_x + 0.145}] [expr {$m1_y + 0.145}]] \
    vss metal2 [list [expr {$vss_x - 0.3}] [expr {$vss_y - 0.3}] [expr {$vss_x + 0.3}] [expr {$vss_y + 0.3}]] \
    in metal2 [list [expr {$in_x - 0.2}] [expr {$m1_y - 15.0}] [expr {$in_x + 0.2}] [expr {$m1_y - 14.2}]] \
    out metal2 [list 24.0 [expr {$out_y - 0.2}] 25.0 [expr {$out_y + 0.2}]] \
    ifvf metal2 [list [expr {$drain_x - 0.2}] [expr {$top_bar + 1.0}] [expr {$drain_x + 0.2}] [expr {$top_bar + 2.0}]] \
    gate metal2 [list [expr {$m2_x - 0.2}] [expr {$m2_y + 1.5}] [expr {$m2_x + 0.2}] [expr {$m2_y + 2.5}]]]
set index 0
foreach {net layer area} $ports {
    rect $layer {*}$area
    label $net c $layer
    port make [incr index]
}

select top cell
writeall force
quit -noprompt
