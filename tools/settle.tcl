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

# first crossing of a level after a given time, interpolated
proc clock_edge {times values level edge after} {
    set sign [expr {$edge eq "fall" ? 1.0 : -1.0}]
    set index [waveform::locate $times $after]
    set last [expr {[llength $times] - 1}]
    for {} {$index < $last} {incr index} {
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        if {$sign * ($v0 - $level) > 0 && $sign * ($v1 - $level) <= 0} {
            set crossing [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            if {$crossing >= $after} {
                return $crossing
            }
        }
    }
    return ""
}

# time-weighted median of the clock above half its peak, so a short overshoot does not move it
proc high_level {name times values} {
    set peak [tcl::mathfunc::max {*}$values]
    if {$peak <= 0} {
        error [format "%s never rises above 0 V (highest %.6g V), so it has no high level" $name $peak]
    }
    set half [expr {0.5 * $peak}]
    set pieces {}
    set total 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$v0 > $half && $v1 > $half && $t1 > $t0} {
            lappend pieces [list [expr {0.5 * ($v0 + $v1)}] [expr {$t1 - $t0}]]
            set total [expr {$total + $t1 - $t0}]
        }
    }
    if {![llength $pieces]} {
        error [format "%s has no high level: it stays above half its peak of %.6g V for no time" $name $peak]
    }
    set weight 0.0
    foreach piece [lsort -real -index 0 $pieces] {
        lassign $piece value width
        set weight [expr {$weight + $width}]
        if {$weight >= 0.5 * $total} {
            break
        }
    }
    return $value
}

proc settle {arguments} {
    set options [waveform::options $arguments {
        -file {} -column {} -final {}
        -clock {} -clock-edge {} -clock-after {} -clock-high-fraction 0.5
        -window 5e-9 -fraction 0.001 -tail-at 80e-9
    }]
    waveform::require $options -file -column -final -clock -clock-edge -clock-after
    set final [waveform::number $options -final]
    set after [waveform::number $options -clock-after]
    set highFraction [waveform::number $options -clock-high-fraction]
    set edge [dict get $options -clock-edge]
    set window [waveform::number $options -window]
    set fraction [waveform::number $options -fraction]
    set tailAt [waveform::number $options -tail-at]

    if {$edge ni {fall rise}} {
        error "-clock-edge must be fall or rise, got '$edge'"
    }
    if {$highFraction <= 0 || $highFraction >= 1} {
        error "-clock-high-fraction must lie between 0 and 1, got $highFraction"
    }
    if {$window <= 0} {
        error "-window must be positive, got $window"
    }
    if {$fraction <= 0} {
        error "-fraction must be positive, got $fraction"
    }
    if {$tailAt <= 0} {
        error "-tail-at must be positive, got $tailAt"
    }

    set wave [waveform::load [dict get $options -file]]
    set times [waveform::scale $wave]
    set values [waveform::column $wave [dict get $options -column]]

    # hold start at the clock edge
    # the level follows the clock's own high level, so it tracks the corner's supply
    set clockName [dict get $options -clock]
    set clock [waveform::column $wave $clockName]
    waveform::inside $times $after
    set level [expr {$highFraction * [high_level $clockName $times $clock]}]
    set start [clock_edge $times $clock $level $edge $after]
    if {$start eq ""} {
        error [format "%s does not %s through %.6g V after -clock-after %g s" $clockName $edge $level $after]
    }
    if {$final - $window <= $start} {
        error [format "the final-value window (%g to %g s) must lie after the clock edge at %g s" \
                [expr {$final - $window}] $final $start]
    }
    if {$start + $tailAt > $final} {
        error [format "-tail-at %g s puts the tail point outside the hold (%g to %g s)" $tailAt $start $final]
    }

    # final and initial values
    lassign [waveform::segment $times $values $start $final 10] holdTimes holdValues
    lassign [waveform::segment $times $values [expr {$final - $window}] $final] tailTimes tailValues
    set finalValue [mean $tailTimes $tailValues]
    set initialValue [lindex $holdValues 0]
    set step [expr {$finalValue - $initialValue}]
    if {abs($step) <= 1e-9 * max(abs($finalValue), abs($initialValue))} {
        error [format "no step: the column is at %.6g V at the clock edge and %.6g V at the end" $initialValue $finalValue]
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

    return [list start_ns [expr {$start * 1e9}] final_v $finalValue step_v $step settle_ns $settle \
            overshoot_pct $overshoot tail_mv $tail]
}

waveform::main {settle $argv}
