source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Record: time, the output (outp - outn), vd, ph1 and the range pin, then the levels below, on one
# time scale. A pair taken with the range pin low gives gain_low_db.
set levels {fe_vgp fe_vgn vcm_fe vga_vgp vga_vgn vcm_vga vgop vgon}
set rows [measure::read_table [file join $env(SIGNOFF_DIR) recover.dat] [expr {5 + [llength $levels]}]]
set events [measure::read_events [file join $env(SIGNOFF_DIR) events.txt]]
set times [measure::column $rows 0]
set output [measure::column $rows 1]
set input [measure::column $rows 2]
set range [measure::column $rows 4]
set column 5
foreach node $levels {
    set level($node) [measure::column $rows $column]
    incr column
}
set period [measure::clock_period $times [measure::column $rows 3]]
set range_high_level [tcl::mathfunc::max {*}$range]

set failures {}
foreach event $events {
    dict with event {}

    # levels at the event and after its recovery
    set readings {}
    foreach node $levels {
        set before [measure::value_at $times $level($node) $time]
        set after($node) [measure::value_at $times $level($node) $settled]
        lappend readings [format "%s %.4f %.4f" $node $before $after($node)]
    }
    puts [format "%s at %.2f ms and %.2f ms: %s" $name [expr {1e3 * $time}] [expr {1e3 * $settled}] [join $readings ", "]]

    if {[catch {
        set gain_db [measure::pair_gain_db $times $input $output $period $settled $end]
        set middle [expr {0.5 * ($settled + $end)}]
        set figure [expr {[measure::value_at $times $range $middle] < 0.5 * $range_high_level ? "gain_low_db" : "gain_db"}]
        measure::report $figure $gain_db
    } message]} {
        lappend failures "$name: $message"
    }
    # VGA output DC over the last chopping period of the recovery, which a re-arm in the middle
    # of a chopped signal leaves behind. The window stops short of the pair's first edge.
    set vga_output {}
    foreach positive $level(vgop) negative $level(vgon) { lappend vga_output [expr {$positive - $negative}] }
    set dc_end [expr {$settled - 0.05 * $period}]
    set vga_dc [measure::window_average $times $vga_output [expr {$dc_end - $period}] $dc_end]
    measure::report vga_dc_mv [expr {1e3 * abs($vga_dc)}]

    measure::report vg_dev_v [measure::worst_departure \
        [list $after(fe_vgp) $after(fe_vgn) $after(vga_vgp) $after(vga_vgn)] \
        [list $after(vcm_fe) $after(vcm_fe) $after(vcm_vga) $after(vcm_vga)]]
}
if {[llength $failures] > 0} {
    puts stderr "post_recover: no gain after [join $failures {; }]"
    exit 1
}
