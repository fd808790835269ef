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

# clk falls through 0.9 V at 20 ns, a grid point as at a clk breakpoint
set start 20e-9
set times [concat [grid 0 $start 0.05e-9 0.3e-9] [lrange [grid $start 320e-9 0.05e-9 0.3e-9] 1 end]]
set longTimes [concat [grid 0 $start 0.05e-9 0.3e-9] [lrange [grid $start 1020e-9 0.05e-9 0.3e-9] 1 end]]
set tau 10e-9

# clk of 1.8 V falling over 0.2 ns about 20 ns
proc clock {t} {
    expr {$t < 19.9e-9 ? 1.8 : ($t > 20.1e-9 ? 0.0 : 1.8 * (20.1e-9 - $t) / 0.2e-9)}
}
set names {v(clk) v(vout)}

set rising [wave_file $names {
    list [clock $t] [expr {$t < 20e-9 ? 0.5 : 0.5 + 0.8 * (1 - exp(-($t - 20e-9) / 10e-9))}]
} $times]
set falling [wave_file $names {
    list [clock $t] [expr {$t < 20e-9 ? 1.3 : 1.3 - 0.8 * (1 - exp(-($t - 20e-9) / 10e-9))}]
} $times]

# damped ring, overshoot exp(-pi a / w) = 5 %
proc ring {t initial step} {
    set w [expr {2 * acos(-1) / 40e-9}]
    set a [expr {$w * log(20) / acos(-1)}]
    set x [expr {$t - 20e-9}]
    if {$x < 0} {
        return $initial
    }
    expr {$initial + $step * (1 - exp(-$a * $x) * (cos($w * $x) + $a / $w * sin($w * $x)))}
}
set ringRising [wave_file $names {list [clock $t] [ring $t 0.5 0.8]} $times]
set ringFalling [wave_file $names {list [clock $t] [ring $t 1.3 -0.8]} $times]

# slow tail, 1 % of the step with 100 ns
set slow [wave_file $names {
    set x [expr {$t - 20e-9}]
    list [clock $t] [expr {$x < 0 ? 0.5 : 0.5 + 0.8 * (1 - 0.99 * exp(-$x / 5e-9) - 0.01 * exp(-$x / 100e-9))}]
} $longTimes]
set finalValue [expr {1.3 - 0.008 * 100e-9 / 5e-9 * (exp(-975e-9 / 100e-9) - exp(-980e-9 / 100e-9))}]
set band [expr {1e-3 * ($finalValue - 0.5)}]
set slowSettle [expr {100.0 * log(0.008 / ($band + 1.3 - $finalValue))}]
set slowTail [expr {1000 * (0.008 * exp(-0.8) + 0.792 * exp(-16) - (1.3 - $finalValue))}]

set flat [wave_file $names {list [clock $t] 0.9} $times]

set clocked [list -column v(vout) -clock v(clk) -clock-edge fall -clock-after 10e-9]
set common [list {*}$clocked -final 300e-9]

test settle-1.1 {rising first-order step settles in tau ln 1000} -body {
    set result [run settle.tcl -file $rising {*}$common]
    list [expect $result settle_ns [expr {$tau * log(1000) * 1e9}] 0.5] \
        [expect $result final_v 1.3 1e-6] \
        [expect $result step_v 0.8 1e-6] \
        [expect $result overshoot_pct 0 0.01] \
        [expect $result tail_mv [expr {800 * exp(-8)}] 0.005]
} -result {ok ok ok ok ok}

test settle-1.2 {falling first-order step gives the same settling} -body {
    set result [run settle.tcl -file $falling {*}$common]
    list [expect $result settle_ns [expr {$tau * log(1000) * 1e9}] 0.5] \
        [expect $result final_v 0.5 1e-6] \
        [expect $result step_v -0.8 1e-6] \
        [expect $result overshoot_pct 0 0.01] \
        [expect $result tail_mv [expr {800 * exp(-8)}] 0.005]
} -result {ok ok ok ok ok}

test settle-1.3 {wider band settles in tau ln 100} -body {
    set result [run settle.tcl -file $rising {*}$common -fraction 0.01]
    expect $result settle_ns [expr {$tau * log(100) * 1e9}] 0.5
} -result ok

test settle-1.4 {band wider than the step gives zero} -body {
    set result [run settle.tcl -file $rising {*}$common -fraction 2]
    expect $result settle_ns 0 0
} -result ok

test settle-1.5 {ngspice wrdata file of an rc step with tau 10 ns} -body {
    set result [run settle.tcl -file [file join $here cases rc_step.txt] {*}$common]
    list [expect $result settle_ns [expr {$tau * log(1000) * 1e9}] 0.5] \
        [expect $result tail_mv [expr {800 * exp(-8)}] 0.005]
} -result {ok ok}

test settle-2.1 {rising ring overshoots by 5 %} -body {
    expect [run settle.tcl -file $ringRising {*}$common] overshoot_pct 5 0.2
} -result ok

test settle-2.2 {falling ring overshoots below final by 5 %} -body {
    set result [run settle.tcl -file $ringFalling {*}$common]
    list [expect $result overshoot_pct 5 0.2] [expect $result step_v -0.8 1e-6]
} -result {ok ok}

test settle-3.1 {slow tail sets settling and the tail at 80 ns after start} -body {
    set result [run settle.tcl -file $slow {*}$clocked -final 1000e-9]
    list [expect $result settle_ns $slowSettle 0.5] \
        [expect $result tail_mv $slowTail 0.005] \
        [expect $result final_v $finalValue 1e-6]
} -result {ok ok ok}

test settle-3.2 {tail point follows -tail-at} -body {
    set result [run settle.tcl -file $slow {*}$clocked -final 1000e-9 -tail-at 40e-9]
    expect $result tail_mv [expr {1000 * (0.008 * exp(-0.4) + 0.792 * exp(-8) - (1.3 - $finalValue))}] 0.005
} -result ok

test settle-4.1 {flat waveform has no step} -body {
    failure [run settle.tcl -file $flat {*}$common] {*no step*}
} -result ok

test settle-4.2 {missing file} -body {
    failure [run settle.tcl -file [file join $here cases no_such_wave.txt] {*}$common] {*no waveform file*}
} -result ok

test settle-4.3 {missing column} -body {
    failure [run settle.tcl -file $rising {*}[dict replace $common -column v(out)]] {*no column v(out)*}
} -result ok

test settle-4.4 {garbled number} -body {
    set lines [wave_lines $names {list 1.8 0.5} $times]
    lset lines 200 " 1.0e-8  1.8  0.5x"
    failure [run settle.tcl -file [scratch [join $lines \n]] {*}$common] {*line 201*not a finite number*}
} -result ok

test settle-4.5 {short row} -body {
    set lines [wave_lines $names {list 1.8 0.5} $times]
    lset lines 200 " 1.0e-8  1.8"
    failure [run settle.tcl -file [scratch [join $lines \n]] {*}$common] {*line 201: expected 3 fields, found 2*}
} -result ok

test settle-4.6 {no header line} -body {
    set lines [lrange [wave_lines $names {list 1.8 0.5} $times] 1 end]
    failure [run settle.tcl -file [scratch [join $lines \n]] {*}$common] {*not a header*}
} -result ok

test settle-4.7 {final time beyond the data} -body {
    failure [run settle.tcl -file $rising {*}$clocked -final 400e-9] {*outside the data*}
} -result ok

test settle-4.8 {clock search from before the data} -body {
    failure [run settle.tcl -file $rising {*}[dict replace $common -clock-after -10e-9]] {*outside the data*}
} -result ok

test settle-4.9 {final window still moving} -body {
    failure [run settle.tcl -file $rising {*}$clocked -final 50e-9 -tail-at 20e-9] {*still outside the band*}
} -result ok

test settle-4.10 {tail point after the final time} -body {
    failure [run settle.tcl -file $rising {*}$clocked -final 60e-9] {*-tail-at*}
} -result ok

test settle-4.11 {missing option} -body {
    failure [run settle.tcl -file $rising {*}$clocked] {*missing option -final*}
} -result ok

test settle-4.12 {unknown option} -body {
    failure [run settle.tcl -file $rising {*}$common -band 0.001] {*unknown option -band*}
} -result ok

test settle-4.13 {option that is not a number} -body {
    failure [run settle.tcl -file $rising {*}[dict replace $common -clock-after 10ns]] {*-clock-after*10ns*}
} -result ok

test settle-4.14 {too few points in the hold} -body {
    set sparse [wave_file $names {list [clock $t] [expr {$t < 20e-9 ? 0.5 : 1.3}]} {0 10e-9 20e-9 100e-9 200e-9 300e-9}]
    failure [run settle.tcl -file $sparse {*}$common] {*too few points*}
} -result ok

# clk of a 1.62 V supply with 4 ns edges: falls about 100 ns, rises about 200 ns, falls about 300 ns
# vout steps 5 ns after the last edge, as the phases lag clk, so an edge taken late or early moves settle_ns
proc slow_clock {t} {
    set ramp 4e-9
    set level 1.62
    foreach {middle direction} {100e-9 -1 200e-9 1 300e-9 -1} {
        set begin [expr {$middle - $ramp / 2}]
        set end [expr {$middle + $ramp / 2}]
        if {$t < $begin} {
            return [expr {$direction < 0 ? $level : 0.0}]
        }
        if {$t < $end} {
            set share [expr {($t - $begin) / $ramp}]
            return [expr {$level * ($direction < 0 ? 1 - $share : $share)}]
        }
    }
    return 0.0
}
set edgeTimes [concat [grid 0 305e-9 0.05e-9 0.3e-9] [lrange [grid 305e-9 620e-9 0.05e-9 0.3e-9] 1 end]]
set edges [wave_file $names {
    list [slow_clock $t] [expr {$t < 305e-9 ? 0.5 : 0.5 + 0.8 * (1 - exp(-($t - 305e-9) / 10e-9))}]
} $edgeTimes]
set edgeOptions [list -column v(vout) -clock v(clk) -clock-edge fall -clock-after 150e-9 -final 600e-9]
set rcSettle [expr {5 + $tau * log(1000) * 1e9}]

test settle-5.1 {hold starts where clk falls through half its own high level} -body {
    set result [run settle.tcl -file $edges {*}$edgeOptions]
    list [expect $result start_ns 300 0.01] [expect $result settle_ns $rcSettle 0.05]
} -result {ok ok}

test settle-5.2 {rising edge is the one at 200 ns} -body {
    set result [run settle.tcl -file $edges {*}[dict replace $edgeOptions -clock-edge rise]]
    list [expect $result start_ns 200 0.01] [expect $result settle_ns [expr {$rcSettle + 100}] 0.05]
} -result {ok ok}

test settle-5.3 {edges before -clock-after are passed over} -body {
    set result [run settle.tcl -file $edges {*}[dict replace $edgeOptions -clock-after 50e-9]]
    expect $result start_ns 100 0.01
} -result ok

test settle-5.4 {a quarter of the high level is crossed 1 ns later} -body {
    set result [run settle.tcl -file $edges {*}$edgeOptions -clock-high-fraction 0.25]
    list [expect $result start_ns 301 0.01] [expect $result settle_ns [expr {$rcSettle - 1}] 0.05]
} -result {ok ok}

test settle-5.5 {a short overshoot before the edge leaves the level at half the plateau} -body {
    set kicked [wave_file $names {
        list [expr {$t > 297e-9 && $t < 297.2e-9 ? 2.0 : [slow_clock $t]}] \
            [expr {$t < 305e-9 ? 0.5 : 0.5 + 0.8 * (1 - exp(-($t - 305e-9) / 10e-9))}]
    } $edgeTimes]
    set result [run settle.tcl -file $kicked {*}$edgeOptions]
    list [expect $result start_ns 300 0.01] [expect $result settle_ns $rcSettle 0.05]
} -result {ok ok}

test settle-6.1 {clk that never falls} -body {
    set high [wave_file $names {list 1.8 [expr {$t < 20e-9 ? 0.5 : 1.3}]} $times]
    failure [run settle.tcl -file $high {*}$common] {*v(clk) does not fall through 0.9 V after -clock-after 1e-08 s*}
} -result ok

test settle-6.2 {no fall after -clock-after} -body {
    failure [run settle.tcl -file $edges {*}[dict replace $edgeOptions -clock-after 310e-9]] {*v(clk) does not fall through 0.81 V*}
} -result ok

test settle-6.3 {missing clk column} -body {
    set bare [wave_file v(vout) {expr {$t < 20e-9 ? 0.5 : 1.3}} $times]
    failure [run settle.tcl -file $bare {*}$common] {*no column v(clk), the file has v(vout)*}
} -result ok

test settle-6.4 {garbled clk value} -body {
    set lines [wave_lines $names {list [clock $t] 0.5} $times]
    lset lines 50 " 3.0e-9  1.8.0  0.5"
    failure [run settle.tcl -file [scratch [join $lines \n]] {*}$common] {*line 51: '1.8.0' is not a finite number*}
} -result ok

test settle-6.5 {clk column at or below 0 V} -body {
    set low [wave_file $names {list 0.0 [expr {$t < 20e-9 ? 0.5 : 1.3}]} $times]
    failure [run settle.tcl -file $low {*}$common] {*v(clk) never rises above 0 V*}
} -result ok

test settle-6.6 {unknown edge} -body {
    failure [run settle.tcl -file $rising {*}[dict replace $common -clock-edge down]] {*-clock-edge must be fall or rise*}
} -result ok

test settle-6.7 {level fraction outside 0 to 1} -body {
    failure [run settle.tcl -file $rising {*}$common -clock-high-fraction 1.5] {*-clock-high-fraction must lie between 0 and 1*}
} -result ok

test settle-6.8 {missing clock option} -body {
    failure [run settle.tcl -file $rising {*}[dict remove $common -clock]] {*missing option -clock*}
} -result ok

test settle-6.9 {clk high at a single point only} -body {
    set lines [wave_lines $names {list 0.0 [expr {$t < 20e-9 ? 0.5 : 1.3}]} $times]
    lset lines 50 [string map {" 0.00000000e+00 " " 1.80000000e+00 "} [lindex $lines 50]]
    failure [run settle.tcl -file [scratch [join $lines \n]] {*}$common] {*v(clk) has no high level*}
} -result ok

foreach path $scratchFiles {
    file delete $path
}
cleanupTests
