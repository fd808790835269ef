source [file join [file dirname [file normalize [info script]]] waveform.tcl]

proc sample_times {options} {
    set listed [expr {[dict get $options -times] ne ""}]
    set grid 0
    foreach name {-first -period -count} {
        if {[dict get $options $name] ne ""} {
            set grid 1
        }
    }
    if {$listed == $grid} {
        error "give either -times or all of -first, -period and -count"
    }

    if {$listed} {
        set times {}
        foreach t [dict get $options -times] {
            if {![waveform::finite $t]} {
                error "-times holds '$t', not a finite number"
            }
            lappend times [expr {double($t)}]
        }
        return $times
    }

    waveform::require $options -first -period -count
    set first [waveform::number $options -first]
    set period [waveform::number $options -period]
    set count [dict get $options -count]
    if {![string is integer -strict $count] || $count < 1} {
        error "-count must be a positive integer, got '$count'"
    }
    if {$period <= 0} {
        error "-period must be positive, got $period"
    }
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {$first + $k * $period}]
    }
    return $times
}

proc held_error {arguments} {
    set options [waveform::options $arguments {
        -file {} -output {} -reference {} -times {} -first {} -period {} -count {}
    }]
    waveform::require $options -file -output -reference
    set sampleTimes [sample_times $options]

    set wave [waveform::load [dict get $options -file]]
    set times [waveform::scale $wave]
    set output [waveform::column $wave [dict get $options -output]]
    set reference [waveform::column $wave [dict get $options -reference]]

    # worst sample, first one on a tie
    set figures {}
    set worst 0
    set largest -1.0
    set sample 0
    foreach t $sampleTimes {
        incr sample
        set difference [expr {1000.0 * ([waveform::at $times $output $t] - [waveform::at $times $reference $t])}]
        lappend figures sample_${sample}_mv $difference
        if {abs($difference) > $largest} {
            set largest [expr {abs($difference)}]
            set worst $sample
        }
    }
    lappend figures held_error_mv $largest worst_sample $worst
    return $figures
}

waveform::main {held_error $argv}
