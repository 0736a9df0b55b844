load bias -silent

# start from an empty cell when rerun over old output
box -1000um -1000um 1000um 1000um
select area
delete
select clear

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc wire {layer w x0 y0 x1 y1} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
        [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.2
    square metal2 $x $y 0.2
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
    square via3 $x $y 0.16
}

# one generated cell for each size, every device an instance of it placed
# by its origin
set defs [dict create]
proc place {name type w l nf x y} {
    global defs
    set key [list $type $w $l $nf]
    if {![dict exists $defs $key]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type bias_gen w $w l $l nf $nf m 1 \
            guard 0 topc 1 botc 0
        select cell bias_gen
        dict set defs $key [instance list celldef]
        delete
        select clear
    }
    box 0 0 0 0
    getcell [dict get $defs $key] child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc mim {name w l x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 bias_gen w $w l $l nx 1 ny 1
    select cell bias_gen
    set def [instance list celldef]
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# a device placed by the bottom edge of its diffusion
proc device {name type w l nf x yb} {
    global dev
    set p [string match pfet* $type]
    set lift [expr {$p ? 0.18 : 0.155}]
    place $name $type $w $l $nf $x [expr {$yb + $w / 2.0 + $lift}]
    set gate [expr {$yb + $w + ($p ? 0.205 : 0.16)}]
    dict set dev $name [dict create x $x yb $yb w $w l $l nf $nf gate $gate]
}

proc get {name key} {
    global dev
    return [dict get $dev $name $key]
}

# strip k of a device counted from the left, or left and right of one finger
proc strip {name side} {
    set x [get $name x]
    set l [get $name l]
    set nf [get $name nf]
    if {$side eq "left"} { set side 0 }
    if {$side eq "right"} { set side $nf }
    return [expr {$x + ($side - $nf / 2.0) * ($l + 0.29)}]
}

proc centre {name} {
    return [expr {[get $name yb] + [get $name w] / 2.0}]
}

# strip down to the rail below the row
proc to_rail {name side rail} {
    set xs [strip $name $side]
    rect metal1 [expr {$xs - 0.115}] $rail [expr {$xs + 0.115}] [expr {[get $name yb] + 0.05}]
}

# strip up to its own gate contact
proc tie {name side} {
    set xs [strip $name $side]
    set s [expr {$side eq "left" || $side == 0 ? -1 : 1}]
    set top [expr {[get $name gate] + 0.23}]
    set inner [expr {$xs - $s * 0.3}]
    rect metal1 [expr {min($xs + $s * 0.115, $inner)}] [expr {[get $name yb] + [get $name w] - 0.1}] \
        [expr {max($xs + $s * 0.115, $inner)}] $top
}

# right strip of one device to the left strip of the next
proc bridge {a b} {
    set xa [strip $a right]
    set xb [strip $b left]
    set yb [get $a yb]
    rect metal1 [expr {$xa - 0.115}] [expr {$yb + 0.1}] [expr {$xb + 0.115}] [expr {$yb + 0.4}]
}

# where a terminal leaves the device. Short channels leave no room for
# three vertical stubs over the device, so their strips jog outwards on
# metal1 first.
proc terminal {name side {at {}}} {
    set x [get $name x]
    if {$side eq "gate"} {
        if {$at eq ""} { set at $x }
        set y [expr {[get $name gate] + 0.2}]
        square metal1 $at $y 0.2
        return [list $at $y]
    }
    set xs [strip $name $side]
    set y [centre $name]
    if {[get $name l] < 1} {
        set s [expr {$side eq "left" ? -1 : 1}]
        set xj [expr {$x + $s * 0.845}]
        rect metal1 [expr {min($xs, $xj)}] [expr {$y - 0.2}] [expr {max($xs, $xj)}] [expr {$y + 0.2}]
        return [list $xj $y]
    }
    return [list $xs $y]
}

# channel tracks, one per net, lowest first
set nets {
    delay vss en rst vdd tail ibias branch0 branch1 branch2 branch3 ifvf vcn
    vcp en_b restore restore_b trim0 trim0_b trim1 trim1_b trim2 trim2_b
    trim3 trim3_b vcn_mid
}
set channel_y 34.0
set pitch 0.8
set slot [dict create]
foreach net $nets {
    dict set slot $net [expr {$channel_y + $pitch * [dict size $slot]}]
}
set reach [dict create]

# stubs to a net's track
# The array and the nmos row reach the channel on metal2, the capacitor
# plates and the pmos rows on metal4.
proc stub {net x y} {
    global slot reach
    set yt [dict get $slot $net]
    wire metal2 0.3 $x $y $x $yt
    via2 $x $yt
    dict lappend reach $net $x
}

proc drop2 {net point} {
    global slot reach
    lassign $point x y
    set yt [dict get $slot $net]
    via1 $x $y
    wire metal2 0.3 $x $y $x $yt
    via2 $x $yt
    dict lappend reach $net $x
}

proc drop4 {net point} {
    global slot reach
    lassign $point x y
    set yt [dict get $slot $net]
    via1 $x $y
    via2 $x $y
    via3 $x $y
    wire metal4 0.3 $x $y $x $yt
    via3 $x $yt
    dict lappend reach $net $x
}

proc plate {net x y w} {
    global slot reach
    set yt [dict get $slot $net]
    wire metal4 $w $x $y $x $yt
    via3 $x $yt
    dict lappend reach $net $x
}

# a tap strip with its rail on metal1
proc tap {kind x0 x1 y} {
    rect ${kind}subdiff $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    rect locali $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    rect metal1 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    rect ${kind}subdiffcont [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
}

proc tap_column {x y0 y1} {
    rect nsubdiff [expr {$x - 0.205}] $y0 [expr {$x + 0.205}] $y1
    rect locali [expr {$x - 0.205}] $y0 [expr {$x + 0.205}] $y1
    rect metal1 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    rect nsubdiffcont [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y1 - 0.12}]
    rect viali [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y1 - 0.12}]
}

# mirror array
# An 8 x 8 core of unit pfets (W 1, L 4) on the ibias gate line inside a
# ring of dummies. R is the reference diode, T the fixed tail, 0 to 3 the
# trim groups, F the follower's source and N the vcn feed. Row 0 is at the
# bottom. The reference holds the centre, every group but the single trim0
# unit is point symmetric about it, and trim2 and trim3 are also mirror
# symmetric about both axes. trim0 sits next to the reference and the tail
# unit opposite it completes its pair, so the tail with trim0 on is
# symmetric too.
set core {
    {F F F N T T F F}
    {T T T 3 3 T T T}
    {T T 2 1 T 2 T T}
    {T 3 T R R T 3 T}
    {T 3 T R R T 3 T}
    {T T 2 0 1 2 T T}
    {T T T 3 3 T T T}
    {F F T T N F F F}
}
set group_net {R ibias T tail 0 branch0 1 branch1 2 branch2 3 branch3 F ifvf N vcn}
# band slot of each group's track, four at most in a row
set group_slot {T -1.3 2 -0.55 3 -0.55 F -0.55 0 0.2 R 0.2 N 0.2 1 0.95}

set ax 9.5
set ay 1.8
set px 5.4
set py 3.2
proc col_x {j} { global ax px; return [expr {$ax + ($j + 1) * $px}] }
proc row_y {i} { global ay py; return [expr {$ay + ($i + 1) * $py}] }

# the array's own verticals on metal2, left of its ring
set vertical {tail 5.75 ibias 5.0 branch3 4.25 branch2 3.5 branch1 2.75 branch0 2.0 ifvf 1.25 vcn 0.5}

set xl [expr {$ax - 3.0}]
set xr [expr {[col_x 8] + 3.0}]
for {set i -1} {$i <= 8} {incr i} {
    set yo [row_y $i]
    for {set j -1} {$j <= 8} {incr j} {
        set xc [col_x $j]
        set dummy [expr {$i < 0 || $i > 7 || $j < 0 || $j > 7}]
        if {$dummy} {
            set name XD_${i}_$j
        } else {
            set key [string index [lindex $core $i] [expr {2 * $j}]]
            set name XU_${i}_${j}_$key
        }
        place $name pfet_01v8 1 4 1 $xc $yo

        # source to the rail
        rect metal1 [expr {$xc - 2.26}] [expr {$yo - 1.2}] [expr {$xc - 2.03}] [expr {$yo - 0.68}]
        if {$dummy} {
            rect metal1 [expr {$xc - 2.26}] [expr {$yo + 0.2}] [expr {$xc - 1.9}] [expr {$yo + 0.755}]
            rect metal1 [expr {$xc + 2.03}] [expr {$yo - 1.2}] [expr {$xc + 2.26}] [expr {$yo - 0.68}]
        } else {
            set yt [expr {$yo + [dict get $group_slot $key]}]
            set xd [expr {$xc + 2.145}]
            via1 $xd [expr {$yo - 0.18}]
            wire metal2 0.3 $xd [expr {$yo - 0.18}] $xd $yt
            via2 $xd $yt
            dict lappend band($i) $key $xd
        }
    }
}

# rails over the tap strips, one below every row and one above the top row,
# joined by the ring's sides
for {set i -1} {$i <= 9} {incr i} {
    tap n $xl $xr [expr {[row_y $i] - 1.2}]
}
set ring_bottom [expr {[row_y -1] - 1.405}]
set ring_top [expr {[row_y 9] - 0.995}]
tap_column [expr {$xl + 0.205}] $ring_bottom $ring_top
tap_column [expr {$xr - 0.205}] $ring_bottom $ring_top
rect nwell [expr {$xl - 0.4}] [expr {$ring_bottom - 0.4}] [expr {$xr + 0.4}] [expr {$ring_top + 0.4}]

# gate line, a bar along each core row joined by a spine in the first column gap
set spine [expr {[col_x -1] + 2.7}]
for {set i 0} {$i < 8} {incr i} {
    set yo [row_y $i]
    rect metal1 [expr {$spine - 0.2}] [expr {$yo + 0.525}] [expr {[col_x 7] + 1.98}] [expr {$yo + 0.755}]
    via1 $spine [expr {$yo + 0.64}]
}
wire metal2 0.4 $spine [expr {[row_y 0] + 0.64}] $spine [expr {[row_y 7] + 0.64}]

# band tracks out to the verticals
set lowest [dict create]
for {set i 0} {$i < 8} {incr i} {
    dict for {key xs} $band($i) {
        set net [dict get $group_net $key]
        set yt [expr {[row_y $i] + [dict get $group_slot $key]}]
        set xv [dict get $vertical $net]
        wire metal3 0.4 $xv $yt [tcl::mathfunc::max {*}$xs] $yt
        via2 $xv $yt
        if {$net eq "ibias"} {
            via2 $spine $yt
        }
        if {![dict exists $lowest $net]} {
            dict set lowest $net $yt
        }
    }
}
dict for {net xv} $vertical {
    stub $net $xv [dict get $lowest $net]
}

# array supply from the top of the ring's left side
set vdd_x [expr {$xl + 0.205}]
via1 $vdd_x [expr {$ring_top - 0.2}]
stub vdd $vdd_x [expr {$ring_top - 0.2}]

# timer and power-on reset capacitors right of the array, side by side
set cd_x 71.0
set cd_y 8.4
mim CD 14 14 $cd_x $cd_y
plate delay [expr {$cd_x - 7.0}] [expr {$cd_y + 6.5}] 0.5
plate vss [expr {$cd_x + 7.67}] [expr {$cd_y + 7.0}] 0.48
set por_x [expr {$cd_x + 17.0}]
mim CPOR 14 14 $por_x $cd_y
plate en [expr {$por_x - 7.0}] [expr {$cd_y + 6.5}] 0.5
plate rst [expr {$por_x + 7.67}] [expr {$cd_y + 7.0}] 0.48

# nmos row above the channel
set rail_n [expr {$channel_y + $pitch * [llength $nets] + 0.2}]
set yb_n [expr {$rail_n + 0.6}]
set row_n {
    MIN0 0.42 0.5 1 trim0_b trim0 vss
    MIN1 0.42 0.5 1 trim1_b trim1 vss
    MIN2 0.42 0.5 1 trim2_b trim2 vss
    MIN3 0.42 0.5 1 trim3_b trim3 vss
    MINE 0.42 0.5 1 en_b en vss
    MDN 0.42 0.5 1 vcn en_b vss
    MDM 0.42 0.5 1 vcn_mid en_b vss
    MDC 0.42 0.5 1 delay en_b vss
    MRD 0.42 0.5 1 delay restore vss
    MRC 1 1 1 rst delay vss
    MDK1 1 1 1 - delay -
    MDK0 1 1 1 - - vss
    MK1 1 4 1 vcp vcn -
    MK2 6 4 4 - - -
    MC2 6 4 4 - - -
    MC1 1 4 1 - vcn -
}
set x 8.0
foreach {name w l nf left gate right} $row_n {
    set half [expr {$nf * ($l + 0.29) / 2.0 + 0.155}]
    if {$l < 1} { set half 1.05 }
    set x [expr {$x + $half}]
    device $name nfet_01v8 $w $l $nf $x $yb_n
    set x [expr {$x + $half + 0.3}]
    foreach side {left right} net [list $left $right] {
        if {$net eq "vss"} {
            to_rail $name $side $rail_n
        } elseif {$net ne "-"} {
            drop2 $net [terminal $name $side]
        }
    }
    if {$gate ne "-"} {
        drop2 $gate [terminal $name gate]
    }
}
tap p 7.0 $x $rail_n
drop2 vss [list 7.3 $rail_n]

# the clamp pair and the cascode-gate stacks, joined strip to strip
bridge MDK1 MDK0
tie MDK1 left
tie MDK0 left
bridge MK1 MK2
bridge MC2 MC1
tie MC1 right

# four-finger devices
# The outer and middle strips are joined on metal2 and the other two go to
# the rail. One bar joins both gates, and MC2's first strip ties it as a diode.
foreach name {MK2 MC2} {
    set ym [expr {$yb_n + 3.0}]
    foreach k {0 2 4} {
        via1 [strip $name $k] $ym
    }
    wire metal2 0.4 [strip $name 0] $ym [strip $name 4] $ym
    foreach k {1 3} {
        to_rail $name $k $rail_n
    }
}
set gate_n [get MK2 gate]
rect metal1 [expr {[strip MK2 0] + 0.25}] $gate_n [expr {[strip MC2 4] - 0.25}] [expr {$gate_n + 0.23}]
tie MC2 0
stub vcn_mid [strip MC2 2] [expr {$yb_n + 3.0}]

# pmos rows
# They start further left than the nmos row, because their metal4 stubs can
# cross the array's metal2 verticals in the channel.
set rail_p [expr {$yb_n + 6.0 + 1.8}]
set yb_p [expr {$rail_p + 0.6}]
set rail_t1 [expr {$yb_p + 2.0 + 1.2}]
set yb_t1 [expr {$rail_t1 + 0.6}]
set rail_t2 [expr {$yb_t1 + 0.5 + 1.2}]
set yb_t2 [expr {$rail_t2 + 0.6}]

set x 1.7
device MP1 pfet_01v8_lvt 2 4 1 [expr {$x + 2.3}] $yb_p
tie MP1 left
drop4 vcp [terminal MP1 gate]
set x [expr {$x + 4.6 + 1.0}]
set row_p {
    MIP0 vdd trim0 trim0_b
    MS0 branch0 trim0_b tail
    MIP1 vdd trim1 trim1_b
    MS1 branch1 trim1_b tail
    MIP2 vdd trim2 trim2_b
    MS2 branch2 trim2_b tail
    MIP3 vdd trim3 trim3_b
    MS3 branch3 trim3_b tail
    MIPE vdd en en_b
    MUB vdd - ibias
    MUP vdd - vcp
    MRU vdd - rst
    MRR - restore_b vdd
}
foreach {name left gate right} $row_p {
    set x [expr {$x + 1.3}]
    device $name pfet_01v8 1 0.5 1 $x $yb_p
    set x [expr {$x + 1.3}]
    foreach side {left right} net [list $left $right] {
        if {$net eq "vdd"} {
            to_rail $name $side $rail_p
        } elseif {$net ne "-"} {
            drop4 $net [terminal $name $side]
        }
    }
    if {$gate ne "-"} {
        drop4 $gate [terminal $name gate]
    }
}
set right_p $x

# en gates of the inverter and the pull-ups on one bar, rst shared by MRU and MRR
set gate_p [get MIPE gate]
rect metal1 [expr {[get MIPE x] - 0.23}] $gate_p [expr {[get MRU x] + 0.23}] [expr {$gate_p + 0.23}]
bridge MRU MRR

# vcp stack: MP2 starts over MP1's drain, which reaches it on metal2
set x [strip MP1 right]
foreach name {MP2 MP3 MP4} {
    set x [expr {$x + 8.145}]
    device $name pfet_01v8_lvt 0.5 16 1 $x $yb_t1
    set x [expr {$x + 8.145 + 0.6}]
}
bridge MP2 MP3
bridge MP3 MP4
to_rail MP4 right $rail_t1
set gate_t1 [get MP2 gate]
rect metal1 [expr {[get MP2 x] - 7.98}] $gate_t1 [expr {[get MP4 x] + 7.98}] [expr {$gate_t1 + 0.23}]
drop4 vcp [terminal MP4 gate 43.7]
set link [strip MP1 right]
via1 $link [centre MP1]
via1 $link [centre MP2]
wire metal2 0.3 $link [centre MP1] $link [centre MP2]

# timer
# MTD3 ends the vcp row and the other three fill the top row. delay_1 climbs
# from MTD2 to MTD3 on metal2.
set x [expr {$x - 0.6 + 1.0 + 10.29}]
device MTD3 pfet_01v8 0.5 20 1 $x $yb_t1
drop4 ibias [terminal MTD3 gate 73.7]
drop4 delay [terminal MTD3 right]
set right_t [expr {$x + 10.3}]

set x 1.7
foreach name {MTD0 MTD1 MTD2} {
    set x [expr {$x + 10.29}]
    device $name pfet_01v8 0.5 20 1 $x $yb_t2
    set x [expr {$x + 10.29 + 0.3}]
}
to_rail MTD0 left $rail_t2
bridge MTD0 MTD1
bridge MTD1 MTD2
set gate_t2 [get MTD0 gate]
rect metal1 [expr {[get MTD0 x] - 9.98}] $gate_t2 [expr {[get MTD2 x] + 9.98}] [expr {$gate_t2 + 0.23}]
drop4 ibias [terminal MTD2 gate 49.7]
set from [strip MTD2 right]
set to [strip MTD3 left]
via1 $from [centre MTD2]
via1 $to [centre MTD3]
wire metal2 0.3 $from [centre MTD2] $from $rail_t2
wire metal2 0.3 $from $rail_t2 $to $rail_t2
wire metal2 0.3 $to $rail_t2 $to [centre MTD3]

# pmos rails and well, joined at the left end and dropped to vdd
set right_w [expr {max($right_p, $right_t) + 0.5}]
foreach rail [list $rail_p $rail_t1 $rail_t2] {
    tap n 0.7 $right_w $rail
}
rect metal1 0.7 $rail_p 1.1 $rail_t2
rect nwell 0.3 [expr {$rail_p - 0.6}] [expr {$right_w + 0.4}] [expr {$yb_t2 + 1.5}]
drop4 vdd [list 0.9 $rail_p]

# channel tracks
dict for {net xs} $reach {
    set yt [dict get $slot $net]
    wire metal3 0.4 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] $yt \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $yt
}

# ports on their tracks in the schematic's order, and the internal net delay
set ports {vdd vss ibias en trim3 trim2 trim1 trim0 tail vcn vcp ifvf en_b rst restore restore_b}
set index 0
foreach net [concat $ports delay] {
    set x0 [tcl::mathfunc::min {*}[dict get $reach $net]]
    set yt [dict get $slot $net]
    box [expr {$x0 - 0.2}]um [expr {$yt - 0.2}]um [expr {$x0 + 0.2}]um [expr {$yt + 0.2}]um
    label $net c metal3
    if {$net in $ports} {
        port make [incr index]
    }
}

select top cell
writeall force
quit -noprompt
