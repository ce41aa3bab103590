set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out
file delete -force reset_switch.mag
load reset_switch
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

# FLOORPLAN
set x_inv 2.0
set x_switch_a 5.6
set x_switch_b 9.3
set x_clamp 7.23
set width 11.0
set y_n 2.6
set y_p 6.2
set y_rstb 4.4
set y_rst 1.1
set height 8.6
set rail 0.6

# INVERTER
place nfet_01v8 $x_inv $y_n w 0.42 l 0.15 nf 1 viagr 100
place pfet_01v8 $x_inv $y_p w 0.84 l 0.15 nf 1 topc 0 viagr 100

# sources to their own guard rings
rect li [expr {$x_inv - 0.875}] [expr {$y_n - 0.1}] [expr {$x_inv - 0.135}] [expr {$y_n + 0.1}]
rect li [expr {$x_inv - 0.875}] [expr {$y_p - 0.02}] [expr {$x_inv - 0.135}] [expr {$y_p + 0.18}]

# input
rect m1 [expr {$x_inv - 0.6}] [expr {$y_n + 0.37}] [expr {$x_inv + 0.145}] [expr {$y_n + 0.6}]
rect m1 [expr {$x_inv - 0.6}] [expr {$y_n + 0.37}] [expr {$x_inv - 0.43}] [expr {$y_p - 0.445}]
rect m1 [expr {$x_inv - 0.6}] [expr {$y_p - 0.675}] [expr {$x_inv + 0.145}] [expr {$y_p - 0.445}]
rect m1 [expr {$x_inv - 0.145}] [expr {$y_rst - 0.16}] [expr {$x_inv + 0.145}] [expr {$y_n - 0.37}]
via1 $x_inv $y_rst
rect m2 0 [expr {$y_rst - 0.2}] [expr {$x_inv + 0.13}] [expr {$y_rst + 0.2}]

# output
via1 [expr {$x_inv + 0.22}] $y_n
via1 [expr {$x_inv + 0.22}] [expr {$y_p + 0.18}]
rect m2 [expr {$x_inv + 0.09}] $y_n [expr {$x_inv + 0.35}] [expr {$y_p + 0.18}]
rect m2 [expr {$x_inv + 0.09}] [expr {$y_rstb - 0.2}] [expr {$x_clamp - 0.34}] [expr {$y_rstb + 0.2}]

# taps to rails
rect m1 [expr {$x_inv + 0.675}] $rail [expr {$x_inv + 0.905}] [expr {$y_n - 0.9}]
rect m1 [expr {$x_inv + 0.675}] [expr {$y_p + 1.0}] [expr {$x_inv + 0.905}] [expr {$height - $rail}]

# T SWITCH
# Each pmos sits in its own well, one on mid and one on b.
place pfet_01v8_lvt $x_switch_a $y_p w 0.42 l 0.35 nf 1 topc 0 viagt 100
place pfet_01v8_lvt $x_switch_b $y_p w 0.42 l 0.35 nf 1 topc 0 viagt 100
place nfet_01v8_lvt $x_clamp $y_n w 0.42 l 0.15 nf 1 viagr 100

# gates
rect m1 [expr {$x_switch_a - 0.155}] [expr {$y_p - 0.465}] [expr {$x_switch_b + 0.155}] [expr {$y_p - 0.235}]
rect m1 [expr {$x_clamp - 0.145}] [expr {$y_n + 0.37}] [expr {$x_clamp + 0.145}] [expr {$y_p - 0.235}]
rect m1 [expr {$x_clamp - 0.6}] [expr {$y_rstb - 0.16}] [expr {$x_clamp + 0.145}] [expr {$y_rstb + 0.16}]
via1 [expr {$x_clamp - 0.47}] $y_rstb
# The clamp's unused lower gate pad is grown to the met1 minimum area.
rect m1 [expr {$x_clamp - 0.145}] [expr {$y_n - 0.75}] [expr {$x_clamp + 0.145}] [expr {$y_n - 0.37}]

# wells to mid and b
rect m1 [expr {$x_switch_a + 0.205}] [expr {$y_p + 0.3}] [expr {$x_switch_a + 0.435}] [expr {$y_p + 0.8}]
rect m1 [expr {$x_switch_b + 0.205}] [expr {$y_p + 0.3}] [expr {$x_switch_b + 0.435}] [expr {$y_p + 0.8}]

# mid
via1 [expr {$x_switch_a + 0.32}] [expr {$y_p + 0.18}]
via1 [expr {$x_switch_b - 0.32}] [expr {$y_p + 0.18}]
rect m2 [expr {$x_switch_a + 0.19}] [expr {$y_p + 0.02}] [expr {$x_switch_b - 0.19}] [expr {$y_p + 0.34}]
via1 [expr {$x_clamp + 0.22}] $y_n
rect m2 [expr {$x_clamp + 0.09}] $y_n [expr {$x_clamp + 0.35}] [expr {$y_p + 0.18}]

# a, b and vcm
via1 [expr {$x_switch_a - 0.32}] [expr {$y_p + 0.18}]
rect m2 [expr {$x_switch_a - 0.45}] [expr {$y_p + 0.18}] [expr {$x_switch_a - 0.19}] $height
via1 [expr {$x_switch_b + 0.32}] [expr {$y_p + 0.18}]
rect m2 [expr {$x_switch_b + 0.19}] [expr {$y_p + 0.18}] [expr {$x_switch_b + 0.45}] $height
via1 [expr {$x_clamp - 0.22}] $y_n
rect m2 [expr {$x_clamp - 0.35}] 0 [expr {$x_clamp - 0.09}] $y_n

# clamp tap to vss
rect m1 [expr {$x_clamp + 0.675}] $rail [expr {$x_clamp + 0.905}] [expr {$y_n - 0.9}]

# RAILS
rect m1 0 0 $width $rail
rect m1 0 [expr {$height - $rail}] $width $height

# PORTS
pin a 1 m2 [expr {$x_switch_a - 0.45}] [expr {$height - 0.3}] [expr {$x_switch_a - 0.19}] $height
pin b 2 m2 [expr {$x_switch_b + 0.19}] [expr {$height - 0.3}] [expr {$x_switch_b + 0.45}] $height
pin vcm 3 m2 [expr {$x_clamp - 0.35}] 0 [expr {$x_clamp - 0.09}] 0.3
pin rst 4 m2 0 [expr {$y_rst - 0.2}] 0.3 [expr {$y_rst + 0.2}]
pin vdd 5 m1 0 [expr {$height - $rail}] 0.3 $height
pin vss 6 m1 0 0 0.3 $rail

# CHECK AND WRITE
select top cell
drc style drc(full)
drc check
drc catchup
puts "reset_switch DRC errors: [drc list count total]"
writeall force reset_switch {*}[lsort -unique $devices]
quit -noprompt
