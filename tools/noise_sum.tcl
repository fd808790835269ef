source [file join [file dirname [file normalize [info script]]] waveform.tcl]

proc read_terms {path} {
    if {![file isfile $path]} {
        error "no noise terms file $path"
    }
    if {[catch {open $path r} channel]} {
        error "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel

    set terms [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path line $number is not 'name = value': $line"
        }
        if {[dict exists $terms $name]} {
            error "$path line $number gives $name a second time"
        }
        if {![waveform::finite $value]} {
            error "$path line $number: $name = '$value' is not a finite number"
        }
        dict set terms $name [expr {double($value)}]
    }
    return $terms
}

proc noise_sum {arguments} {
    set options [waveform::options $arguments {-file {}}]
    waveform::require $options -file
    set path [dict get $options -file]
    set terms [read_terms $path]
    foreach name {hold_onoise_v track_onoise_v beta cs_f temp_c} {
        if {![dict exists $terms $name]} {
            error "$path has no $name"
        }
        set $name [dict get $terms $name]
    }

    if {$beta <= 0 || $beta > 1} {
        error "beta must lie in (0, 1], got $beta"
    }
    if {$cs_f <= 0} {
        error "cs_f must be positive, got $cs_f"
    }
    if {$temp_c <= -273.15} {
        error "temp_c $temp_c is at or below absolute zero"
    }
    foreach name {hold_onoise_v track_onoise_v} {
        if {[set $name] < 0} {
            error "$name must not be negative, got [set $name]"
        }
    }

    set boltzmann 1.380649e-23
    set kelvin [expr {$temp_c + 273.15}]
    set ktc [expr {1e6 * sqrt($boltzmann * $kelvin / ($beta * $cs_f))}]
    set hold [expr {1e6 * $hold_onoise_v}]

    # noise sampled on the input plate reaches the output divided by beta
    set track [expr {1e6 * $track_onoise_v / $beta}]

    set total [expr {sqrt($ktc**2 + $hold**2 + $track**2)}]
    return [list ktc_uv $ktc hold_uv $hold track_uv $track out_noise_uv $total]
}

waveform::main {noise_sum $argv}
