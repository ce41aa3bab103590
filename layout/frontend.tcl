set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out

# LEAF CELLS
# A leaf is redrawn when its .mag is missing or older than its script or layout/wiring.tcl. The
# OTA script finds build/layout from the working directory, so every leaf is drawn from the root.
cd $root
foreach leaf {frontend_ota frontend_caps input_chopper reset_switch pseudo_resistor fe_recover} {
    set script [file join $root layout $leaf.tcl]
    set mag [file join $out $leaf.mag]
    set wiring [file join $root layout wiring.tcl]
    if {![file exists $mag] || [file mtime $mag] < max([file mtime $script], [file mtime $wiring])} {
        exec magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
            $script >@ stdout 2>@ stderr
    }
}
cd $out
snap internal

proc size_of {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
}

lassign [size_of frontend_caps] array_length array_depth
lassign [size_of input_chopper] chopper_width chopper_height
lassign [size_of reset_switch] reset_width
lassign [size_of fe_recover] recover_width recover_height

file delete -force frontend.mag
load frontend

source [file join $root layout wiring.tcl]

# a wire drawn down from a child's pin to a lower band line, on metal3
proc drop {x y_from y_to} {
    via23 $x $y_from
    vertical metal3 $x $y_from $y_to
    via23 $x $y_to
}

set port_order {inp inn outp outn otap otan ph1 ph2 rst rec vcm vesc ib prb vdd vss}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $::port_order $name] + 1}]
}

# inner nets that benches probe
proc net_label {name layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c $layer
}

# Children are placed by their origin. The orientations used are 0, h (x mirrored), v (y mirrored)
# and 90 (clockwise).
proc place {name cell orient x y} {
    global placed
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [to_internal $x] [to_internal $y]
    identify $name
    set placed($name) [list $cell $orient $x $y]
}

# centre of a child's port label, seen from the top cell
proc pin_at {name port} {
    global placed
    lassign $placed($name) cell orient x y
    set file [open $cell.mag]
    set found {}
    while {[gets $file line] >= 0} {
        if {[regexp {^[rf]label \S+ (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> x1 y1 x2 y2 label] \
                && $label eq $port} {
            set found [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
        }
    }
    close $file
    if {$found eq {}} { error "$cell has no port $port" }
    lassign $found u v
    switch -- $orient {
        0 { return [list [expr {$x + $u}] [expr {$y + $v}]] }
        h { return [list [expr {$x - $u}] [expr {$y + $v}]] }
        v { return [list [expr {$x + $u}] [expr {$y - $v}]] }
        90 { return [list [expr {$x + $v}] [expr {$y - $u}]] }
    }
}

# FLOORPLAN
# The OTA keeps its own origin, and the axis of symmetry is x = 0.
set x_edge 130.5
set x_vss 129.5
set x_vdd 126.0
set x_out 122.0
set x_vcm 123.0
set x_reset 62.5
set x_element [expr {$x_reset - $reset_width - 2.0}]
set x_gap [expr {$x_reset - $reset_width - 1.0}]
set ring_inset 3.54 ;# dummy plates from the array's long sides

# rail taps and the rst via, from each cell's own origin
set reset_vdd_tap 10.7
set reset_vss_tap 3.5
set reset_rst_tap 1.5
set element_vss_tap 30.0

set y_bottom -121.2
set y_recover_top [expr {$y_bottom - 1.0}]
set y_jog [expr {$y_bottom - 0.5}]
set y_band_vdd 57.9
set y_boost 58.8
set y_rst 59.4
set y_vcm 60.4
set y_prb 61.4
set y_prga 62.4
set y_outp 63.4
set y_outn 64.4
set y_band_vss 65.6
set y_row 67.5
set y_array 88.0
set y_array_top [expr {$y_array + $array_length}]
set y_chopper_out [expr {$y_array_top + 2.06}]
set y_chopper_inp [expr {$y_array_top + 3.56}]
set y_chopper_inn [expr {$y_array_top + 4.56}]
set y_chopper [expr {$y_array_top + 6.06}]
set y_chopper_top [expr {$y_chopper + $chopper_height}]
set y_top [expr {$y_chopper_top + 1.7}]

# PLACEMENT
place xota frontend_ota 0 0 0
place xcaps frontend_caps 90 [expr {-$array_depth / 2.0}] $y_array_top
place xchop input_chopper v [expr {-$chopper_width / 2.0}] $y_chopper_top
place xrstp reset_switch 0 [expr {-$x_reset}] $y_row
place xrstn reset_switch h $x_reset $y_row
place xprp pseudo_resistor 0 [expr {-$x_element}] $y_row
place xprn pseudo_resistor h $x_element $y_row
place xrec fe_recover 0 [expr {-$recover_width / 2.0}] [expr {$y_recover_top - $recover_height}]

# SUPPLY TRUNKS
lassign [pin_at xrec vdd] x y_recover_vdd
lassign [pin_at xrec vss] x y_recover_vss
foreach side {-1 1} {
    vertical metal4 [expr {$side * $x_vss}] $y_recover_vss [expr {$y_chopper_top - 0.5}] 2.0
    vertical metal4 [expr {$side * $x_vdd}] $y_recover_vdd [expr {$y_chopper + 0.5}] 2.0
}

# OTA ground below the cell
rect metal3 [expr {-$x_edge}] $y_bottom $x_edge [expr {$y_bottom + 2.0}]
lassign [pin_at xota vss] x_ota_vss y_ota_vss
foreach side {-1 1} {
    vertical metal3 [expr {$side * abs($x_ota_vss)}] [expr {$y_bottom + 1.0}] $y_ota_vss
    via34 [expr {$side * $x_vss}] [expr {$y_bottom + 1.0}]
}

# BAND SUPPLIES
horizontal metal2 $y_band_vdd [expr {-$x_vdd}] [expr {$x_edge - 0.5}] 1.0
horizontal metal2 $y_band_vss [expr {-$x_vss}] $x_vss 1.0
lassign [pin_at xota vdd] x_ota_vdd y_ota_vdd
foreach side {-1 1} {
    vertical metal3 [expr {$side * abs($x_ota_vdd)}] $y_ota_vdd $y_band_vdd
    via23 [expr {$side * abs($x_ota_vdd)}] $y_band_vdd
    foreach x [list [expr {$side * $x_vdd}] [expr {$side * $x_vss}]] y [list $y_band_vdd $y_band_vss] {
        via23 $x $y
        via34 $x $y
    }
}

# VIRTUAL GROUNDS
# Each side runs on metal4 from the array's bus to the OTA input, over a grounded metal3 strip
# where it crosses the band.
foreach side {-1 1} element {xprp xprn} reset {xrstp xrstn} bus {vgp vgn} input {inp inn} {
    lassign [pin_at $element a] x_a y_a
    lassign [pin_at $reset a] x_reset_a y_reset_a
    lassign [pin_at xcaps $bus] x_bus
    lassign [pin_at xota $input] x_input y_input
    set x_stack [expr {$x_a + $side * 0.5}]
    set y_reset_stub [expr {$y_reset_a + 1.0}]

    rect metal1 [expr {$x_stack + $side * 0.2}] [expr {$y_a - 0.15}] [expr {$x_a - $side * 0.15}] [expr {$y_a + 0.15}]
    via12 $x_stack $y_a
    via23 $x_stack $y_a
    via34 $x_stack $y_a
    horizontal metal4 $y_a $x_bus $x_stack
    vertical metal4 $x_bus $y_a [expr {$y_array + 0.2}] 0.5
    vertical metal4 $x_input $y_input $y_a 0.5

    vertical metal2 $x_reset_a $y_reset_a $y_reset_stub 0.28
    via23 $x_reset_a $y_reset_stub
    via34 $x_reset_a $y_reset_stub
    horizontal metal4 $y_reset_stub $x_input $x_reset_a

    rect metal3 [expr {$x_input - 2.0}] [expr {$y_band_vdd - 0.5}] [expr {$x_input + 2.0}] [expr {$y_row + 8.0}]
    via23 $x_input $y_band_vss
    net_label $bus metal4 $x_input $y_a
}

# RESET SWITCHES
foreach side {-1 1} reset {xrstp xrstn} y_out [list $y_outn $y_outp] {
    lassign [pin_at $reset b] x_b y_b
    set y_rst_pin [lindex [pin_at $reset rst] 1]
    set y_rail_vdd [lindex [pin_at $reset vdd] 1]
    set y_rail_vss [lindex [pin_at $reset vss] 1]
    lassign [pin_at $reset vcm] x_reset_vcm y_reset_vcm
    set y_b_turn [expr {$y_b + 0.65}]
    set x_rst [expr {$side * ($x_reset - $reset_rst_tap)}]
    set x_rail_vdd [expr {$side * ($x_reset - $reset_vdd_tap)}]
    set x_rail_vss [expr {$side * ($x_reset - $reset_vss_tap)}]

    vertical metal2 $x_b $y_b $y_b_turn 0.28
    horizontal metal2 $y_b_turn $x_b [expr {$side * $x_gap}] 0.4
    drop [expr {$side * $x_gap}] $y_b_turn $y_out

    drop $x_rst $y_rst_pin $y_rst
    vertical metal2 $x_reset_vcm $y_reset_vcm [expr {$y_row - 0.6}] 0.26
    drop $x_reset_vcm [expr {$y_row - 0.6}] $y_vcm
    via12 $x_rail_vdd $y_rail_vdd
    drop $x_rail_vdd $y_rail_vdd $y_band_vdd
    via12 $x_rail_vss $y_rail_vss
    drop $x_rail_vss $y_rail_vss $y_band_vss
}

# PSEUDO-RESISTORS
foreach side {-1 1} element {xprp xprn} y_out [list $y_outn $y_outp] {
    lassign [pin_at $element b] x_b y_b
    set x_stack [expr {$x_b - $side * 0.5}]
    rect metal1 [expr {$x_b + $side * 0.15}] [expr {$y_b - 0.15}] [expr {$x_stack - $side * 0.2}] [expr {$y_b + 0.15}]
    via12 $x_stack $y_b
    drop $x_stack $y_b $y_out

    foreach port {vcm ga nbias boost} line [list $y_vcm $y_prga $y_prb $y_boost] {
        lassign [pin_at $element $port] x y
        vertical metal2 $x $y [expr {$y_row - 0.6}] 0.26
        drop $x [expr {$y_row - 0.6}] $line
    }
    set x_rail [expr {$side * ($x_element - $element_vss_tap)}]
    set y_rail [lindex [pin_at $element vss] 1]
    via12 $x_rail $y_rail
    drop $x_rail $y_rail $y_band_vss
}

# BAND LINES
# The stage reset, boost and ib reach the recovery cell down the right edge, vcm down the left.
set x_boost_riser 121.0
set x_reset_riser 123.0
set x_ib_riser 124.0
set x_vcm_riser -124.0
# The stage reset, vcm and prb run on past the far riser, so each virtual ground crosses the same lines.
lassign [pin_at xota inn] x_riser
set x_crossing [expr {$x_riser + 2.5}]
lassign [pin_at xprp ga] x_prga
horizontal metal2 $y_rst [expr {-$x_edge + 0.25}] $x_reset_riser
lassign [pin_at xprp boost] x_boost_left
horizontal metal2 $y_boost $x_boost_left $x_boost_riser 0.3
horizontal metal2 $y_vcm [expr {-$x_vcm}] $x_crossing
horizontal metal2 $y_prb [expr {-$x_crossing}] [expr {$x_edge - 0.25}]
horizontal metal2 $y_prga $x_prga [expr {-$x_prga}]
horizontal metal2 $y_outp [expr {-$x_out}] $x_gap
horizontal metal2 $y_outn $x_out [expr {-$x_gap}]
net_label prga metal2 0 $y_prga

# ARRAY GROUND
# Metal3 strips on the array's top and bottom edges join its ring of dummies to vss and screen
# the plates from the wires beyond.
set x_ring [expr {$array_depth / 2.0 - $ring_inset}]
rect metal3 [expr {-$x_ring}] [expr {$y_array - 1.0}] $x_ring [expr {$y_array + 0.1}]
vertical metal3 0 [expr {$y_array - 0.5}] $y_band_vss
via23 0 $y_band_vss
rect metal3 [expr {-$x_ring}] [expr {$y_array_top - 0.1}] $x_ring [expr {$y_array_top + 1.0}]
rect metal3 [expr {-$x_vss}] $y_array_top $x_vss [expr {$y_array_top + 1.0}]
foreach side {-1 1} { via34 [expr {$side * $x_vss}] [expr {$y_array_top + 0.5}] }

# OUTPUT TRUNKS
foreach side {-1 1} fb {fbn fbp} sense {senp senn} drain {outp outn} y_line [list $y_outp $y_outn] {
    lassign [pin_at xcaps $fb] x_fb y_fb
    lassign [pin_at xota $sense] x_sense y_sense
    lassign [pin_at xota $drain] x_drain y_drain
    set x [expr {$side * $x_out}]
    horizontal metal3 $y_fb $x [expr {$x_fb - $side * 0.1}]
    vertical metal3 $x $y_fb $y_sense 0.5
    horizontal metal2 $y_sense [expr {$x_sense - $side * 0.2}] $x 0.4
    via23 $x $y_sense
    via23 $x $y_line
    horizontal metal2 [expr {$y_drain + 2.0}] $x [expr {$side * ($x_edge - 0.2)}] 0.4
    via23 $x [expr {$y_drain + 2.0}]
    horizontal metal2 $y_drain [expr {$x_drain - $side * 0.2}] [expr {$side * ($x_edge - 0.2)}] 0.4
}

# LEFT EDGE
foreach net {vcm vesc} {
    lassign [pin_at xota $net] x y
    horizontal metal2 $y [expr {$x + 0.2}] [expr {-$x_edge + 0.2}] 0.4
}
lassign [pin_at xota vcm] x y_ota_vcm
vertical metal3 [expr {-$x_vcm}] $y_ota_vcm $y_vcm
via23 [expr {-$x_vcm}] $y_ota_vcm
via23 [expr {-$x_vcm}] $y_vcm

# RIGHT EDGE
lassign [pin_at xota ib] x y_ib
horizontal metal2 $y_ib [expr {$x - 0.2}] [expr {$x_edge - 0.2}] 0.4

# CHOPPER
# Its phase lines face up to the top edge and its signal pins face down to the array.
foreach port {outp outn} bus {inp inn} {
    lassign [pin_at xchop $port] x y
    lassign [pin_at xcaps $bus] x_bus
    vertical metal3 $x $y $y_chopper_out
    via23 $x $y_chopper_out
    horizontal metal2 $y_chopper_out $x $x_bus
    vertical metal2 $x_bus $y_chopper_out [expr {$y_array_top - 0.2}] 0.5
}
foreach port {outp outn} net {chp chn} {
    lassign [pin_at xchop $port] x
    net_label $net metal2 $x $y_chopper_out
}
foreach port {inp inn} y_line [list $y_chopper_inp $y_chopper_inn] {
    lassign [pin_at xchop $port] x y
    vertical metal3 $x $y $y_line
    via23 $x $y_line
    horizontal metal2 $y_line $x [expr {-$x_edge + 0.25}]
}
foreach side {-1 1} phase {ph1 ph2} {
    lassign [pin_at xchop $phase] x y
    set x_riser [expr {$x + $side * 1.4}]
    horizontal metal2 $y $x $x_riser
    via23 $x_riser $y
    vertical metal3 $x_riser $y [expr {$y_top - 0.2}]
    pin $phase metal3 [expr {$x_riser - 0.2}] [expr {$y_top - 0.4}] [expr {$x_riser + 0.2}] $y_top

    # rails out to the trunks
    set x_end [expr {$side * ($chopper_width / 2.0 + 3.15)}]
    set x_via [expr {$side * ($chopper_width / 2.0 + 2.65)}]
    foreach y_rail [list $y_chopper [expr {$y_chopper_top - 1.0}]] x_trunk [list $x_vdd $x_vss] {
        rect metal1 [expr {$side * $chopper_width / 2.0}] $y_rail $x_end [expr {$y_rail + 1.0}]
        set y [expr {$y_rail + 0.5}]
        via12 $x_via $y
        horizontal metal2 $y $x_via [expr {$side * $x_trunk}] 1.0
        via23 [expr {$side * $x_trunk}] $y
        via34 [expr {$side * $x_trunk}] $y
    }
}

# RECOVERY CELL
# Its rails join the trunks, and its signals come down on metal4 and in on its tracks.
foreach y [list $y_recover_vdd $y_recover_vss] x_trunk [list $x_vdd $x_vss] {
    horizontal metal3 $y [expr {-$x_trunk}] $x_trunk 1.0
    foreach side {-1 1} { via34 [expr {$side * $x_trunk}] $y }
}

proc descend {x y_from y_to} {
    via23 $x $y_from
    via34 $x $y_from
    vertical metal4 $x $y_from $y_to 0.3
    via34 $x $y_to
    via23 $x $y_to
}

lassign [pin_at xota ib] x y_ota_ib
foreach port {boost reset ib} x_riser [list $x_boost_riser $x_reset_riser $x_ib_riser] \
        y_from [list $y_boost $y_rst $y_ota_ib] {
    lassign [pin_at xrec $port] x y
    descend $x_riser $y_from $y
    horizontal metal2 $y $x $x_riser 0.3
}
lassign [pin_at xrec vcm] x y
descend $x_vcm_riser $y_ota_vcm $y
horizontal metal2 $y $x_vcm_riser $x 0.3

# The tail leaves the OTA at its axis and drops to the cell's right edge over the gap below the OTA.
lassign [pin_at xota tail] x_tail y_tail
lassign [pin_at xrec tail] x_tail_pin y_tail_pin
via23 $x_tail $y_tail
via34 $x_tail $y_tail
vertical metal4 $x_tail $y_tail $y_jog 0.4
horizontal metal4 $y_jog $x_tail $x_tail_pin 0.4
vertical metal4 $x_tail_pin $y_jog $y_tail_pin 0.4
via34 $x_tail_pin $y_tail_pin
via23 $x_tail_pin $y_tail_pin

foreach port {por window} name {rst rec} {
    lassign [pin_at xrec $port] x y
    horizontal metal2 $y [expr {-$x_edge + 0.2}] $x 0.3
    pin $name metal2 [expr {-$x_edge}] [expr {$y - 0.2}] [expr {-$x_edge + 0.4}] [expr {$y + 0.2}]
}

# PORTS
lassign [pin_at xota outp] x y
pin otap metal2 [expr {-$x_edge}] [expr {$y - 0.2}] [expr {-$x_edge + 0.4}] [expr {$y + 0.2}]
pin outp metal2 [expr {-$x_edge}] [expr {$y + 1.8}] [expr {-$x_edge + 0.4}] [expr {$y + 2.2}]
lassign [pin_at xota outn] x y
pin otan metal2 [expr {$x_edge - 0.4}] [expr {$y - 0.2}] $x_edge [expr {$y + 0.2}]
pin outn metal2 [expr {$x_edge - 0.4}] [expr {$y + 1.8}] $x_edge [expr {$y + 2.2}]
pin inp metal2 [expr {-$x_edge}] [expr {$y_chopper_inp - 0.25}] [expr {-$x_edge + 0.5}] [expr {$y_chopper_inp + 0.25}]
pin inn metal2 [expr {-$x_edge}] [expr {$y_chopper_inn - 0.25}] [expr {-$x_edge + 0.5}] [expr {$y_chopper_inn + 0.25}]
foreach net {vcm vesc} {
    lassign [pin_at xota $net] x y
    pin $net metal2 [expr {-$x_edge}] [expr {$y - 0.2}] [expr {-$x_edge + 0.4}] [expr {$y + 0.2}]
}
pin ib metal2 [expr {$x_edge - 0.4}] [expr {$y_ib - 0.2}] $x_edge [expr {$y_ib + 0.2}]
pin prb metal2 [expr {$x_edge - 0.5}] [expr {$y_prb - 0.25}] $x_edge [expr {$y_prb + 0.25}]
pin vdd metal2 [expr {$x_edge - 0.5}] [expr {$y_band_vdd - 0.5}] $x_edge [expr {$y_band_vdd + 0.5}]
pin vss metal4 [expr {-$x_edge}] [expr {$y_bottom + 0.2}] [expr {-$x_edge + 2.0}] [expr {$y_bottom + 1.8}]

# CHECK AND WRITE
select top cell
puts "frontend bbox [lmap value [box values] {expr {$value / 200.0}}]"
drc on
drc style drc(full)
drc check
drc catchup
puts "frontend DRC errors: [drc list count total]"
save frontend
quit -noprompt
