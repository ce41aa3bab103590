set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out
file delete -force input_chopper.mag
load input_chopper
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

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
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

# FLOORPLAN
set x_inv1 2.0
set x_gate {9.0 20.9 32.8 44.7}
set x_inv2 51.7
set width 53.7
set y_n 5.7
set y_p 13.7
set y_phase 1.7
set y_phase_bar 17.1
set height 18.8
set rail 1.0

# met2 tracks from each row's centre, and their met3 joins
set tracks_n {inp -1.5 inn -0.5 outp 0.5 outn 1.5}
set tracks_p {inp -1.68 inn -0.68 outp 0.32 outn 1.32}
set x_join {inp 4.0 inn 5.2 outp 48.5 outn 49.7}
# input and output of each switch
set gates {{inp outp} {inn outn} {inp outn} {inn outp}}

# SWITCHES
foreach x $x_gate nets $gates {
    lassign $nets from to
    place nfet_01v8_lvt $x $y_n w 5 l 0.15 nf 4 viagr 100
    place pfet_01v8_lvt $x $y_p w 4 l 0.35 nf 16 botc 0 viagr 100

    # fingers onto the tracks
    for {set k 0} {$k <= 4} {incr k} {
        set net [expr {$k % 2 ? $from : $to}]
        via1 [expr {$x - 0.96 + 0.48 * $k}] [expr {$y_n + [dict get $tracks_n $net]}]
    }
    for {set k 0} {$k <= 16} {incr k} {
        set net [expr {$k % 2 ? $from : $to}]
        via1 [expr {$x - 5.12 + 0.64 * $k}] [expr {$y_p + [dict get $tracks_p $net]}]
    }

    # nmos gate, pads alternate top and bottom
    rect m1 [expr {$x - 1.42}] [expr {$y_n + 2.66}] [expr {$x + 0.865}] [expr {$y_n + 2.89}]
    rect m1 [expr {$x - 1.42}] [expr {$y_n - 2.89}] [expr {$x + 0.385}] [expr {$y_n - 2.66}]
    rect m1 [expr {$x - 1.42}] [expr {$y_phase - 0.16}] [expr {$x - 1.25}] [expr {$y_n + 2.89}]
    via1 [expr {$x - 1.335}] $y_phase

    # pmos gate
    rect m1 [expr {$x - 4.955}] [expr {$y_p + 2.025}] [expr {$x + 4.955}] [expr {$y_p + 2.255}]
    rect m1 [expr {$x - 0.16}] [expr {$y_p + 2.025}] [expr {$x + 0.16}] [expr {$y_phase_bar + 0.16}]
    via1 $x $y_phase_bar

    # taps to rails
    rect m1 [expr {$x + 1.415}] $rail [expr {$x + 1.645}] [expr {$y_n - 3.2}]
    rect m1 [expr {$x + 5.575}] [expr {$y_p + 2.6}] [expr {$x + 5.805}] [expr {$height - $rail}]
}

# PHASE INVERTERS
foreach x [list $x_inv1 $x_inv2] {
    place nfet_01v8 $x $y_n w 2 l 0.15 nf 1 viagr 100
    place pfet_01v8 $x $y_p w 4 l 0.15 nf 1 topc 0 viagr 100

    # sources to their own guard rings
    rect li [expr {$x - 0.875}] [expr {$y_n - 0.3}] [expr {$x - 0.135}] [expr {$y_n + 0.3}]
    rect li [expr {$x - 0.875}] [expr {$y_p - 0.3}] [expr {$x - 0.135}] [expr {$y_p + 0.3}]

    # input
    rect m1 [expr {$x - 0.6}] [expr {$y_n + 1.16}] [expr {$x + 0.145}] [expr {$y_n + 1.39}]
    rect m1 [expr {$x - 0.6}] [expr {$y_n + 1.16}] [expr {$x - 0.43}] [expr {$y_p - 2.025}]
    rect m1 [expr {$x - 0.6}] [expr {$y_p - 2.255}] [expr {$x + 0.145}] [expr {$y_p - 2.025}]
    rect m1 [expr {$x - 0.145}] [expr {$y_phase - 0.16}] [expr {$x + 0.145}] [expr {$y_n - 1.16}]
    via1 $x $y_phase

    # output
    via1 [expr {$x + 0.22}] $y_n
    via1 [expr {$x + 0.22}] [expr {$y_p - 1.0}]
    rect m2 [expr {$x + 0.09}] $y_n [expr {$x + 0.35}] [expr {$y_p - 1.0}]
    rect m1 [expr {$x + 0.105}] [expr {$y_p + 2.0}] [expr {$x + 0.335}] [expr {$y_phase_bar + 0.16}]
    via1 [expr {$x + 0.22}] $y_phase_bar

    rect m1 [expr {$x + 0.675}] $rail [expr {$x + 0.905}] [expr {$y_n - 1.7}]
    rect m1 [expr {$x + 0.675}] [expr {$y_p + 2.6}] [expr {$x + 0.905}] [expr {$height - $rail}]
}

# TRACKS
set left [expr {[dict get $x_join inp] - 0.25}]
set right [expr {[dict get $x_join outn] + 0.25}]
foreach {net y} $tracks_n {
    rect m2 $left [expr {$y_n + $y - 0.25}] $right [expr {$y_n + $y + 0.25}]
}
foreach {net y} $tracks_p {
    rect m2 $left [expr {$y_p + $y - 0.25}] $right [expr {$y_p + $y + 0.25}]
}
foreach {net x} $x_join {
    set y [expr {$y_n + [dict get $tracks_n $net]}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] $height
    via2 $x $y
    via2 $x [expr {$y_p + [dict get $tracks_p $net]}]
}

set split [expr {([lindex $x_gate 1] + [lindex $x_gate 2]) / 2.0}]
rect m2 0 [expr {$y_phase - 0.25}] [expr {$split - 1.0}] [expr {$y_phase + 0.25}]
rect m2 [expr {$split + 1.0}] [expr {$y_phase - 0.25}] $width [expr {$y_phase + 0.25}]
rect m2 [expr {$x_inv1 - 0.03}] [expr {$y_phase_bar - 0.25}] [expr {$split - 1.0}] [expr {$y_phase_bar + 0.25}]
rect m2 [expr {$split + 1.0}] [expr {$y_phase_bar - 0.25}] [expr {$x_inv2 + 0.47}] [expr {$y_phase_bar + 0.25}]

# RAILS
rect m1 0 0 $width $rail
rect m1 0 [expr {$height - $rail}] $width $height

# PORTS
set index 1
foreach net {inp inn outp outn} {
    set x [dict get $x_join $net]
    pin $net $index m3 [expr {$x - 0.25}] [expr {$height - 0.5}] [expr {$x + 0.25}] $height
    incr index
}
pin ph1 5 m2 0 [expr {$y_phase - 0.25}] 0.5 [expr {$y_phase + 0.25}]
pin ph2 6 m2 [expr {$width - 0.5}] [expr {$y_phase - 0.25}] $width [expr {$y_phase + 0.25}]
pin vdd 7 m1 0 [expr {$height - $rail}] 0.5 $height
pin vss 8 m1 0 0 0.5 $rail

# CHECK AND WRITE
select top cell
drc style drc(full)
drc check
drc catchup
puts "input_chopper DRC errors: [drc list count total]"
writeall force input_chopper {*}[lsort -unique $devices]
quit -noprompt
