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

# 25 us at 5 to 50 ns steps, fit over two periods of 100 kHz
set times [grid 0 25e-6 5e-9 50e-9]
set fit [list -column v(vout) -from 2e-6 -to 22e-6 -frequency 100e3 -amplitude 20e-3]

proc tone {t size} {
    expr {0.9 - 50.0 * $t + $size * sin(2 * acos(-1) * 100e3 * $t + 0.7)}
}
set tone200 [wave_file v(vout) {tone $t 200e-6} $times]
set tone100 [wave_file v(vout) {tone $t 100e-6} $times]
set quiet [wave_file v(vout) {expr {0.9 - 50.0 * $t}} $times]

test tone_fit-1.1 {200 uV tone on an offset and a droop} -body {
    set result [run tone_fit.tcl -file $tone200 {*}$fit]
    list [expect $result tone_uv 200 1] \
        [expect $result rejection_db [expr {20 * log10(20e-3 / 200e-6)}] 0.05] \
        [expect $result droop_uv_per_us -50 0.5]
} -result {ok ok ok}

test tone_fit-1.2 {100 uV tone gives 46.02 dB} -body {
    set result [run tone_fit.tcl -file $tone100 {*}$fit]
    list [expect $result tone_uv 100 1] \
        [expect $result rejection_db 46.02 0.05] \
        [expect $result droop_uv_per_us -50 0.5]
} -result {ok ok ok}

test tone_fit-1.3 {rejection follows the disturbance amplitude} -body {
    set result [run tone_fit.tcl -file $tone200 {*}[dict replace $fit -amplitude 40e-3]]
    expect $result rejection_db [expr {20 * log10(40e-3 / 200e-6)}] 0.05
} -result ok

test tone_fit-1.4 {tone at another frequency is mostly rejected} -body {
    set result [run tone_fit.tcl -file $tone200 {*}[dict replace $fit -frequency 150e3]]
    expect $result tone_uv 0 20
} -result ok

test tone_fit-2.1 {column of zeros has no tone} -body {
    failure [run tone_fit.tcl -file [wave_file v(vout) {expr {0.0}} $times] {*}$fit] {*no tone*}
} -result ok

test tone_fit-2.2 {window too short to tell the tone from a ramp} -body {
    set dense [wave_file v(vout) {tone $t 200e-6} [grid 0 20e-9 0.05e-9 0.15e-9]]
    failure [run tone_fit.tcl -file $dense {*}[dict replace $fit -from 0 -to 20e-9]] {*singular*}
} -result ok

# 2000 fit points over 20 us put every sine sample of 49.975 MHz on a zero
test tone_fit-2.12 {tone at the fit grid's nyquist rate leaves an empty sine column} -body {
    failure [run tone_fit.tcl -file $tone200 {*}[dict replace $fit -from 0 -to 20e-6 -frequency 49.975e6]] {*singular*}
} -result ok

test tone_fit-2.3 {too few points in the window} -body {
    failure [run tone_fit.tcl -file $tone200 {*}[dict replace $fit -to 2.1e-6]] {*too few points*}
} -result ok

test tone_fit-2.4 {missing file} -body {
    failure [run tone_fit.tcl -file [file join $here cases no_such_wave.txt] {*}$fit] {*no waveform file*}
} -result ok

test tone_fit-2.5 {missing column} -body {
    failure [run tone_fit.tcl -file $tone200 {*}[dict replace $fit -column v(out)]] {*no column v(out)*}
} -result ok

test tone_fit-2.6 {garbled number} -body {
    set lines [wave_lines v(vout) {tone $t 200e-6} $times]
    lset lines 300 [string map {e-0 e_0} [lindex $lines 300]]
    failure [run tone_fit.tcl -file [scratch [join $lines \n]] {*}$fit] {*line 301*not a finite number*}
} -result ok

test tone_fit-2.7 {time going backwards} -body {
    set lines [wave_lines v(vout) {tone $t 200e-6} $times]
    set lines [lreplace $lines 300 301 [lindex $lines 301] [lindex $lines 300]]
    failure [run tone_fit.tcl -file [scratch [join $lines \n]] {*}$fit] {*line 302*backwards*}
} -result ok

test tone_fit-2.8 {window beyond the data} -body {
    failure [run tone_fit.tcl -file $tone200 {*}[dict replace $fit -to 30e-6]] {*outside the data*}
} -result ok

test tone_fit-2.9 {window reversed} -body {
    failure [run tone_fit.tcl -file $tone200 {*}[dict replace $fit -from 22e-6 -to 2e-6]] {*not after its start*}
} -result ok

test tone_fit-2.10 {zero frequency} -body {
    failure [run tone_fit.tcl -file $tone200 {*}[dict replace $fit -frequency 0]] {*-frequency must be positive*}
} -result ok

test tone_fit-2.11 {missing option} -body {
    failure [run tone_fit.tcl -file $tone200 {*}[dict remove $fit -amplitude]] {*missing option -amplitude*}
} -result ok

foreach path $scratchFiles {
    file delete $path
}
cleanupTests
