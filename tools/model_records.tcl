set root [file dirname [file dirname [file normalize [info script]]]]

proc usage {message} {
    puts stderr "error: model_records: $message"
    puts stderr "usage: tclsh tools/model_records.tcl -runs DIR -corners 'tt ss_cold ...' -out FILE"
    exit 1
}

# figures of one tool run, or the reason it failed
proc tool {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        return [list failed [lindex [split [string trim $output] \n] end]]
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc model {parameters work out args} {
    global root
    return [tool tclsh [file join $root tools model_run.tcl] -parameters $parameters -work $work -- \
        {*}$args +out=$out]
}

proc sfdr_case {corner folder cycles amplitude} {
    global root
    set parameters [file join $folder model_parameters.svh]
    set record [file join $::scratch $corner-sine-$cycles-$amplitude.txt]
    set run [model $parameters [file join $::scratch $corner-build] $record \
        +mode=sine +samples=512 +cycles=$cycles +amplitude=$amplitude +adc=1]
    if {[dict exists $run failed]} {
        return [list failed "model: [dict get $run failed]"]
    }
    return [tool tclsh [file join $root tools sfdr.tcl] -file $record -column v(held) -cycles $cycles]
}

proc record_line {text} {
    global out
    puts $text
    puts $out $text
}

set options [dict create -runs {} -corners {} -out {}]
if {[llength $argv] % 2} {
    usage "options come in pairs"
}
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        usage "unknown option $name"
    }
    dict set options $name $value
}
dict for {name value} $options {
    if {$value eq ""} {
        usage "missing option $name"
    }
}
set runs [dict get $options -runs]
set corners [dict get $options -corners]
foreach corner $corners {
    if {![file isfile [file join $runs $corner model_parameters.svh]]} {
        usage "no model_parameters.svh for $corner under $runs; run the model bench there first"
    }
}
set scratch [file join [file dirname [dict get $options -out]] records]
file mkdir $scratch
set out [open [dict get $options -out] w]
set failures 0
set frequencies {5 51 101 151 201 255}
set amplitudes {0.05 0.1 0.2 0.3 0.4}
set period 200e-9
record_line "model records from the parameters under $runs, 512 samples at 5 MS/s, ADC switch acting"

# one row of SFDR figures, a case for each (cycles, amplitude)
proc sfdr_row {corner cases} {
    global runs failures
    set row [format "%-8s" $corner]
    foreach {cycles amplitude} $cases {
        set figures [sfdr_case $corner [file join $runs $corner] $cycles $amplitude]
        if {[dict exists $figures failed]} {
            append row [format " %9s" failed]
            record_line "  $corner at $cycles cycles and $amplitude V failed: [dict get $figures failed]"
            incr failures
        } else {
            append row [format " %9.2f" [dict get $figures sfdr_db]]
        }
    }
    record_line $row
}

record_line "\nSFDR (dB) over input frequency, 0.4 V amplitude about 0.9 V"
record_line [format "%-8s %s" corner [join [lmap cycles $frequencies {format "%9.3f" [expr {$cycles / 512.0 / $period / 1e6}]}] " "]]
foreach corner $corners {
    sfdr_row $corner [concat {*}[lmap cycles $frequencies {list $cycles 0.4}]]
}
record_line "(columns are the input frequency in MHz)"

record_line "\nSFDR (dB) over amplitude at 2.490 MHz (255 cycles)"
record_line [format "%-8s %s" corner [join [lmap amplitude $amplitudes {format "%9s" "$amplitude V"}] " "]]
foreach corner $corners {
    sfdr_row $corner [concat {*}[lmap amplitude $amplitudes {list 255 $amplitude}]]
}

# each level after the far end of the range, so every sample is a full step
set levels {}
for {set k 0} {$k <= 80} {incr k} {
    set level [expr {0.5 + 0.01 * $k}]
    lappend levels [expr {$level < 0.9 ? 1.3 : 0.5}] $level
}
set levelFile [file join $scratch levels.txt]
set channel [open $levelFile w]
puts $channel [join $levels \n]
close $channel
record_line "\nheld error over 0.5 to 1.3 V in 10 mV steps, each level after the far end of the range"
record_line [format "%-8s %14s %10s" corner "largest (mV)" "at (V)"]
foreach corner $corners {
    set folder [file join $runs $corner]
    set record [file join $scratch $corner-levels.txt]
    set run [model [file join $folder model_parameters.svh] [file join $scratch $corner-build] $record \
        +mode=levels +levels=$levelFile +adc=1]
    if {[dict exists $run failed]} {
        record_line "  $corner levels failed: model: [dict get $run failed]"
        incr failures
        continue
    }
    set times {}
    for {set k 1} {$k < [llength $levels]} {incr k 2} {
        lappend times $k
    }
    set figures [tool tclsh [file join $root tools held_error.tcl] -file $record -output v(held) \
        -reference v(signal) -times $times]
    if {[dict exists $figures failed]} {
        record_line "  $corner levels failed: [dict get $figures failed]"
        incr failures
        continue
    }
    record_line [format "%-8s %14.3f %10.3f" $corner [dict get $figures held_error_mv] \
        [lindex $levels [lindex $times [dict get $figures worst_sample]-1]]]
}

record_line "\n$failures case(s) failed"
close $out
exit [expr {$failures > 0}]
