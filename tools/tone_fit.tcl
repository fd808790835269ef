source [file join [file dirname [file normalize [info script]]] waveform.tcl]

# gaussian elimination with partial pivoting
proc solve {matrix rhs} {
    set size [llength $rhs]
    set largest 0.0
    foreach row $matrix {
        foreach entry $row {
            set largest [expr {max($largest, abs($entry))}]
        }
    }

    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-10 * $largest} {
            error "singular fit: the window cannot tell the tone from the offset and droop"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $rhs $pivot]
            lset rhs $pivot [lindex $rhs $column]
            lset rhs $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset rhs $row [expr {[lindex $rhs $row] - $factor * [lindex $rhs $column]}]
        }
    }

    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rhs $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

proc tone_fit {arguments} {
    set options [waveform::options $arguments {
        -file {} -column {} -from {} -to {} -frequency {} -amplitude {}
    }]
    waveform::require $options -file -column -from -to -frequency -amplitude
    set from [waveform::number $options -from]
    set to [waveform::number $options -to]
    set frequency [waveform::number $options -frequency]
    set amplitude [waveform::number $options -amplitude]
    if {$frequency <= 0} {
        error "-frequency must be positive, got $frequency"
    }
    if {$amplitude <= 0} {
        error "-amplitude must be positive, got $amplitude"
    }

    set wave [waveform::load [dict get $options -file]]
    set times [waveform::scale $wave]
    set values [waveform::column $wave [dict get $options -column]]
    set count [expr {max(2000, [waveform::window $times $from $to 10])}]
    set samples [waveform::resample $times $values $from $to $count]

    # normal equations
    # the ramp runs on u = (t - from)/(to - from) to keep the matrix well scaled
    set span [expr {$to - $from}]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set matrix [lrepeat 4 [lrepeat 4 0.0]]
    set rhs [lrepeat 4 0.0]
    for {set k 0} {$k < $count} {incr k} {
        set u [expr {double($k) / ($count - 1)}]
        set t [expr {$from + $u * $span}]
        set basis [list 1.0 $u [expr {sin($omega * $t)}] [expr {cos($omega * $t)}]]
        set value [lindex $samples $k]
        for {set row 0} {$row < 4} {incr row} {
            set p [lindex $basis $row]
            lset rhs $row [expr {[lindex $rhs $row] + $p * $value}]
            for {set column $row} {$column < 4} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + $p * [lindex $basis $column]}]
            }
        }
    }
    for {set row 1} {$row < 4} {incr row} {
        for {set column 0} {$column < $row} {incr column} {
            lset matrix $row $column [lindex $matrix $column $row]
        }
    }

    lassign [solve $matrix $rhs] offset ramp sine cosine
    set slope [expr {$ramp / $span}]
    set tone [expr {hypot($sine, $cosine)}]
    if {$tone == 0} {
        error "no tone at $frequency Hz, the rejection is unbounded"
    }

    # 1 V/s is 1 uV/us
    return [list tone_uv [expr {1e6 * $tone}] droop_uv_per_us [expr {$slope * 1e6 * 1e-6}] \
            rejection_db [expr {20.0 * log10($amplitude / $tone)}]]
}

waveform::main {tone_fit $argv}
