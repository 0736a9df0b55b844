source [file join [file dirname [info script]] paint.tcl]

proc bbox {name} {
    select cell $name
    set b [lmap v [box values] {expr {$v / 200.0}}]
    select clear
    return $b
}

# a port's label in a subcell, read from its .mag file, in the subcell's own um
proc pin {cell net} {
    set scale 0.01
    set f [open $cell.mag]
    foreach line [split [read $f] \n] {
        if {[lindex $line 0] eq "magscale"} {
            set scale [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}]
        }
        if {[lindex $line 0] eq "rlabel" && [lindex $line end] eq $net} {
            lassign [lmap v [lrange $line 2 5] {expr {$v * $scale}}] x0 y0 x1 y1
        }
    }
    close $f
    return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}] $x0 $y0 $x1 $y1]
}

# the two arrays are drawn by their own scripts, each in a scope of its own
set here [file dirname [info script]]
foreach part {quad mirror} {
    apply {{file} {source $file}} $here/$part.tcl
}

load ota -silent

# mirror at the bottom, quad above it past a routing channel, loads and
# cascodes in a column right of the quad
foreach {cell inst} {ota_mirror mirror ota_quad quad} {
    box 0 0 0 0
    select cell [getcell $cell]
    identify $inst
    select clear
}
lassign [bbox mirror] - - mirror_w mirror_h
set channel 7.5
set quad_y [expr {$mirror_h + $channel}]
select cell quad
move to 0um ${quad_y}um
select clear
lassign [bbox quad] - - quad_w
set ox [expr {$quad_w + 1.5}]
set oy $quad_y

# channel tracks on metal3, lowest first
set track [dict create]
foreach net {vss recycle_a recycle_b fold_a fold_b} step {1.0 2.2 3.4 4.6 5.8} {
    dict set track $net [expr {$mirror_h + $step}]
}

# nmos cascodes, each in its own ring: left strip load_gate or fold_b,
# right strip fold_a or out, so load_gate and out run straight up
set c1 [expr {$ox + 13.5}]
set c2 [expr {$ox + 22.0}]
set y5 [expr {$oy + 6.0}]
device M5a nfet_01v8 $c1 $y5 w 10 l 4 nf 1 guard 1 viagl 100
device M5b nfet_01v8 $c2 $y5 w 10 l 4 nf 1 guard 1 viagl 100

# pmos cascodes above them
set y7 [expr {$oy + 24.0}]
device M7a pfet_01v8_lvt $c1 $y7 w 20 l 4 nf 1 guard 1 viagt 100
device M7b pfet_01v8_lvt $c2 $y7 w 20 l 4 nf 1 guard 1 viagt 100

# load mirror as a cross quad: M6a units on one diagonal, M6b on the other,
# every unit with source left and drain right
set x6 [list [expr {$ox + 8.5}] [expr {$ox + 27.0}]]
set y6 [list [expr {$oy + 39.0}] [expr {$oy + 45.2}]]
set loads {M6a0 M6b0 M6b1 M6a1}
foreach name $loads row {0 0 1 1} col {0 1 0 1} {
    device $name pfet_01v8_lvt [lindex $x6 $col] [lindex $y6 $row] w 2.5 l 15 nf 1 guard 1 viagl 100
}
rect nwell [expr {$ox + 0.02}] [expr {$y7 - 11.1}] [expr {$ox + 35.48}] [expr {[lindex $y6 1] + 2.345}]

# column wiring: metal2 runs up and down on the source and drain strips,
# metal3 across
proc at {x y} {
    global ox oy
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}
proc v {lower x y} { via $lower {*}[at $x $y] }
proc w {layer x0 y0 x1 y1 {width 0.4}} { wire $layer $width {*}[at $x0 $y0] {*}[at $x1 $y1] }
proc gate {x y} { v 1 $x $y; v 2 $x $y }

set xc1 [expr {$c1 - $ox}]
set xc2 [expr {$c2 - $ox}]
set sd 2.145

# load_gate: M5a and M7a left strips, the M6 gates
v 1 [expr {$xc1 - $sd}] 6.0
v 1 [expr {$xc1 - $sd}] 24.0
w metal2 [expr {$xc1 - $sd}] 6.0 [expr {$xc1 - $sd}] 33.0
v 2 [expr {$xc1 - $sd}] 33.0
w metal3 [expr {$xc1 - $sd}] 33.0 17.35 33.0
v 2 17.35 33.0
w metal2 17.35 33.0 17.35 46.77
foreach row {39.0 45.2} {
    set yg [expr {$row + 1.57}]
    gate 15.0 $yg
    gate 20.5 $yg
    w metal3 15.0 $yg 20.5 $yg
    v 2 17.35 $yg
}

# load_a: M7a right strip, M6a0 and M6a1 drains
v 1 15.645 24.0
w metal2 15.645 24.0 15.645 35.4
v 1 16.145 39.0
w metal2 16.145 35.4 16.145 39.0
w metal2 15.645 35.4 16.145 35.4
v 2 16.145 35.4
w metal3 16.145 35.4 18.15 35.4
v 2 18.15 35.4
w metal2 18.15 35.4 18.15 48.0
v 2 18.15 48.0
w metal3 18.15 48.0 34.645 48.0
v 2 34.645 48.0
v 1 34.645 45.2
w metal2 34.645 45.2 34.645 48.0

# load_b: M7b left strip, M6b0 and M6b1 drains
v 1 19.855 24.0
w metal2 19.855 24.0 19.855 36.3
v 2 19.855 36.3
w metal3 19.855 36.3 36.3 36.3
v 1 34.645 39.0
w metal2 34.645 36.3 34.645 39.0
v 2 34.645 36.3
v 1 16.145 45.2
w metal2 16.145 45.2 16.145 48.9
v 2 16.145 48.9
w metal3 16.145 48.9 36.3 48.9
v 2 36.3 48.9
w metal2 36.3 36.3 36.3 48.9
v 2 36.3 36.3

# vdd: M6 sources tied to their rings, M7 rings from their top side
foreach xs {0.855 19.355} ring {0.17 18.67} {
    foreach row {39.0 45.2} {
        v 1 $xs $row
        rect metal1 {*}[at $ring [expr {$row - 0.3}]] {*}[at [expr {$xs + 0.115}] [expr {$row + 0.3}]]
    }
    w metal2 $xs 38.0 $xs 46.2
    v 2 $xs 42.1
}
foreach xc [list $xc1 $xc2] {
    v 1 $xc 34.83
    w metal2 $xc 34.83 $xc 42.1
    v 2 $xc 42.1
}
w metal3 0.855 42.1 37.5 42.1

# vcp and vcn on the lower gate strips
foreach xc [list $xc1 $xc2] {
    gate $xc 13.68
    gate $xc 0.725
}
w metal3 $xc1 13.68 37.5 13.68
w metal3 $xc1 0.725 37.5 0.725

# out: M5b and M7b right strips, down to the load capacitor
v 1 24.145 6.0
v 1 24.145 24.0
w metal2 24.145 -0.6 24.145 24.0
v 2 24.145 -0.6
v 3 24.145 -0.6

# fold_a, fold_b and vss into the channel
v 1 15.645 6.0
v 1 19.855 6.0
w metal2 15.645 6.0 15.645 [expr {[dict get $track fold_a] - $oy}]
w metal2 19.855 6.0 19.855 [expr {[dict get $track fold_b] - $oy}]
v 2 15.645 [expr {[dict get $track fold_a] - $oy}]
v 2 19.855 [expr {[dict get $track fold_b] - $oy}]
v 1 [expr {$xc1 - 2.715}] 2.0
v 1 [expr {$xc2 - 2.715}] 2.0
w metal2 [expr {$xc2 - 2.715}] 2.0 17.5 2.0
set yvss [expr {[dict get $track vss] - $oy}]
foreach xs [list [expr {$xc1 - 2.715}] 17.5] {
    w metal2 $xs 2.0 $xs $yvss
    v 2 $xs $yvss
}

# channel: each pin of the quad and the mirror drops or rises on metal2 to
# its track, and the track runs on metal3 to every point of its net
set points [dict create]
foreach net {recycle_a fold_a recycle_b fold_b} {
    lassign [pin ota_quad $net] x
    dict lappend points $net $x
    wire metal2 0.8 $x $quad_y $x [dict get $track $net]
    via 2 $x [dict get $track $net]
}
foreach net {recycle_a fold_b recycle_b fold_a vss} {
    lassign [pin ota_mirror $net] x
    dict lappend points $net $x
    wire metal2 0.8 $x $mirror_h $x [dict get $track $net]
    via 2 $x [dict get $track $net]
}
dict lappend points fold_a [expr {$ox + 15.645}]
dict lappend points fold_b [expr {$ox + 19.855}]
dict lappend points vss [expr {$ox + $xc1 - 2.715}] [expr {$ox + 17.5}]
dict for {net xs} $points {
    set y [dict get $track $net]
    wire metal3 0.5 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# load capacitor over the mirror, its top edge just under the channel.
# The kit's array joins its plates only down each column, so the top plates
# are joined by a metal4 bar over the array and the bottom plates by metal3
# bridges across the column gaps.
set cl_x [expr {$mirror_w / 2}]
set cl_y [expr {$mirror_h - 24.6}]
device CL cap_mim_m3_1 $cl_x $cl_y w 22.5 l 22.5 nx 4 ny 2
set bar [expr {$cl_y + 24.9}]
set out_x [expr {$ox + 24.145}]
set stubs {}
foreach column {-39.07 -13.51 12.05 37.61} {
    set x [expr {$cl_x + $column}]
    lappend stubs $x
    rect metal4 [expr {$x - 0.26}] [expr {$cl_y + 23.9}] [expr {$x + 0.26}] $bar
}
wire metal4 0.8 [lindex $stubs 0] $bar [tcl::mathfunc::max $out_x {*}$stubs] $bar
wire metal4 0.8 $out_x $bar $out_x [expr {$oy - 0.6}]
foreach gap {-25.56 0 25.56} {
    set x [expr {$cl_x + $gap}]
    rect metal3 [expr {$x - 0.75}] [expr {$cl_y + 10.0}] [expr {$x + 0.75}] [expr {$cl_y + 12.0}]
}
lassign [pin ota_mirror vss] vss_x
rect metal3 [expr {$vss_x - 1.0}] [expr {$cl_y + 22.0}] [expr {$vss_x + 1.0}] [dict get $track vss]

# ports, in the order of the schematic
set right [expr {$ox + 37.5}]
set ports [list \
    vdd metal3 [list [expr {$right - 1.0}] [expr {$oy + 41.9}] $right [expr {$oy + 42.3}]] \
    vss metal3 [list [expr {$vss_x - 1.0}] [expr {[dict get $track vss] - 0.25}] [expr {$vss_x + 1.0}] [expr {[dict get $track vss] + 0.25}]] \
    inp metal2 [lrange [pin ota_quad inp] 2 5] \
    inn metal2 [lrange [pin ota_quad inn] 2 5] \
    out metal2 [list [expr {$out_x - 0.2}] [expr {$oy + 8.0}] [expr {$out_x + 0.2}] [expr {$oy + 10.0}]] \
    tail metal2 [lrange [pin ota_quad tail] 2 5] \
    vcn metal3 [list [expr {$right - 1.0}] [expr {$oy + 0.525}] $right [expr {$oy + 0.925}]] \
    vcp metal3 [list [expr {$right - 1.0}] [expr {$oy + 13.48}] $right [expr {$oy + 13.88}]]]
set index 0
foreach {net layer area} $ports {
    lassign $area x0 y0 x1 y1
    if {$net in {inp inn tail}} {
        set y0 [expr {$y0 + $quad_y}]
        set y1 [expr {$y1 + $quad_y}]
    }
    rect $layer $x0 $y0 $x1 $y1
    label $net c $layer
    port make [incr index]
}

select top cell
writeall force
quit -noprompt
