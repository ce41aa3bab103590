set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out
file delete -force frontend_caps.mag
load frontend_caps
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc pin {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# UNIT AND PITCH
# The unit's origin is the centre of its met3 bottom plate (8.78 x 7.32 um with the via3 strip on
# the right). Its met4 top plate ends 3.995 um left of the origin. Row 0 of the map is drawn on top.
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 6.92 l 6.92]
set pitch_x 9.98
set pitch_y 8.52
set rows 16
set cols 18
set x0 4.39
set y0 7.2
set y_top [expr {$y0 + ($rows - 1) * $pitch_y}]
set width [expr {$x0 + ($cols - 1) * $pitch_x + 4.39}]
set height [expr {$y_top + 7.2}]

proc unit_x {col} { global x0 pitch_x; expr {$x0 + $col * $pitch_x} }
proc unit_y {row} { global y0 rows pitch_y; expr {$y0 + ($rows - 1 - $row) * $pitch_y} }

# bottom-plate tracks on met2 under the plate's right edge, clear of the capm
set slot {inp 3.04 fbn 3.04 inn 3.54 fbp 3.54}
# top-plate strap on met4 in the gap left of each column
set strap_left -5.06
set strap_right -4.46

# MAP
# Rows and columns come from the instance names, so the drawing follows scripts/gen_caps.tcl.
set map [dict create]
set spice [open [file join $root spice frontend_caps.spice]]
while {[gets $spice line] >= 0} {
    if {[regexp {^XC_([a-z]+)_r(\d+)c(\d+) (\S+) (\S+)} $line -> label row col top bottom]} {
        dict set map [list [scan $row %d] [scan $col %d]] [list $label $top $bottom]
    }
}
close $spice

# UNITS
dict for {cell entry} $map {
    lassign $cell row col
    lassign $entry label top bottom
    set x [unit_x $col]
    set y [unit_y $row]
    box values 0 0 0 0
    getcell $unit child 0 0 parent ${x}um ${y}um

    if {$label eq "dummy"} {
        # top plate onto its own bottom-plate strip
        rect m4 [expr {$x + 2.45}] [expr {$y - 3.265}] [expr {$x + 3.95}] [expr {$y + 3.265}]
        foreach {next_row next_col} [list $row [expr {$col + 1}] [expr {$row + 1}] $col] {
            if {[dict exists $map [list $next_row $next_col]] && \
                    [lindex [dict get $map [list $next_row $next_col]] 0] eq "dummy"} {
                if {$next_col > $col} {
                    rect m3 [expr {$x + 4.39}] [expr {$y - 3.66}] [expr {$x + $pitch_x - 4.39}] [expr {$y + 3.66}]
                } else {
                    rect m3 [expr {$x - 4.39}] [expr {$y - $pitch_y + 3.66}] [expr {$x + 4.39}] [expr {$y - 3.66}]
                }
            }
        }
    } else {
        rect m4 [expr {$x - 4.6}] [expr {$y - 1.5}] [expr {$x - 3.9}] [expr {$y + 1.5}]
        via2 [expr {$x + [dict get $slot $bottom]}] $y
    }
}

# COLUMN STRAPS
# Every column holds one side. The vgp straps leave at the bottom and the vgn straps at the top,
# which makes the two sides point images of each other.
set y_vgp [expr {$y0 - 4.6}]
set y_vgn [expr {$y_top + 4.6}]
set y_inp [expr {$y0 - 6.8}]
set y_inn [expr {$y_top + 6.8}]
for {set col 1} {$col < $cols - 1} {incr col} {
    set x [unit_x $col]
    dict for {cell entry} $map {
        if {[lindex $cell 1] == $col && [lindex $entry 1] ne "vss"} { set side [lindex $entry 1] }
    }
    if {$side eq "vgp"} {
        rect m4 [expr {$x + $strap_left}] [expr {$y_vgp - 0.4}] [expr {$x + $strap_right}] [expr {[unit_y 1] + 1.5}]
        set track [expr {$x + [dict get $slot inp]}]
        rect m2 [expr {$track - 0.14}] [expr {$y_inp - 0.4}] [expr {$track + 0.14}] [expr {[unit_y 1] + 0.3}]
    } else {
        rect m4 [expr {$x + $strap_left}] [expr {[unit_y 14] - 1.5}] [expr {$x + $strap_right}] [expr {$y_vgn + 0.4}]
        set track [expr {$x + [dict get $slot inn]}]
        rect m2 [expr {$track - 0.14}] [expr {[unit_y 14] - 0.3}] [expr {$track + 0.14}] [expr {$y_inn + 0.4}]
    }
}

# FEEDBACK UNITS
# Cf takes the bottom-plate track that its column leaves free, and turns to met3 past the ring.
dict for {cell entry} $map {
    lassign $cell row col
    lassign $entry label top bottom
    if {$bottom ni {fbp fbn}} continue
    set track [expr {[unit_x $col] + [dict get $slot $bottom]}]
    set y [unit_y $row]
    if {$bottom eq "fbp"} {
        set y_turn [expr {$y_top + 5.6}]
        rect m2 [expr {$track - 0.14}] [expr {$y - 0.3}] [expr {$track + 0.14}] $y_turn
        rect m3 [expr {$track - 0.25}] [expr {$y_turn - 0.165}] [expr {$track + 0.25}] $height
        set fbp [list $track $height]
    } else {
        set y_turn [expr {$y0 - 5.6}]
        rect m2 [expr {$track - 0.14}] $y_turn [expr {$track + 0.14}] [expr {$y + 0.3}]
        rect m3 [expr {$track - 0.25}] 0 [expr {$track + 0.25}] [expr {$y_turn + 0.165}]
        set fbn [list $track 0]
    }
    via2 $track $y_turn
}

# BUSES
rect m4 0 [expr {$y_vgp - 0.4}] $width [expr {$y_vgp + 0.4}]
rect m4 0 [expr {$y_vgn - 0.4}] $width [expr {$y_vgn + 0.4}]
rect m2 0 [expr {$y_inp - 0.4}] $width [expr {$y_inp + 0.4}]
rect m2 0 [expr {$y_inn - 0.4}] $width [expr {$y_inn + 0.4}]

# PORTS
pin inp 1 m2 0 [expr {$y_inp - 0.4}] 0.5 [expr {$y_inp + 0.4}]
pin inn 2 m2 [expr {$width - 0.5}] [expr {$y_inn - 0.4}] $width [expr {$y_inn + 0.4}]
pin vgp 3 m4 0 [expr {$y_vgp - 0.4}] 0.5 [expr {$y_vgp + 0.4}]
pin vgn 4 m4 [expr {$width - 0.5}] [expr {$y_vgn - 0.4}] $width [expr {$y_vgn + 0.4}]
lassign $fbp x y
pin fbp 5 m3 [expr {$x - 0.25}] [expr {$y - 0.5}] [expr {$x + 0.25}] $y
lassign $fbn x y
pin fbn 6 m3 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$y + 0.5}]
set y [expr {([unit_y 7] + [unit_y 8]) / 2.0}]
pin vss 7 m3 0 [expr {$y - 0.5}] 0.5 [expr {$y + 0.5}]

# CHECK AND WRITE
select top cell
drc style drc(full)
drc check
drc catchup
puts "frontend_caps DRC errors: [drc list count total]"
writeall force frontend_caps $unit
quit -noprompt
