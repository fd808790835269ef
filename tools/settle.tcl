source [file join [file dirname [file normalize [info script]]] waveform.tcl]

# time-weighted mean, since the steps are not uniform
proc mean {times values} {
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ([lindex $times end] - [lindex $times 0])}]
}

proc settle {arguments} {
    set options [waveform::options $arguments {
        -file {} -column {} -start {} -final {}
        -window 5e-9 -fraction 0.001 -tail-at 80e-9
    }]
    waveform::require $options -file -column -start -final
    set start [waveform::number $options -start]
    set final [waveform::number $options -final]
    set window [waveform::number $options -window]
    set fraction [waveform::number $options -fraction]
    set tailAt [waveform::number $options -tail-at]

    if {$window <= 0} {
        error "-window must be positive, got $window"
    }
    if {$fraction <= 0} {
        error "-fraction must be positive, got $fraction"
    }
    if {$final - $window <= $start} {
        error "the final-value window ([expr {$final - $window}] to $final s) must lie after -start $start s"
    }
    if {$tailAt <= 0 || $start + $tailAt > $final} {
        error "-tail-at $tailAt s puts the tail point outside the hold ($start to $final s)"
    }

    set wave [waveform::load [dict get $options -file]]
    set times [waveform::scale $wave]
    set values [waveform::column $wave [dict get $options -column]]

    # final and initial values
    lassign [waveform::segment $times $values $start $final 10] holdTimes holdValues
    lassign [waveform::segment $times $values [expr {$final - $window}] $final] tailTimes tailValues
    set finalValue [mean $tailTimes $tailValues]
    set initialValue [lindex $holdValues 0]
    set step [expr {$finalValue - $initialValue}]
    if {abs($step) <= 1e-9 * max(abs($finalValue), abs($initialValue))} {
        error [format "no step: the column is at %.6g V at -start and %.6g V at the end" $initialValue $finalValue]
    }
    set direction [expr {$step > 0 ? 1.0 : -1.0}]
    set band [expr {$fraction * abs($step)}]

    # last exit from the band
    set last [expr {[llength $holdTimes] - 1}]
    for {set index $last} {$index >= 0} {incr index -1} {
        if {abs([lindex $holdValues $index] - $finalValue) > $band} {
            break
        }
    }
    if {$index == $last} {
        error [format "the column is still outside the band of %.3g V at -final %g s" $band $final]
    }
    if {$index < 0} {
        set settle 0.0
    } else {
        set t0 [lindex $holdTimes $index]
        set t1 [lindex $holdTimes $index+1]
        set e0 [expr {[lindex $holdValues $index] - $finalValue}]
        set e1 [expr {[lindex $holdValues $index+1] - $finalValue}]
        set edge [expr {$e0 > 0 ? $band : -$band}]
        set crossing [expr {$t0 + ($edge - $e0) / ($e1 - $e0) * ($t1 - $t0)}]
        set settle [expr {($crossing - $start) * 1e9}]
    }

    # overshoot beyond final in the step direction
    set peak 0.0
    foreach value $holdValues {
        set peak [expr {max($peak, $direction * ($value - $finalValue))}]
    }
    set overshoot [expr {100.0 * $peak / abs($step)}]

    set tail [expr {1000.0 * abs([waveform::at $times $values [expr {$start + $tailAt}]] - $finalValue)}]

    return [list final_v $finalValue step_v $step settle_ns $settle \
            overshoot_pct $overshoot tail_mv $tail]
}

waveform::main {settle $argv}
