set here [file dirname [file normalize [info script]]]
set out_dir [file normalize build/layout]
file mkdir $out_dir
cd $out_dir
file delete -force frontend_ota.mag

snap internal
drc off
load frontend_ota

# HELPERS
source [file join $here wiring.tcl]

proc stack {x y top} {
    via12 $x $y
    if {$top >= 3} { via23 $x $y }
    if {$top >= 4} { via34 $x $y }
}

set port_order {inp inn outp outn senp senn vcm vesc ib tail vdd vss}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c $layer
    port make [expr {[lsearch $::port_order $name] + 1}]
}

# DEVICES
# Every device keeps its own guard ring, with metal1 on the bottom side of the ring for the tie.
proc place {name cell ox oy {flip 0}} {
    load frontend_ota
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    if {$flip} {
        set llx [expr {[to_internal $ox] - $x2}]
    } else {
        set llx [expr {[to_internal $ox] + $x1}]
    }
    box values $llx [expr {[to_internal $oy] + $y1}] $llx [expr {[to_internal $oy] + $y1}]
    if {$flip} { getcell $cell h } else { getcell $cell }
    identify $name
}

proc mos {name model cx cy w l nf} {
    global dev
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf guard 1 viagb 100]
    place $name $cell $cx $cy
    set dev($name) [list $cx $cy $w $l $nf [expr {$l + 0.29}] [string index $model 0]]
}

proc center_x {name} { return [lindex $::dev($name) 0] }

# x of source/drain stripe k
proc stripe_x {name k} {
    lassign $::dev($name) cx cy w l nf pitch
    return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
}

# y of the gate contact row above the fingers
proc gate_y {name} {
    lassign $::dev($name) cx cy w l nf pitch type
    return [expr {$cy + $w / 2.0 + ($type eq "n" ? 0.275 : 0.32)}]
}

# y of the bottom side of the guard ring
proc ring_y {name} {
    lassign $::dev($name) cx cy w l nf pitch type
    return [expr {$cy - $w / 2.0 - ($type eq "n" ? 0.785 : 0.83)}]
}

proc gate_line {name {left {}} {right {}}} {
    lassign $::dev($name) cx cy w l nf pitch
    set x1 [expr {[stripe_x $name 0] + 0.165}]
    set x2 [expr {[stripe_x $name $nf] - 0.165}]
    if {$left ne {}} { set x1 [expr {min($x1, $left - 0.16)}] }
    if {$right ne {}} { set x2 [expr {max($x2, $right + 0.16)}] }
    set y [gate_y $name]
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# metal2 strap over the stripes of one parity, stretched to reach any extra x given
proc strap {name parity y args} {
    lassign $::dev($name) cx cy w l nf
    set positions $args
    for {set k $parity} {$k <= $nf} {incr k 2} {
        via12 [stripe_x $name $k] $y
        lappend positions [stripe_x $name $k]
    }
    horizontal metal2 $y [tcl::mathfunc::min {*}$positions] [tcl::mathfunc::max {*}$positions]
}

proc ring_tie {name x y_target} {
    via12 $x [ring_y $name]
    vertical metal2 $x [ring_y $name] $y_target 0.32
}

# FLOORPLAN
set x_pair 24.72
set y_pair 12.08
set y_row2 34.74
set y_row1 48.9
set x_output_source 63.18
set y_top 57.0
set y_bot -119.0
set x_edge 120.0

set y_inp 24.9
set y_inn 26.9
set x_input 66.0
set y_ib 56.0
set y_tail -24.6
set y_stage1_p -25.9
set y_stage1_n -27.2
set y_vcm -28.5
set y_slice -29.8
set y_vesc -31.1

set y_cmfb_top -34.0
set y_n1_top -48.16
set y_n2_top -62.23
set y_n3_top -76.3
set y_res -103.515
set x_load 64.51

# CURRENT SOURCES, VDD WELL
mos xm22a pfet_01v8 [expr {-$x_output_source}] $y_row1 10 2 32
mos xm21 pfet_01v8 0 $y_row1 10 2 20
mos xm23a pfet_01v8 $x_output_source $y_row1 10 2 32
mos xm22b pfet_01v8 [expr {-$x_output_source}] $y_row2 10 2 32
mos xm24 pfet_01v8 -13.74 $y_row2 10 2 8
mos xm20 pfet_01v8 3.64 $y_row2 10 2 4
mos xm25 pfet_01v8 13.005 $y_row2 10 2 1
mos xm23b pfet_01v8 $x_output_source $y_row2 10 2 32

# INPUT PAIR, CROSS-QUAD, TAIL WELL
mos xm1a pfet_01v8_lvt [expr {-$x_pair}] $y_pair 20 2 20
mos xm2a pfet_01v8_lvt $x_pair $y_pair 20 2 20
mos xm2b pfet_01v8_lvt [expr {-$x_pair}] [expr {-$y_pair}] 20 2 20
mos xm1b pfet_01v8_lvt $x_pair [expr {-$y_pair}] 20 2 20
mos xm1s pfet_01v8_lvt -53.405 [expr {-$y_pair}] 10 1 5
mos xm2s pfet_01v8_lvt 53.405 [expr {-$y_pair}] 10 1 5

# SECOND STAGE
mos xm18 nfet_01v8_lvt -66.93 0 10 1 12
mos xm19 nfet_01v8_lvt 66.93 0 10 1 12

# SLICES AND CMFB, TOP RINGS ALIGNED
mos xm12 nfet_01v8 -32.115 [expr {$y_cmfb_top - 3.035}] 4.5 20 1
mos xm14 nfet_01v8 -13.185 [expr {$y_cmfb_top - 3.985}] 6.4 10 1
mos xm16 pfet_01v8_lvt -3.11 [expr {$y_cmfb_top - 5.83}] 10 1 2
mos xm17 pfet_01v8_lvt 3.11 [expr {$y_cmfb_top - 5.83}] 10 1 2
mos xm15 nfet_01v8 13.185 [expr {$y_cmfb_top - 3.985}] 6.4 10 1
mos xm13 nfet_01v8 32.115 [expr {$y_cmfb_top - 3.035}] 4.5 20 1

# FIRST-STAGE LOADS AND LOAD BIAS, TOP RINGS ALIGNED
foreach top [list $y_n1_top $y_n2_top $y_n3_top] left {xm3 xm4 xm5} mid {xm9 xm10 xm11} right {xm6 xm7 xm8} {
    mos $left nfet_01v8 [expr {-$x_load}] [expr {$top - 5.785}] 10 20 5
    mos $mid nfet_01v8 0 [expr {$top - 3.71}] 5.85 20 1
    mos $right nfet_01v8 $x_load [expr {$top - 5.785}] 10 20 5
}

# COMPENSATION
set cap_miller [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 28 l 28]
place xc1 $cap_miller -92.5 8.7
place xc2 $cap_miller 92.5 8.7 1
# Magic draws res_high_po at 1.41 um but not at 2 um. 1.41 x 7.05 keeps the five squares of 2 x 10.
set res_zero [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 7.05]
place xr1 $res_zero -92.5 -14.17
place xr2 $res_zero 92.5 -14.17

# COMMON-MODE SENSE
# Each 320 um resistor is sixteen 20 um strips joined in series on metal1.
set res_sense [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 20 nx 16]
place xr3 $res_sense -24.645 $y_res
place xr4 $res_sense -8.215 $y_res
place xr6 $res_sense 8.215 $y_res
place xr5 $res_sense 24.645 $y_res
set cap_sense [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 14 l 14]
place xc3 $cap_sense -42.04 $y_res
place xc4 $cap_sense 42.04 $y_res 1

load frontend_ota

# SENSE RESISTOR STRIPS
set y_res_top [expr {$y_res + 11.0}]
set y_res_bot [expr {$y_res - 11.0}]
foreach cx {-24.645 -8.215 8.215 24.645} {
    for {set i 0} {$i < 15} {incr i} {
        set xa [expr {$cx + ($i - 7.5) * 0.83}]
        set xb [expr {$xa + 0.83}]
        set y [expr {$i % 2 ? $y_res_top : $y_res_bot}]
        rect metal1 [expr {$xa - 0.125}] [expr {$y - 0.3}] [expr {$xb + 0.125}] [expr {$y + 0.3}]
    }
}
proc res_end {cx side} {
    return [expr {$cx + $side * 7.5 * 0.83}]
}

# VDD ROWS
rect metal1 [expr {[stripe_x xm22a 0] + 0.165}] [expr {[gate_y xm21] - 0.115}] [expr {[stripe_x xm23a 32] - 0.165}] [expr {[gate_y xm21] + 0.115}]
rect metal1 [expr {[stripe_x xm22b 0] + 0.165}] [expr {[gate_y xm20] - 0.115}] [expr {[stripe_x xm23b 32] - 0.165}] [expr {[gate_y xm20] + 0.115}]

set y_source1 [expr {$y_row1 - 2.5}]
set y_drain1 [expr {$y_row1 + 2.5}]
set y_source2 [expr {$y_row2 - 2.5}]
set y_drain2 [expr {$y_row2 + 2.5}]
foreach name {xm22a xm21 xm23a} { strap $name 0 $y_source1 }
foreach name {xm22b xm24 xm20 xm25 xm23b} { strap $name 0 $y_source2 }
horizontal metal2 $y_source1 -103.5 103.5
horizontal metal2 $y_source2 -103.5 103.5
foreach name {xm22a xm21 xm23a} { ring_tie $name [center_x $name] $y_source1 }
foreach name {xm22b xm24 xm20 xm25 xm23b} { ring_tie $name [center_x $name] $y_source2 }
foreach x {-103.5 103.5} {
    via23 $x $y_source1
    via23 $x $y_source2
    vertical metal3 $x $y_source2 $y_top
}

strap xm22a 1 $y_drain1
strap xm21 1 $y_drain1
strap xm23a 1 $y_drain1
strap xm22b 1 $y_drain2
strap xm24 1 $y_drain2 -6.22
strap xm20 1 $y_drain2
strap xm25 1 $y_drain2 10.145
strap xm23b 1 $y_drain2

# bias input
stack 2 [gate_y xm21] 3
stack 2 [gate_y xm20] 3
via23 2 $y_drain2
vertical metal3 2 $y_drain2 $y_ib
via23 2 $y_ib
horizontal metal2 $y_ib 2 $x_edge

# TAIL
foreach x {-15 15} {
    via23 $x $y_drain1
    vertical metal3 $x $y_drain1 $y_tail
    via23 $x $y_tail
}
horizontal metal2 $y_tail [stripe_x xm1s 2] [stripe_x xm2s 3]

# INPUT PAIR STRAPS
foreach name {xm1a xm2a xm2b xm1b} {
    lassign $dev($name) cx cy
    strap $name 0 [expr {$cy - 5}]
    strap $name 1 [expr {$cy + 5}]
    ring_tie $name $cx [expr {$cy - 5}]
    via23 [expr {$cx < 0 ? -15 : 15}] [expr {$cy - 5}]
}
via23 -40 [expr {$y_pair + 5}]
via23 40 [expr {$y_pair + 5}]
via23 -30 [expr {-$y_pair + 5}]
via23 30 [expr {-$y_pair + 5}]

# input gates, taken out on the outer side of each column
gate_line xm1a -50.5
gate_line xm2b -49.5
gate_line xm2a {} 50.5
gate_line xm1b {} 49.5
stack -50.5 [gate_y xm1a] 3
stack -49.5 [gate_y xm2b] 3
stack 50.5 [gate_y xm2a] 3
stack 49.5 [gate_y xm1b] 3
vertical metal3 -50.5 [gate_y xm1a] $y_inp
vertical metal3 49.5 [gate_y xm1b] $y_inp
vertical metal3 -49.5 [gate_y xm2b] $y_inn
vertical metal3 50.5 [gate_y xm2a] $y_inn
foreach x {-50.5 49.5} { via23 $x $y_inp }
foreach x {-49.5 50.5} { via23 $x $y_inn }
horizontal metal2 $y_inp [expr {-$x_input}] 49.5
horizontal metal2 $y_inn -49.5 $x_input

# inputs up to the top edge, both risers the same length
foreach x [list [expr {-$x_input}] $x_input] y [list $y_inp $y_inn] {
    via23 $x $y
    via34 $x $y
    vertical metal4 $x $y_inp $y_top 0.5
}

# START-UP DEVICES
foreach name {xm1s xm2s} side {-1 1} line [list $y_stage1_p $y_stage1_n] {
    set source [expr {$side < 0 ? 0 : 1}]
    set drain [expr {1 - $source}]
    set cy [lindex $dev($name) 1]
    set x_source [stripe_x $name [expr {$side < 0 ? 2 : 3}]]
    set x_drain [stripe_x $name [expr {$side < 0 ? 3 : 2}]]
    set x_gate [expr {$side * 57.3}]
    strap $name $source [expr {$cy - 2.5}]
    strap $name $drain [expr {$cy + 2.5}]
    ring_tie $name $x_source [expr {$cy - 2.5}]
    via23 $x_source [expr {$cy - 2.5}]
    vertical metal3 $x_source [expr {$cy - 2.5}] $y_tail
    via23 $x_source $y_tail
    via23 $x_drain [expr {$cy + 2.5}]
    vertical metal3 $x_drain [expr {$cy + 2.5}] $line
    via23 $x_drain $line
    if {$side < 0} { gate_line $name $x_gate } else { gate_line $name {} $x_gate }
    stack $x_gate [gate_y $name] 3
    vertical metal3 $x_gate [gate_y $name] $y_vesc
    via23 $x_gate $y_vesc
}
horizontal metal2 $y_vesc [expr {-$x_edge}] 57.3

# The escape devices sit in the tail well of the pair, so the gap between the two wells is filled.
foreach side {-1 1} {
    rect nwell [expr {$side * 49.6}] [expr {-$y_pair - 6.095}] [expr {$side * 48.2}] [expr {-$y_pair + 6.095}]
}

# FIRST-STAGE NODES
horizontal metal2 $y_stage1_p -92.5 30
horizontal metal2 $y_stage1_n -30 92.5
vertical metal3 -40 [expr {$y_pair + 5}] [expr {$y_n1_top - 5.785 + 2.5}]
vertical metal3 40 [expr {$y_pair + 5}] [expr {$y_n1_top - 5.785 + 2.5}]
vertical metal3 -30 [expr {-$y_pair + 5}] $y_stage1_n
vertical metal3 30 [expr {-$y_pair + 5}] $y_stage1_p
via23 -40 $y_stage1_p
via23 30 $y_stage1_p
via23 -30 $y_stage1_n
via23 40 $y_stage1_n

# SECOND STAGE AND MILLER BRANCH
foreach name {xm18 xm19} side {-1 1} line [list $y_stage1_p $y_stage1_n] port {outp outn} {
    set x_output [expr {$side * 70}]
    set x_vss [expr {$side * 62}]
    set x_gate [expr {$side * 76.3}]
    set x_plate [expr {$side * 78.4}]
    set x_res [expr {$side * 92.5}]
    strap $name 1 2.5 [expr {$side * $x_edge}]
    strap $name 0 -2.5
    ring_tie $name [center_x $name] -2.5
    via23 $x_output 2.5
    via23 $x_output $y_drain1
    via23 $x_output $y_drain2
    vertical metal3 $x_output $y_drain1 2.5
    via23 $x_plate 2.5
    via23 $x_vss -2.5
    vertical metal3 $x_vss -2.5 -82.3
    via23 $x_vss -82.3
    if {$side < 0} { gate_line $name $x_gate } else { gate_line $name {} $x_gate }
    stack $x_gate [gate_y $name] 3
    vertical metal3 $x_gate [gate_y $name] $line
    via23 $x_gate $line

    # nulling resistor, top contact to the capacitor top plate on metal4
    stack $x_res -9.65 4
    vertical metal4 $x_res -9.65 -4.0 0.5
    stack $x_res -18.69 3
    vertical metal3 $x_res -18.69 $line
    via23 $x_res $line
    pin $port metal2 [expr {$side * ($x_edge - 0.2)}] 2.5
}

# SLICES AND CMFB
set y_slice_drain -35.6
set y_slice_source -38.6
set y_diode_link -37.33
set y_cm_tail -42.33
strap xm12 1 $y_slice_drain -40
strap xm13 0 $y_slice_drain 40
via23 -40 $y_slice_drain
via23 40 $y_slice_drain
horizontal metal2 $y_slice_source [stripe_x xm12 0] [stripe_x xm14 0]
horizontal metal2 $y_slice_source [stripe_x xm15 1] [stripe_x xm13 1]
foreach x [list [stripe_x xm12 0] [stripe_x xm14 0] [stripe_x xm15 1] [stripe_x xm13 1]] { via12 $x $y_slice_source }
foreach x {-25 25} {
    via23 $x $y_slice_source
    vertical metal3 $x $y_slice_source -82.3
    via23 $x -82.3
}

gate_line xm12
gate_line xm14 [expr {[stripe_x xm12 0] + 0.325}] [stripe_x xm14 1]
gate_line xm13 20
gate_line xm15 [stripe_x xm15 0]
gate_line xm16 {} -0.5
gate_line xm17 0.5

# diodes and the links to the error pair drains
foreach diode {xm14 xm15} k {1 0} pair {xm16 xm17} {
    set x [stripe_x $diode $k]
    via12 $x [gate_y $diode]
    vertical metal2 $x [gate_y $diode] $y_diode_link 0.32
    via12 $x $y_diode_link
    via12 [stripe_x $pair 1] $y_diode_link
    horizontal metal2 $y_diode_link $x [stripe_x $pair 1]
}

foreach x {-20 20} {
    stack $x [gate_y xm12] 3
    vertical metal3 $x [gate_y xm12] $y_slice
    via23 $x $y_slice
}
horizontal metal2 $y_slice -20 20

# error pair tail
strap xm16 0 $y_cm_tail -6.22
strap xm17 0 $y_cm_tail
horizontal metal2 $y_cm_tail -6.22 [stripe_x xm17 2]
ring_tie xm16 [center_x xm16] $y_cm_tail
ring_tie xm17 [center_x xm17] $y_cm_tail
via23 -6.22 $y_drain2
vertical metal3 -6.22 $y_drain2 $y_cm_tail
via23 -6.22 $y_cm_tail

# common-mode reference input
stack 0.5 [gate_y xm17] 3
vertical metal3 0.5 [gate_y xm17] $y_vcm
via23 0.5 $y_vcm
horizontal metal2 $y_vcm [expr {-$x_edge}] 0.5
pin vcm metal2 [expr {-$x_edge + 0.2}] $y_vcm
pin vesc metal2 [expr {-$x_edge + 0.2}] $y_vesc

# sensed common mode down to the resistors
stack -0.5 [gate_y xm16] 3
vertical metal3 -0.5 [gate_y xm16] -108.5
stack -0.5 $y_res_top 3
via23 -0.5 -108.5

# LOADS
set y_vss -82.3
foreach mid {xm9 xm10 xm11} left {xm3 xm4 xm5} {
    set y [gate_y $left]
    rect metal1 [expr {[stripe_x xm3 0] + 0.165}] [expr {$y - 0.115}] [expr {[stripe_x xm6 5] - 0.165}] [expr {$y + 0.115}]
    stack 10.145 $y 3
}
via23 10.145 $y_drain2
vertical metal3 10.145 $y_drain2 [gate_y xm5]

set y_n1 [lindex $dev(xm3) 1]
set y_n2 [lindex $dev(xm4) 1]
set y_n3 [lindex $dev(xm5) 1]
strap xm3 1 [expr {$y_n1 + 2.5}]
strap xm6 0 [expr {$y_n1 + 2.5}]
via23 -40 [expr {$y_n1 + 2.5}]
via23 40 [expr {$y_n1 + 2.5}]
strap xm3 0 [expr {$y_n1 - 2.5}]
strap xm6 1 [expr {$y_n1 - 2.5}]
strap xm4 1 [expr {$y_n2 + 2.5}] -105
strap xm7 0 [expr {$y_n2 + 2.5}] 105
strap xm4 0 [expr {$y_n2 - 2.5}]
strap xm7 1 [expr {$y_n2 - 2.5}]
strap xm5 1 [expr {$y_n3 + 2.5}] -108
strap xm8 0 [expr {$y_n3 + 2.5}] 108
strap xm5 0 $y_vss
strap xm8 1 $y_vss
foreach x {-105 105} {
    via23 $x [expr {$y_n1 - 2.5}]
    via23 $x [expr {$y_n2 + 2.5}]
    vertical metal3 $x [expr {$y_n1 - 2.5}] [expr {$y_n2 + 2.5}]
}
foreach x {-108 108} {
    via23 $x [expr {$y_n2 - 2.5}]
    via23 $x [expr {$y_n3 + 2.5}]
    vertical metal3 $x [expr {$y_n2 - 2.5}] [expr {$y_n3 + 2.5}]
}
ring_tie xm5 -100 $y_vss
ring_tie xm8 100 $y_vss

# LOAD BIAS STACK
set y_xm9_top [expr {[lindex $dev(xm9) 1] + 5.85 / 2.0}]
via12 10.145 [expr {$y_xm9_top - 0.3}]
vertical metal2 10.145 [expr {$y_xm9_top - 0.3}] [gate_y xm9] 0.32
strap xm9 0 [expr {[lindex $dev(xm9) 1] - 1.43}] 5
strap xm10 1 [expr {[lindex $dev(xm10) 1] + 2.3}] 5
strap xm10 0 [expr {[lindex $dev(xm10) 1] - 2.26}] 5
strap xm11 1 [expr {[lindex $dev(xm11) 1] + 2.31}] 5
strap xm11 0 $y_vss
ring_tie xm11 0 $y_vss
foreach upper {xm9 xm10} lower {xm10 xm11} offset_upper {-1.43 -2.26} offset_lower {2.3 2.31} {
    set y1 [expr {[lindex $dev($upper) 1] + $offset_upper}]
    set y2 [expr {[lindex $dev($lower) 1] + $offset_lower}]
    via23 5 $y1
    via23 5 $y2
    vertical metal3 5 $y1 $y2
}

# GROUND
horizontal metal2 $y_vss -117 117
foreach x {-117 117} {
    via23 $x $y_vss
    vertical metal3 $x $y_vss $y_bot
}

# SENSE NETWORK
set x_xr3 -24.645
set x_xr4 -8.215
set x_xr6 8.215
set x_xr5 24.645
horizontal metal1 $y_res_top [res_end $x_xr3 1] [res_end $x_xr4 -1] 0.6
horizontal metal1 $y_res_top [res_end $x_xr4 1] [res_end $x_xr6 -1] 0.6
horizontal metal1 $y_res_top [res_end $x_xr6 1] [res_end $x_xr5 -1] 0.6
horizontal metal2 -108.5 -34.6 34.6
via23 -34.6 -108.5
via23 34.6 -108.5
foreach x [list [res_end $x_xr3 -1] [res_end $x_xr5 1]] side {-1 1} port {senp senn} {
    stack $x $y_res_top 4
    horizontal metal4 $y_res_top $x [expr {$side * 42.04}]
    vertical metal4 [expr {$side * 42.04}] $y_res_top -99.0 0.5
    horizontal metal2 $y_res_top $x [expr {$side * $x_edge}]
    pin $port metal2 [expr {$side * ($x_edge - 0.2)}] $y_res_top
}

# PORTS
pin inp metal4 [expr {-$x_input}] [expr {$y_top - 0.2}]
pin inn metal4 $x_input [expr {$y_top - 0.2}]
pin ib metal2 [expr {$x_edge - 0.2}] $y_ib
pin tail metal2 0 $y_tail
pin vdd metal3 -103.5 [expr {$y_top - 0.2}]
pin vss metal3 -117 [expr {$y_bot + 0.2}]

select top cell
puts "frontend_ota bbox [box values]"
drc on
drc style drc(full)
drc check
drc catchup
puts "drc count [drc list count total]"
save frontend_ota
writeall force
quit -noprompt
