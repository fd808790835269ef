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

test model_bench-1.4 {an argument other than -record} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set result [run model_bench.tcl -records]
    array set ::env $saved
    failure $result {model: unknown arguments '-records': the bench takes none, or -record}
} -result ok

# the bench's procedures in a tclsh of their own, since a failure exits
proc procedures {body} {
    set driver [scratch "source [list [file join $::tools model_bench.tcl]]\n$body\n"]
    set out [scratch {}]
    set err [scratch {}]
    if {[catch {exec [info nameofexecutable] $driver >$out 2>$err} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    } else {
        set status 0
    }
    return [list $status [slurp $out] [slurp $err]]
}

proc within {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "got '$values', expected '$expected'"
    }
    foreach value $values target $expected {
        if {abs($value - $target) > $tolerance} {
            return "got '$values', expected '$expected'"
        }
    }
    return ok
}

set sineCase [slurp [file join $here cases sine_record.sp]]
set sineOptions {-column v(vout) -cycles 5 -first 595e-9 -period 200e-9 -count 64}

# two benches whose posts run sfdr.tcl with unequal options, the sine bench second
set configuration {
[[bench]]
name = "ramp"
deck = "benches/ramp.sp"
post = "tclsh tools/sfdr.tcl -file $SIGNOFF_DIR/ramp.txt -cycles 7 -count 32"

[[bench]]
name = "sine"
deck = "benches/sine.sp"
post = "tclsh tools/sfdr.tcl -file $SIGNOFF_DIR/sine.txt -column 'v(vout)' -cycles 31 -count 64"
}

test model_bench-2.1 {SPICE numbers with their suffixes, milli apart from mega} -body {
    set result [procedures {puts [lmap text {2.421875meg 1m 1MEG 470 100n 17.19 -2.5e-3k} {spice_number $text}]}]
    within [lindex $result 1] {2421875 1e-3 1e6 470 1e-7 17.19 -2.5} 1e-12
} -result ok

test model_bench-2.2 {a number with a suffix it does not know} -body {
    failure [procedures {spice_number 3x}] {model: '3x' is not a SPICE number}
} -result ok

test model_bench-2.3 {vin's track load less the plates, level by level} -body {
    set result [procedures {puts [vin_track_load {0.5 0.9 1.3} {3.4e-12 5.6e-12 5.8e-12} 3.2e-12]}]
    within [lindex $result 1] {0.2e-12 2.4e-12 2.6e-12} 1e-18
} -result ok

test model_bench-2.4 {vin's track load below the plates the model already carries} -body {
    failure [procedures {vin_track_load {0.5 0.9} {3.1e-12 5.6e-12} 3.2e-12}] \
        {model: vin's track load at 0.500 V is 3.1e-12 F, not above the 3.2e-12 F of the plates}
} -result ok

test model_bench-2.5 {a post's options less its -file, each bench its own} -body {
    lindex [procedures "puts \[post_options [list $configuration] sine sfdr.tcl\]
        puts \[post_options [list $configuration] ramp sfdr.tcl\]"] 1
} -result "-column v(vout) -cycles 31 -count 64\n-cycles 7 -count 32\n"

test model_bench-2.6 {a bench whose post runs another tool} -body {
    failure [procedures "post_options [list $configuration] sine settle.tcl"] \
        {model: the configuration has no sine bench whose post runs tools/settle.tcl}
} -result ok

test model_bench-3.1 {the sine deck's record as the model's plusargs} -body {
    lindex [procedures "puts \[sine_plusargs [list $sineCase] [list $sineOptions]\]"] 1
} -result "+samples=64 +cycles=5 +amplitude=0.3 +phase=45.0 +warmup=2 +before=5e-09 +source=470.0\n"

test model_bench-3.2 {the sine bench's own deck and post give a record the model can run} -body {
    set body {
        set toml [slurp [file join $root signoff track_hold.toml]]
        puts [sine_plusargs [slurp [file join $root benches sine.sp]] [post_options $toml sine sfdr.tcl]]
    }
    set result [procedures $body]
    list [lindex $result 0] [regexp {^\+samples=\d+ \+cycles=\d+ \+amplitude=\S+ \+phase=\S+ \+warmup=\d+ \+before=\S+ \+source=\S+$} \
        [string trim [lindex $result 1]]]
} -result {0 1}

foreach {number old new message} {
    3.3 {0 0 45)} {0 45)} {the sine deck has no vsignal sin(*)}
    3.4 {sin(0.9} {sin(0.8} {*does not have offset 0.9 V,*}
    3.5 {390.625k} {400k} {*does not have the tone at cycles over count,*}
    3.6 {99.9n 200n)} {99.9n 100n)} {*does not have a 200 ns clock,*}
    3.7 {.param source_resistance} {.param rs} {the sine deck sets no .param source_resistance}
    3.8 {390.625k} {390.625q} {'390.625q' is not a SPICE number}
} {
    test model_bench-$number "a sine deck that the record cannot follow: $message" -body {
        set deck [string map [list $old $new] $sineCase]
        failure [procedures "sine_plusargs [list $deck] [list $sineOptions]"] "model: $message"
    } -result ok
}

test model_bench-3.9 {a first read in track} -body {
    failure [procedures "sine_plusargs [list $sineCase] [list [string map {595e-9 450e-9} $sineOptions]]"] \
        {model: *does not have its first read in a hold,*}
} -result ok

test model_bench-3.10 {a post without the read period} -body {
    failure [procedures "sine_plusargs [list $sineCase] {-cycles 5 -first 595e-9 -count 64}"] \
        {model: the sine bench's post gives sfdr.tcl no -period}
} -result ok

foreach folder $folderList {
    file delete -force $folder
}
foreach path $scratchFiles {
    file delete $path
}
cleanupTests
