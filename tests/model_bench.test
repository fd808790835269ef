package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# a run folder as signoff gives a command bench, with a netlist of the caller's choosing
proc run_folder {netlist} {
    set folder [file join [file dirname [scratch {}]] model_bench_[pid]_[incr ::folders]]
    file mkdir $folder
    lappend ::folderList $folder
    set channel [open [file join $folder cells.spice] w]
    puts -nonewline $channel $netlist
    close $channel
    set channel [open [file join $folder header.spice] w]
    puts $channel "* tt"
    close $channel
    return $folder
}
set folders 0
set folderList {}

proc bench {folder} {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
            SIGNOFF_NETLIST [file join $folder cells.spice] SIGNOFF_CORNER tt SIGNOFF_VDD 1.8] {
        set ::env($name) $value
    }
    set result [run model_bench.tcl]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    return $result
}

test model_bench-1.1 {outside signoff the bench names the missing variable} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set result [run model_bench.tcl]
    array set ::env $saved
    failure $result {model: SIGNOFF_DIR is not set*}
} -result ok

test model_bench-1.2 {a netlist without amp_core fails} -body {
    failure [bench [run_folder ".subckt sampler vin inn out\n.ends\n"]] {model: *holds no subcircuit amp_core}
} -result ok

test model_bench-1.3 {an amp_core with neither its leaves nor the extracted c fails} -body {
    set netlist ".subckt amp_core inp inn out\nx1 n1 other vss sky130_fd_pr__res_high_po_1p41 L=12\n.ends\n"
    failure [bench [run_folder $netlist]] {model: *neither comp_stage nor the extracted net xcomp_c}
} -result ok

foreach folder $folderList {
    file delete -force $folder
}
foreach path $scratchFiles {
    file delete $path
}
cleanupTests
