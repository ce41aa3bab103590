package require tcltest
namespace import ::tcltest::*

# scripts/merge_parallel.tcl on small netlists written here, in the form that Magic extracts

set script [file join [file dirname [file normalize [info script]]] .. scripts merge_parallel.tcl]

proc merge {text} {
    set source [makeFile $text merge_in.spice]
    set target [file join [temporaryDirectory] merge_out.spice]
    file delete $target
    if {[catch {exec tclsh $::script $source $target 2>@1} message]} {
        return [list failed $message]
    }
    set handle [open $target]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    return [lrange $lines 2 end]
}

test merge-flipped {two fingers with drain and source swapped become one, areas on their own nets} -body {
    merge {.subckt cell a b c vdd
X1 a c b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=6 w=10 l=2
X2 b c a vdd sky130_fd_pr__pfet_01v8 ad=3 pd=8 as=1 ps=4 w=10 l=2
.ends cell}
} -result {{.subckt cell a b c vdd} {X1 a c b vdd sky130_fd_pr__pfet_01v8 ad=1 as=2.5 pd=4 ps=7 w=10 l=2 mult=2 m=2} {.ends cell}}

test merge-sizes {fingers of another length, gate or model stay apart} -body {
    llength [merge {.subckt cell a b c d vss
X1 a c b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1
X2 a c b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=2
X3 a d b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1
X4 a c b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=1 l=1
.ends cell}]
} -result 6

test merge-others {capacitors, resistors and parasitics are copied as they are} -body {
    merge {.subckt cell a b vss
X1 a b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X2 a b vss sky130_fd_pr__res_high_po_0p35 l=20
C1 a vss 1.5e-15
.ends cell}
} -result {{.subckt cell a b vss} {X1 a b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92} {X2 a b vss sky130_fd_pr__res_high_po_0p35 l=20} {C1 a vss 1.5e-15} {.ends cell}}

test merge-continuation {a device continued on a + line is read whole} -body {
    merge {.subckt cell a b c vss
X1 a c b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4
+ as=1 ps=4 w=1 l=1
X2 a c b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1
.ends cell}
} -result {{.subckt cell a b c vss} {X1 a c b vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 w=1 l=1 mult=2 m=2} {.ends cell}}

test merge-unknown {a parameter that it cannot merge stops it} -body {
    lindex [merge {.subckt cell a b c vss
X1 a c b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1 sa=0.3
.ends cell}] 0
} -result failed

test merge-multiplied {a finger that is already multiplied stops it} -body {
    lindex [merge {.subckt cell a b c vss
X1 a c b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1 m=2
.ends cell}] 0
} -result failed

file delete [file join [temporaryDirectory] merge_out.spice]
cleanupTests
