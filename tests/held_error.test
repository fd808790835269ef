package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# non-uniform grid, golden-ratio steps between shortest and longest
proc grid {from to shortest longest} {
    set times [list $from]
    set t $from
    for {set k 1} {1} {incr k} {
        set t [expr {$t + $shortest + ($longest - $shortest) * fmod($k * 0.6180339887, 1.0)}]
        if {$t >= $to} {
            break
        }
        lappend times $t
    }
    lappend times $to
    return $times
}

# reference ramp, output off by a plateau around each sample
proc held {t first second} {
    set reference [expr {0.6 + 0.5e6 * $t}]
    set offset 0.0
    if {$t >= 150e-9 && $t <= 250e-9} {
        set offset $first
    } elseif {$t >= 350e-9 && $t <= 450e-9} {
        set offset $second
    }
    list [expr {$reference + $offset}] $reference
}
set times [grid 0 1e-6 1e-9 5e-9]
set names {v(vout) v(vin)}
set plusFirst [wave_file $names {held $t 1e-3 -3e-3} $times]
set minusFirst [wave_file $names {held $t -3e-3 1e-3} $times]
set columns {-output v(vout) -reference v(vin)}

test held_error-1.1 {+1 mV then -3 mV} -body {
    set result [run held_error.tcl -file $plusFirst {*}$columns -times {200e-9 400e-9}]
    list [expect $result sample_1_mv 1 1e-3] \
        [expect $result sample_2_mv -3 1e-3] \
        [expect $result held_error_mv 3 1e-3] \
        [expect $result worst_sample 2 0]
} -result {ok ok ok ok}

test held_error-1.2 {-3 mV then +1 mV} -body {
    set result [run held_error.tcl -file $minusFirst {*}$columns -times {200e-9 400e-9}]
    list [expect $result sample_1_mv -3 1e-3] \
        [expect $result sample_2_mv 1 1e-3] \
        [expect $result held_error_mv 3 1e-3] \
        [expect $result worst_sample 1 0]
} -result {ok ok ok ok}

test held_error-1.3 {sample times in reverse order} -body {
    set result [run held_error.tcl -file $plusFirst {*}$columns -times {400e-9 200e-9}]
    list [expect $result sample_1_mv -3 1e-3] \
        [expect $result held_error_mv 3 1e-3] \
        [expect $result worst_sample 1 0]
} -result {ok ok ok}

test held_error-1.4 {periodic sample times} -body {
    set result [run held_error.tcl -file $minusFirst {*}$columns -first 200e-9 -period 200e-9 -count 3]
    list [expect $result sample_1_mv -3 1e-3] \
        [expect $result sample_2_mv 1 1e-3] \
        [expect $result sample_3_mv 0 1e-3] \
        [expect $result held_error_mv 3 1e-3] \
        [expect $result worst_sample 1 0]
} -result {ok ok ok ok ok}

test held_error-1.5 {one line per sample, no more} -body {
    set output [lindex [run held_error.tcl -file $plusFirst {*}$columns -times {200e-9 400e-9}] 1]
    lmap line [split [string trim $output] \n] {lindex $line 0}
} -result {sample_1_mv sample_2_mv held_error_mv worst_sample}

test held_error-2.1 {missing file} -body {
    failure [run held_error.tcl -file [file join $here cases no_such_wave.txt] {*}$columns -times 200e-9] {*no waveform file*}
} -result ok

test held_error-2.2 {missing column} -body {
    failure [run held_error.tcl -file $plusFirst -output v(vout) -reference v(in) -times 200e-9] {*no column v(in)*}
} -result ok

test held_error-2.3 {garbled number} -body {
    set lines [wave_lines $names {held $t 1e-3 -3e-3} $times]
    lset lines 50 " 1.0e-7  0.65  -"
    failure [run held_error.tcl -file [scratch [join $lines \n]] {*}$columns -times 200e-9] {*line 51*'-' is not a finite number*}
} -result ok

test held_error-2.4 {sample time beyond the data} -body {
    failure [run held_error.tcl -file $plusFirst {*}$columns -first 200e-9 -period 200e-9 -count 6] {*outside the data*}
} -result ok

test held_error-2.5 {both ways of giving sample times} -body {
    failure [run held_error.tcl -file $plusFirst {*}$columns -times 200e-9 -first 200e-9] {*either -times or*}
} -result ok

test held_error-2.6 {no sample times} -body {
    failure [run held_error.tcl -file $plusFirst {*}$columns] {*either -times or*}
} -result ok

test held_error-2.7 {incomplete periodic times} -body {
    failure [run held_error.tcl -file $plusFirst {*}$columns -first 200e-9 -period 200e-9] {*missing option -count*}
} -result ok

test held_error-2.8 {zero count} -body {
    failure [run held_error.tcl -file $plusFirst {*}$columns -first 200e-9 -period 200e-9 -count 0] {*-count must be a positive integer*}
} -result ok

test held_error-2.9 {sample time that is not a number} -body {
    failure [run held_error.tcl -file $plusFirst {*}$columns -times {200e-9 400ns}] {*'400ns'*}
} -result ok

foreach path $scratchFiles {
    file delete $path
}
cleanupTests
