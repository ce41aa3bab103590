set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out
file delete -force fe_recover.mag
snap internal
drc off
load fe_recover

source [file join $root layout wiring.tcl]

set port_order {tail vcm ib por reset window boost vdd vss}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c $layer
    port make [expr {[lsearch $::port_order $name] + 1}]
}

# DEVICES
# One row of PMOS over a channel of metal2 tracks, one track a net, over one row of NMOS. Each
# terminal rises or drops on metal3 to its track; sources on a rail go to the rail instead.
set devices {}

proc generate {model w l nf ring} {
    global devices
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf guard 1 $ring 100]
    lappend devices $cell
    return $cell
}

proc bbox_of {cell} {
    return [lmap value [cellname list property $cell FIXED_BBOX] {expr {$value / 200.0}}]
}

# Places a device with its left edge at x and its edge toward the channel at y_edge, and
# returns the x of its right edge.
proc device {name model w l nf x y_edge terminals} {
    global dev
    set type [string index $model 0]
    set ring [expr {$type eq "p" && ![info exists ::own_well($name)] ? "viagt" : "viagb"}]
    set cell [generate $model $w $l $nf $ring]
    lassign [bbox_of $cell] x1 y1 x2 y2
    set cx [expr {$x - $x1}]
    set cy [expr {$type eq "n" ? $y_edge - $y2 : $y_edge - $y1}]
    load fe_recover
    box values 0 0 0 0
    getcell $cell child 0 0 parent [to_internal $cx] [to_internal $cy]
    identify $name
    set dev($name) [list $cx $cy $w $l $nf $type $terminals $y1 $y2]
    return [expr {$cx + $x2}]
}

proc pitch_of {name} { return [expr {[lindex $::dev($name) 3] + 0.29}] }

proc stripe_x {name k} {
    lassign $::dev($name) cx cy w l nf
    return [expr {$cx + ($k - $nf / 2.0) * [pitch_of $name]}]
}

# gate contact row on the channel side
proc gate_y {name} {
    lassign $::dev($name) cx cy w l nf type
    if {$type eq "n"} { return [expr {$cy + $w / 2.0 + 0.275}] }
    return [expr {$cy - $w / 2.0 - 0.32}]
}

proc gate_x {name} {
    lassign $::dev($name) cx cy w l nf
    if {$nf % 2 == 0} { return [expr {$cx + [pitch_of $name] / 2.0}] }
    return $cx
}

# guard ring side that carries metal1
proc ring_y {name} {
    lassign $::dev($name) cx cy w l nf type
    if {$type eq "n" || [info exists ::own_well($name)]} {
        return [expr {$cy - $w / 2.0 - ($type eq "n" ? 0.785 : 0.83)}]
    }
    return [expr {$cy + $w / 2.0 + 0.83}]
}

# TERMINALS
# A terminal is a point on metal2 from which a metal3 wire runs to its track or rail.
set risers {}
array set landings {}

# A riser that lands next to another of its net on the same track joins it on metal3, since two
# vias that close would break the via2 spacing.
proc riser {x y_from y_to net} {
    global risers landings
    via23 $x $y_from
    vertical metal3 $x $y_from $y_to 0.3
    set joined 0
    foreach landing [array names landings $net,*] {
        lassign $landings($landing) x_other y_other
        if {$y_other == $y_to && abs($x_other - $x) < 0.8} {
            horizontal metal3 $y_to $x $x_other 0.34
            set joined 1
        }
    }
    if {!$joined} {
        via23 $x $y_to
        set landings($net,[array size landings]) [list $x $y_to]
    }
    lappend risers [list $x [expr {min($y_from, $y_to)}] [expr {max($y_from, $y_to)}] $net]
}

proc terminal_point {name which} {
    lassign $::dev($name) cx cy w l nf type
    if {$which eq "g"} {
        set x [gate_x $name]
        set y [gate_y $name]
        if {$nf > 1} {
            rect metal1 [expr {[stripe_x $name 0] + 0.165}] [expr {$y - 0.115}] \
                [expr {[stripe_x $name $nf] - 0.165}] [expr {$y + 0.115}]
        }
        via12 $x $y
        return [list $x $y]
    }
    set parity [expr {$which eq "s" ? 0 : 1}]
    # A single finger takes its via a quarter micron outside the stripe, clear of the gate riser.
    if {$nf == 1} {
        set x [expr {[stripe_x $name $parity] + ($parity ? 0.25 : -0.25)}]
        via12 $x $cy
        return [list $x $cy]
    }
    # straps over the stripes of one parity, a quarter of the finger from the middle
    set y [expr {$cy + ($parity ? 1 : -1) * $w / 4.0}]
    set xs {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        via12 [stripe_x $name $k] $y
        lappend xs [stripe_x $name $k]
    }
    horizontal metal2 $y [lindex $xs 0] [lindex $xs end] 0.26
    return [list [stripe_x $name $parity] $y]
}

# ROWS
# The replica's well is its source, and each accumulation capacitor's well is its node.
array set own_well {MR ref CA high CB low CS stretch}

# name model w-per-finger l nf {drain gate source} for each device, left to right
set pmos_row {
    MR pfet_01v8_lvt 20 2 4 {vss vcm ref}
    CA pfet_01v8 4 10 1 {high vdd high}
    CB pfet_01v8 4 10 1 {low vdd low}
    CS pfet_01v8 10 20 1 {stretch vdd stretch}
    MSR pfet_01v8 10 2 1 {ref ib vdd}
    MLA pfet_01v8_lvt 4 1 1 {sense_a sense_a vdd}
    MCA pfet_01v8_lvt 4 1 1 {high sense_a vdd}
    MLB pfet_01v8_lvt 4 1 1 {sense_b sense_b vdd}
    MCB pfet_01v8_lvt 4 1 1 {low sense_b vdd}
    MSN pfet_01v8 2.5 2 1 {nbias ib vdd}
    MSO pfet_01v8 1 1 1 {inside_mid high vdd}
    MSO2 pfet_01v8 1 1 1 {inside low inside_mid}
    MSW pfet_01v8 2.5 2 1 {window_supply ib vdd}
    MPW pfet_01v8 1 1 1 {window inside window_supply}
    MSQ pfet_01v8 1 1 1 {resetb_mid por vdd}
    MSQ2 pfet_01v8 1 1 1 {resetb kick resetb_mid}
    MPK1 pfet_01v8 1 1 1 {drive_mid inside vdd}
    MPK2 pfet_01v8 1 1 1 {drive por drive_mid}
    MSD pfet_01v8 2.5 2 1 {reset_supply ib vdd}
    MPD pfet_01v8 1 1 1 {reset resetb reset_supply}
    MPS pfet_01v8 8 1 2 {slow slow vdd}
    MPC pfet_01v8 0.42 16 1 {stretch slow vdd}
    MSE pfet_01v8 2.5 2 1 {active_supply ib vdd}
    MPE pfet_01v8 1 1 1 {active stretch active_supply}
    MPB pfet_01v8 8 1 1 {boost_mirror boost_mirror vdd}
    MPO pfet_01v8 2 1 1 {boost boost_mirror vdd}
    MPKS pfet_01v8 0.42 16 1 {kbias slow vdd}
}
# A "-" entry is a spacer that moves the rest of the row right, clear of a PMOS riser.
set nmos_row {
    MN nfet_01v8 2 2 2 {nbias nbias vss}
    MT nfet_01v8 2 2 5 {common nbias vss}
    - space 0.5 0 0 {}
    MA nfet_01v8 5 1 2 {sense_a tail common}
    MB nfet_01v8 5 1 2 {sense_b ref common}
    MKA nfet_01v8 2 2 4 {high nbias vss}
    MKB nfet_01v8 2 2 4 {low nbias vss}
    - space 1.9 0 0 {}
    MOA nfet_01v8 1 1 1 {inside high vss}
    MOB nfet_01v8 1 1 1 {inside low vss}
    MNW nfet_01v8 1 1 1 {window inside vss}
    MQP nfet_01v8 1 1 1 {resetb por vss}
    MQW nfet_01v8 1 1 1 {resetb kick vss}
    MND nfet_01v8 1 1 1 {reset resetb vss}
    MDS nfet_01v8 1 1 1 {stretch kick vss}
    MNE nfet_01v8 1 1 1 {active stretch vss}
    MNS nfet_01v8 0.42 8 1 {slow nbias vss}
    MNB nfet_01v8 0.42 8 1 {boost_mirror nbias boost_switch}
    MNX nfet_01v8 1 1 1 {boost_switch active vss}
    MBD nfet_01v8 0.42 8 1 {boost boost vss}
    MBC nfet_01v8 0.42 1 1 {boost stretch vss}
    - space 0.5 0 0 {}
    MNK1 nfet_01v8 1 1 1 {drive inside vss}
    MNK2 nfet_01v8 1 1 1 {drive por vss}
    - space 1 0 0 {}
    CK nfet_01v8 4 8 2 {kick drive kick}
    MNKS nfet_01v8 0.42 8 1 {kick kbias vss}
    MNKD nfet_01v8 0.84 2 1 {kbias kbias vss}
}

# tracks from the PMOS row down to the NMOS row
set tracks {vss ref vcm ib sense_a sense_b high low inside_mid inside window_supply window drive_mid drive kick kbias por resetb_mid resetb reset_supply
    reset slow stretch active_supply active boost_mirror boost boost_switch nbias common tail}

# FLOORPLAN
set gap_p 0.6
set gap_well 2.0
set gap_n 0.8
set margin 1.0
set track_pitch 0.7
set rail 1.0
set y_vss_rail [expr {$rail / 2.0}]
set y_nmos_top 10.0
set y_track_low [expr {$y_nmos_top + 1.5}]
set y_track_high [expr {$y_track_low + ([llength $tracks] - 1) * $track_pitch}]
set y_pmos_bottom [expr {$y_track_high + 1.5}]
set k 0
foreach net $tracks {
    set track_y($net) [expr {$y_track_high - $k * $track_pitch}]
    incr k
}

# PLACEMENT
# The vdd wells are joined across the gaps, and the wells of their own stay a well space away.
set x $margin
set previous {}
foreach {name model w l nf terminals} $pmos_row {
    set x_right [device $name $model $w $l $nf $x $y_pmos_bottom $terminals]
    lassign $dev($name) cx cy w l nf type terminals y1 y2
    set tall [expr {$y2 - $y1}]
    if {$previous ne {}} {
        lassign $previous x_last tall_last
        rect nwell $x_last [expr {$y_pmos_bottom - 0.265}] $x [expr {$y_pmos_bottom + min($tall, $tall_last) + 0.265}]
    }
    set alone [info exists own_well($name)]
    set previous [expr {$alone ? {} : [list $x_right $tall]}]
    set x [expr {$x_right + ($alone ? $gap_well : $gap_p)}]
}
set x_pmos_end $x
set x $margin
foreach {name model w l nf terminals} $nmos_row {
    if {$name eq "-"} {
        set x [expr {$x + $w}]
        continue
    }
    set x [expr {[device $name $model $w $l $nf $x $y_nmos_top $terminals] + $gap_n}]
}
set width [expr {max($x_pmos_end, $x) + $margin}]
set y_top 0
foreach {name model w l nf terminals} $pmos_row {
    lassign $dev($name) cx cy w l nf type terminals y1 y2
    set y_top [expr {max($y_top, $cy + $y2)}]
}
set y_vdd_rail [expr {$y_top + 0.5 + $rail / 2.0}]
set height [expr {$y_vdd_rail + $rail / 2.0}]

# RAILS
# metal1 for the ring ties and metal3 for the source risers, stitched at both ends
foreach y [list $y_vss_rail $y_vdd_rail] {
    horizontal metal1 $y 0 $width $rail
    horizontal metal3 $y 0 $width $rail
    foreach x [list 0.5 [expr {$width - 0.5}]] {
        via12 $x $y
        via23 $x $y
    }
}

# WIRING
array set reach {}
foreach {name model w l nf terminals} [concat $pmos_row $nmos_row] {
    if {$name eq "-"} { continue }
    lassign $dev($name) cx cy w l nf type
    foreach which {d g s} net $terminals {
        lassign [terminal_point $name $which] x y
        if {$net eq "vdd"} {
            riser $x $y $y_vdd_rail vdd
        } elseif {$net eq "vss" && $type eq "n"} {
            riser $x $y $y_vss_rail vss
        } else {
            riser $x $y $track_y($net) $net
            lappend reach($net) $x
        }
    }

    # ring to its rail, or a well of its own to its net
    set y_ring [ring_y $name]
    if {[info exists own_well($name)]} {
        set net $own_well($name)
        set x [expr {$name eq "MR" ? [stripe_x MR 4] : $cx + 2.0}]
        via12 $x $y_ring
        riser $x $y_ring $track_y($net) $net
        lappend reach($net) $x
    } elseif {$type eq "n"} {
        rect metal1 [expr {$cx - 0.3}] $y_vss_rail [expr {$cx + 0.3}] $y_ring
    } else {
        rect metal1 [expr {$cx - 0.3}] $y_ring [expr {$cx + 0.3}] $y_vdd_rail
    }
}

# the vss track down to the rail at the left end
set x_vss_link [expr {$margin / 2.0}]
lappend reach(vss) $x_vss_link
riser $x_vss_link $track_y(vss) $y_vss_rail vss

# PORTS
# Ports sit on their tracks at the cell's left or right edge.
set left_ports {vcm por window}
set right_ports {ib reset boost tail}
foreach net $left_ports { lappend reach($net) 0.2 }
foreach net $right_ports { lappend reach($net) [expr {$width - 0.2}] }
foreach net $tracks {
    set xs [lsort -real $reach($net)]
    horizontal metal2 $track_y($net) [lindex $xs 0] [lindex $xs end] 0.3
}
foreach net $left_ports { pin $net metal2 0.2 $track_y($net) }
foreach net $right_ports { pin $net metal2 [expr {$width - 0.2}] $track_y($net) }
pin vdd metal3 [expr {$width - 0.5}] $y_vdd_rail
pin vss metal3 [expr {$width - 0.5}] $y_vss_rail

# RISER CHECK
# Two metal3 risers closer than 0.62 um whose spans overlap would short.
set clashes 0
for {set i 0} {$i < [llength $risers]} {incr i} {
    lassign [lindex $risers $i] xa ya1 ya2 neta
    for {set j [expr {$i + 1}]} {$j < [llength $risers]} {incr j} {
        lassign [lindex $risers $j] xb yb1 yb2 netb
        set near [expr {abs($xa - $xb) > 0.01 && abs($xa - $xb) < 0.62}]
        set overlap [expr {$ya1 < $yb2 + 0.5 && $yb1 < $ya2 + 0.5}]
        set joined [expr {$neta eq $netb && ($ya1 == $yb2 || $yb1 == $ya2)}]
        if {$near && $overlap && !$joined} {
            puts "riser clash: $neta at $xa ($ya1 to $ya2) and $netb at $xb ($yb1 to $yb2)"
            incr clashes
        }
    }
}

# CHECK AND WRITE
select top cell
puts "fe_recover size [format %.2f $width] x [format %.2f $height], riser clashes $clashes"
drc on
drc style drc(full)
drc check
drc catchup
puts "fe_recover DRC errors: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes], first at [lmap value [lindex $boxes 0] {expr {$value / 200.0}}]"
}
writeall force fe_recover {*}[lsort -unique $devices]
quit -noprompt
