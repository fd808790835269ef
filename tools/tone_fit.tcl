source [file join [file dirname [file normalize [info script]]] waveform.tcl]

# least squares by the singular values of the design matrix
proc solve {design samples} {
    if {[catch {package require math::linearalgebra} message]} {
        error "tcllib's math::linearalgebra is needed for the fit: $message"
    }
    lassign [math::linearalgebra::determineSVD $design] left singular right
    set largest [tcl::mathfunc::max {*}$singular]
    set smallest [tcl::mathfunc::min {*}$singular]

    # refuse a degenerate fit here, because leastSquaresSVD drops a null direction silently
    if {$smallest <= 1e-6 * $largest} {
        error [format "singular fit: the window cannot tell the tone from the offset and droop (singular values %.3g to %.3g)" $smallest $largest]
    }
    return [math::linearalgebra::leastSquaresSVD $design $samples]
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

    # design matrix
    # the ramp runs on u = (t - from)/(to - from) to keep the columns of one size
    set span [expr {$to - $from}]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set design {}
    for {set k 0} {$k < $count} {incr k} {
        set u [expr {double($k) / ($count - 1)}]
        set t [expr {$from + $u * $span}]
        lappend design [list 1.0 $u [expr {sin($omega * $t)}] [expr {cos($omega * $t)}]]
    }

    lassign [solve $design $samples] offset ramp sine cosine

    # V/s equals uV/us
    set droop [expr {$ramp / $span}]
    set tone [expr {hypot($sine, $cosine)}]
    if {$tone == 0} {
        error "no tone at $frequency Hz, the rejection is unbounded"
    }

    return [list tone_uv [expr {1e6 * $tone}] droop_uv_per_us $droop \
            rejection_db [expr {20.0 * log10($amplitude / $tone)}]]
}

waveform::main {tone_fit $argv}
