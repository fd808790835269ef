package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set core [file join $here cases coupling_core.spice]
set garbled [file join $here cases coupling_garbled.spice]

test coupling-1.1 {couplings of one net summed over both node orders, suffixes and m} -body {
    set result [run coupling.tcl -file $core -net inn -subckt core]
    list [expect $result tail_ff 4.0 1e-9] [expect $result inp_ff 4.0 1e-9] \
        [expect $result vdd_ff 3.0 1e-9] [expect $result vss_ff 1.0 1e-9] \
        [expect $result total_ff 12.0 1e-9]
} -result {ok ok ok ok ok}

test coupling-1.2 {a net's coupling to itself and other nets' pairs are left out} -body {
    set result [run coupling.tcl -file $core -net inn -subckt core]
    list [string match *inn_ff* [lindex $result 1]] [string match *well_ff* [lindex $result 1]]
} -result {0 0}

test coupling-1.3 {largest coupling first} -body {
    lassign [run coupling.tcl -file $core -net tail -subckt core] status output
    lmap line [split [string trim $output] \n] {lindex $line 0}
} -result {vdd_ff inn_ff total_ff}

test coupling-1.4 {share of a reference capacitance} -body {
    expect [run coupling.tcl -file $core -net inn -subckt core -reference 1e-12] total_pct 1.2 1e-9
} -result ok

test coupling-1.5 {without -subckt every subcircuit counts} -body {
    expect [run coupling.tcl -file $core -net inn] vdd_ff 103.0 1e-9
} -result ok

test coupling-2.1 {missing net} -body {
    failure [run coupling.tcl -file $core -net plate -subckt core] {*net plate has no capacitor*}
} -result ok

test coupling-2.2 {garbled value} -body {
    failure [run coupling.tcl -file $garbled -net inn] {*line 4: cannot read the value 'two' of c1*}
} -result ok

test coupling-2.3 {missing file} -body {
    failure [run coupling.tcl -file [file join $here cases no_such.spice] -net inn] {*no netlist file*}
} -result ok

test coupling-2.4 {missing subcircuit} -body {
    failure [run coupling.tcl -file $core -net inn -subckt amp_core] {*has no subcircuit amp_core*}
} -result ok

test coupling-2.5 {capacitor with no value} -body {
    set short [scratch ".subckt core inn tail\nC0 inn tail\n.ends core\n"]
    failure [run coupling.tcl -file $short -net inn] {*line 2: capacitor without two nodes and a value*}
} -result ok

test coupling-2.6 {missing -net} -body {
    failure [run coupling.tcl -file $core] {*missing option -net*}
} -result ok

cleanupTests
