source [file join [file dirname [file normalize [info script]]] waveform.tcl]

proc held_error {arguments} {
    set options [waveform::options $arguments {
        -file {} -output {} -reference {} -times {} -first {} -period {} -count {}
    }]
    waveform::require $options -file -output -reference
    set sampleTimes [waveform::sample_times $options]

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
