source [file join [file dirname [file normalize [info script]]] waveform.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set sources [list [file join $root model track_hold.sv] [file join $root model bench.sv]]

# what a build depends on
proc stamp {parameters} {
    if {[catch {exec verilator --version} version]} {
        error "cannot run verilator: $version"
    }
    set text [list [file normalize $parameters] $version]
    foreach path [list $parameters {*}$::sources] {
        lappend text [waveform::slurp $path]
    }
    return $text
}

# the first few error lines of a verilator log
proc errors {log} {
    set lines {}
    foreach line [split $log \n] {
        if {[string match %Error* $line] && [llength $lines] < 5} {
            lappend lines $line
        }
    }
    if {![llength $lines]} {
        set lines [lrange [split [string trim $log] \n] end-4 end]
    }
    return [join $lines \n]
}

proc build {parameters work stamp} {
    set folder [file dirname [file normalize $parameters]]
    set objects [file join $work obj]
    set log [file join $work build.log]
    set stampFile [file join $work stamp]

    # drop the old stamp first, so a failed build is never taken for a good one
    file delete -force $stampFile $objects
    file mkdir $work
    set command [list verilator --binary -O3 -CFLAGS -O2 -j 1 +incdir+$folder --Mdir $objects \
            --top-module track_hold_bench -o model {*}$::sources]
    if {[catch {exec {*}$command >$log 2>@1}]} {
        error "verilator could not build the model from $parameters (log $log):\n[errors [waveform::slurp $log]]"
    }
    if {![file executable [file join $objects model]]} {
        error "verilator left no model in $objects (log $log)"
    }
    set channel [open $stampFile w]
    puts -nonewline $channel $stamp
    close $channel
}

proc model_run {arguments} {
    set split [lsearch -exact $arguments --]
    if {$split < 0} {
        error "give the plusargs after --, as in -parameters FILE -work DIR -- +mode=step +out=FILE"
    }
    set options [waveform::options [lrange $arguments 0 $split-1] {-parameters {} -work {}}]
    waveform::require $options -parameters -work
    set plusargs [lrange $arguments $split+1 end]
    set parameters [dict get $options -parameters]
    set work [file normalize [dict get $options -work]]

    # the model includes the file by this name from the folder given to verilator
    if {![file isfile $parameters]} {
        error "no parameters file $parameters"
    }
    if {[file tail $parameters] ne "model_parameters.svh"} {
        error "the parameters file must be named model_parameters.svh, got $parameters"
    }

    # build unless the work folder holds one from the same parameters
    set stamp [stamp $parameters]
    set stampFile [file join $work stamp]
    set built 0
    if {![file isfile $stampFile] || [waveform::slurp $stampFile] ne $stamp} {
        build $parameters $work $stamp
        set built 1
    }

    # a stale output file must not pass for this run's
    set out ""
    foreach plusarg $plusargs {
        if {[string match +out=* $plusarg]} {
            set out [string range $plusarg 5 end]
        }
    }
    if {$out ne ""} {
        file delete -force $out
    }

    set model [file join $work obj model]
    if {[catch {exec $model {*}$plusargs +verilator+quiet 2>@1} log]} {
        if {[regexp -line {%Fatal: .*?: Assertion failed in \S+: (.*)$} $log -> message]} {
            error "the model run failed: $message"
        }
        error "the model run failed:\n[errors $log]"
    }
    if {$out ne "" && ![file isfile $out]} {
        error "the model run wrote no output file $out"
    }
    return [list built $built]
}

waveform::main {model_run $argv}
