set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out
file delete -force pseudo_resistor.mag
load pseudo_resistor
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

set devices {}

proc place {device x y args} {
    global devices
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    lappend devices $cell
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc pin {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# SIZES
set element_w 0.42
set element_l 15
set replica_w 0.42
set replica_l 8
set replicas 8
set sink_w 0.42
set sink_l 8

# GENERATOR OFFSETS
set element_pad [expr {$element_l / 2.0 + 0.145}]
set element_ring [expr {$element_l / 2.0 + 0.715}]
set element_well_x [expr {$element_l / 2.0 + 0.98}]
set element_well_y [expr {$element_w / 2.0 + 0.92}]
# With the lower gate contact only, the diffusion sits 0.18 above the cell origin.
set element_diff 0.18
set element_gate [expr {$element_diff - $element_w / 2.0 - 0.32}]

set replica_pad [expr {$replica_l / 2.0 + 0.145}]
set replica_ring [expr {$replica_l / 2.0 + 0.715}]
set replica_pitch [expr {$replica_w + 1.18}]
set replica_span [expr {($replicas - 1) * $replica_pitch / 2.0}]
set replica_gate [expr {$replica_w / 2.0 + 0.32}]
set replica_ring_y [expr {$replica_span + $replica_w / 2.0 + 0.83}]
set replica_well_x [expr {$replica_l / 2.0 + 0.98}]
set replica_well_y [expr {$replica_span + $replica_w / 2.0 + 1.095}]

set sink_pad [expr {$sink_l / 2.0 + 0.145}]
set sink_ring [expr {$sink_l / 2.0 + 0.715}]
set sink_pitch [expr {$sink_w + 1.09}]
set sink_gate [expr {$sink_pitch / 2.0 + $sink_w / 2.0 + 0.275}]
set sink_ring_y [expr {$sink_pitch / 2.0 + $sink_w / 2.0 + 0.785}]

# FLOORPLAN
# The wells stay half an n-well space inside the side edges, so a neighbour drawn the same way can abut.
set margin 0.64
set well_space 1.3
set rail 0.6
set x_element_a [expr {$margin + $element_well_x}]
set x_element_b [expr {$x_element_a + 2 * $element_well_x + $well_space}]
set width [expr {$x_element_b + $element_well_x + $margin}]
set x_replica_a [expr {$margin + $replica_well_x}]
set x_replica_b [expr {$width - $margin - $replica_well_x}]
set x_sink [expr {($x_replica_a + $x_replica_b) / 2.0}]
set y_replica [expr {$rail + 0.4 + $replica_well_y}]
set y_element [expr {$y_replica + $replica_well_y + $well_space + $element_well_y}]
set y_sink [expr {$rail + 0.5 + $sink_ring_y}]
set y_boost [expr {$y_sink + 2 * $sink_ring_y}]
set x_boost [expr {$x_sink + 1.5}]
set y_side [expr {$y_element + $element_diff}]

# ELEMENTS
place pfet_01v8 $x_element_a $y_element w $element_w l $element_l nf 1 topc 0
place pfet_01v8 $x_element_b $y_element w $element_w l $element_l nf 1 topc 0 viagr 100

# sources to their wells
rect li [expr {$x_element_a - $element_ring - 0.085}] [expr {$y_side - 0.1}] [expr {$x_element_a - $element_pad + 0.085}] [expr {$y_side + 0.1}]
rect li [expr {$x_element_b + $element_pad - 0.085}] [expr {$y_side - 0.1}] [expr {$x_element_b + $element_ring + 0.085}] [expr {$y_side + 0.1}]

# mid
rect m1 [expr {$x_element_a + $element_pad - 0.115}] [expr {$y_side - 0.15}] [expr {$x_element_b - $element_pad + 0.115}] [expr {$y_side + 0.15}]

# a and b to the edges
rect m1 0 [expr {$y_side - 0.15}] [expr {$x_element_a - $element_pad + 0.115}] [expr {$y_side + 0.15}]
rect m1 [expr {$x_element_b + $element_ring - 0.115}] [expr {$y_side - 0.15}] $width [expr {$y_side + 0.15}]

# REPLICAS
place pfet_01v8 $x_replica_a $y_replica w $replica_w l $replica_l nf 1 m $replicas viagb 100
place pfet_01v8 $x_replica_b $y_replica w $replica_w l $replica_l nf 1 m $replicas viagr 100

# sources to their wells
for {set k 0} {$k < $replicas} {incr k} {
    set y [expr {$y_replica - $replica_span + $k * $replica_pitch}]
    rect li [expr {$x_replica_a - $replica_ring - 0.085}] [expr {$y - 0.1}] [expr {$x_replica_a - $replica_pad + 0.085}] [expr {$y + 0.1}]
    rect li [expr {$x_replica_b + $replica_pad - 0.085}] [expr {$y - 0.1}] [expr {$x_replica_b + $replica_ring + 0.085}] [expr {$y + 0.1}]
}

# drains to gates
set bar_bottom [expr {$y_replica - $replica_span - $replica_gate - 0.115}]
set bar_top [expr {$y_replica + $replica_span + $replica_gate + 0.115}]
rect m1 [expr {$x_replica_a + $replica_l / 2.0 - 0.1}] $bar_bottom [expr {$x_replica_a + $replica_pad + 0.115}] $bar_top
rect m1 [expr {$x_replica_b - $replica_pad - 0.115}] $bar_bottom [expr {$x_replica_b - $replica_l / 2.0 + 0.1}] $bar_top

# ga and gb to the element gates
set y_gate [expr {$y_element + $element_gate + 0.115}]
rect m1 [expr {$x_replica_a + $replica_pad - 0.115}] $bar_top [expr {$x_replica_a + $replica_pad + 0.115}] $y_gate
rect m1 [expr {$x_replica_b - $replica_pad - 0.115}] $bar_top [expr {$x_replica_b - $replica_pad + 0.115}] $y_gate

# b well and taps joined
rect nwell [expr {$x_replica_b - $replica_well_x}] [expr {$y_replica + $replica_well_y - 0.1}] [expr {$x_replica_b + $replica_well_x}] [expr {$y_element - $element_well_y + 0.1}]
rect m1 [expr {$x_replica_b + $replica_ring - 0.115}] $y_replica [expr {$x_replica_b + $replica_ring + 0.115}] $y_element

# SINKS
place nfet_01v8 $x_sink $y_sink w $sink_w l $sink_l nf 1 m 2 viagb 100
set y_sink_a [expr {$y_sink + $sink_pitch / 2.0}]
set y_sink_b [expr {$y_sink - $sink_pitch / 2.0}]

# sources to the guard ring
rect li [expr {$x_sink + $sink_pad - 0.085}] [expr {$y_sink_a - 0.1}] [expr {$x_sink + $sink_ring + 0.085}] [expr {$y_sink_a + 0.1}]
rect li [expr {$x_sink - $sink_ring - 0.085}] [expr {$y_sink_b - 0.1}] [expr {$x_sink - $sink_pad + 0.085}] [expr {$y_sink_b + 0.1}]

# drains to the replicas
rect m1 [expr {$x_replica_a + $replica_pad}] [expr {$y_sink_a - 0.15}] [expr {$x_sink - $sink_pad + 0.115}] [expr {$y_sink_a + 0.15}]
rect m1 [expr {$x_sink + $sink_pad - 0.115}] [expr {$y_sink_b - 0.15}] [expr {$x_replica_b - $replica_pad}] [expr {$y_sink_b + 0.15}]

# gates
rect m1 [expr {$x_sink - 0.2}] [expr {$y_sink - 0.2}] [expr {$x_sink + 0.2}] [expr {$y_sink + 0.2}]
via1 $x_sink [expr {$y_sink - $sink_gate}]
rect m2 [expr {$x_sink - 0.13}] 0 [expr {$x_sink + 0.13}] [expr {$y_sink - $sink_gate}]

# guard ring to the rail
rect m1 [expr {$x_sink + 1.0}] $rail [expr {$x_sink + 3.0}] [expr {$y_sink - $sink_ring_y}]

# BOOST SINKS
# The same pair stacked on the sinks, the two guard rings sharing a side.
place nfet_01v8 $x_sink $y_boost w $sink_w l $sink_l nf 1 m 2 viagb 100
set y_boost_a [expr {$y_boost + $sink_pitch / 2.0}]
set y_boost_b [expr {$y_boost - $sink_pitch / 2.0}]
rect li [expr {$x_sink + $sink_pad - 0.085}] [expr {$y_boost_a - 0.1}] [expr {$x_sink + $sink_ring + 0.085}] [expr {$y_boost_a + 0.1}]
rect li [expr {$x_sink - $sink_ring - 0.085}] [expr {$y_boost_b - 0.1}] [expr {$x_sink - $sink_pad + 0.085}] [expr {$y_boost_b + 0.1}]
rect m1 [expr {$x_replica_a + $replica_pad}] [expr {$y_boost_a - 0.15}] [expr {$x_sink - $sink_pad + 0.115}] [expr {$y_boost_a + 0.15}]
rect m1 [expr {$x_sink + $sink_pad - 0.115}] [expr {$y_boost_b - 0.15}] [expr {$x_replica_b - $replica_pad}] [expr {$y_boost_b + 0.15}]
rect m1 [expr {$x_sink - 0.2}] [expr {$y_boost - 0.2}] [expr {$x_sink + 0.2}] [expr {$y_boost + 0.2}]
via1 $x_boost [expr {$y_boost - $sink_gate}]
rect m2 [expr {$x_boost - 0.13}] 0 [expr {$x_boost + 0.13}] [expr {$y_boost - $sink_gate}]

# BOTTOM PORTS
set x_ga [expr {$x_replica_a + $replica_pad}]
set y_ga [expr {$bar_bottom + 0.115}]
via1 $x_ga $y_ga
rect m2 [expr {$x_ga - 0.13}] 0 [expr {$x_ga + 0.13}] $y_ga
set y_vcm [expr {$y_replica - $replica_ring_y}]
via1 $x_replica_a $y_vcm
rect m2 [expr {$x_replica_a - 0.13}] 0 [expr {$x_replica_a + 0.13}] $y_vcm

# RAIL
rect m1 0 0 $width $rail

# PORTS
pin a 1 m1 0 [expr {$y_side - 0.15}] 0.3 [expr {$y_side + 0.15}]
pin b 2 m1 [expr {$width - 0.3}] [expr {$y_side - 0.15}] $width [expr {$y_side + 0.15}]
pin ga 3 m2 [expr {$x_ga - 0.13}] 0 [expr {$x_ga + 0.13}] 0.3
pin vcm 4 m2 [expr {$x_replica_a - 0.13}] 0 [expr {$x_replica_a + 0.13}] 0.3
pin nbias 5 m2 [expr {$x_sink - 0.13}] 0 [expr {$x_sink + 0.13}] 0.3
pin boost 6 m2 [expr {$x_boost - 0.13}] 0 [expr {$x_boost + 0.13}] 0.3
pin vss 7 m1 0 0 0.3 $rail

# CHECK AND WRITE
select top cell
drc style drc(full)
drc check
drc catchup
puts "pseudo_resistor DRC errors: [drc list count total]"
writeall force pseudo_resistor {*}[lsort -unique $devices]
quit -noprompt
