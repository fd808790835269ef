package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# run folders laid out as signoff sim leaves them: BENCH/CORNER/run.log and post.log
proc runs {layout} {
    set root [file join [file dirname [scratch {}]] crossings_[incr ::runCount]_[pid]]
    lappend ::runFolders $root
    foreach {path text} $layout {
        file mkdir [file dirname [file join $root $path]]
        set channel [open [file join $root $path] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $root
}
set runCount 0
set runFolders {}

proc table {root args} {
    set out [file join $root results.txt]
    set result [run crossings_table.tcl -runs $root -out $out {*}$args]
    set text [expr {[file isfile $out] ? [slurp $out] : ""}]
    return [list $result $text]
}

# ngspice meas lines pad the name; the post step prints plain pairs
set layout {
    step/cold/run.log "Doing analysis at TEMP = -40.0\nc_gap_mv            =  1.500000e-03\n"
    step/cold/post.log "settle_ns = 36.2\novershoot_pct = 0.01\n"
    step/hot/run.log "c_gap_mv            = -2.700000e-02\n"
    step/hot/post.log "settle_ns = 75.2\novershoot_pct = 0.18\n"
    loop/cold/run.log "pm_hold_deg = 81.7\n"
    loop/hot/run.log "pm_hold_deg = 79.9\n"
}
set figures {step.settle_ns step.c_gap_mv loop.pm_hold_deg}

test crossings_table-1.1 {figures land under their own corner, in both orders} -body {
    set root [runs $layout]
    lassign [table $root -corners {cold hot} -figures $figures] result first
    lassign [table $root -corners {hot cold} -figures $figures] result second
    list [lindex $result 0] \
        [regexp -line {^settle_ns\s+36\.2\s+75\.2$} $first] \
        [regexp -line {^c_gap_mv\s+0\.0015\s+-0\.027$} $first] \
        [regexp -line {^pm_hold_deg\s+81\.7\s+79\.9$} $first] \
        [regexp -line {^settle_ns\s+75\.2\s+36\.2$} $second] \
        [regexp -line {^step\s+hot\s+cold$} $second]
} -result {0 1 1 1 1 1}

test crossings_table-1.2 {benches keep the order of the figures} -body {
    lassign [table [runs $layout] -corners {cold hot} -figures {loop.pm_hold_deg step.settle_ns}] result text
    list [lindex $result 0] [regexp {^loop .*\nstep } $text]
} -result {0 1}

test crossings_table-2.1 {a corner without a run folder} -body {
    set root [runs $layout]
    lassign [table $root -corners {cold hot warm} -figures $figures] result text
    list [failure $result {*entries of the table hold no figure*no run folder*warm*}] \
        [regexp -line {^settle_ns\s+36\.2\s+75\.2\s+no run$} $text]
} -result {ok 1}

test crossings_table-2.2 {a figure the bench did not print} -body {
    set root [runs $layout]
    lassign [table $root -corners {cold hot} -figures {step.settle_ns step.tail_mv}] result text
    list [failure $result {*tail_mv is not printed in*}] \
        [regexp -line {^tail_mv\s+missing\s+missing$} $text]
} -result {ok 1}

test crossings_table-2.3 {a garbled value} -body {
    set root [runs [dict replace $layout step/hot/post.log "settle_ns = 75.2.1\n"]]
    lassign [table $root -corners {cold hot} -figures $figures] result text
    list [failure $result {*settle_ns = '75.2.1'*is not a finite number*}] \
        [regexp -line {^settle_ns\s+36\.2\s+garbled$} $text]
} -result {ok 1}

test crossings_table-2.4 {a figure printed twice with different values} -body {
    set root [runs [dict replace $layout loop/hot/run.log "pm_hold_deg = 79.9\npm_hold_deg = 68.0\n"]]
    lassign [table $root -corners {cold hot} -figures $figures] result text
    failure $result {*pm_hold_deg is printed with the values 68.0, 79.9*}
} -result ok

test crossings_table-2.5 {missing run folder} -body {
    lassign [table [file join [runs {}] nowhere] -corners {cold} -figures $figures] result
    failure $result {*no run folder*nowhere*}
} -result ok

test crossings_table-2.6 {figure without its bench} -body {
    lassign [table [runs $layout] -corners {cold} -figures {settle_ns}] result
    failure $result {*figure 'settle_ns' is not BENCH.NAME*}
} -result ok

test crossings_table-2.7 {missing option} -body {
    failure [run crossings_table.tcl -runs [runs $layout] -corners cold -figures $figures] {*missing option -out*}
} -result ok

foreach path $scratchFiles {
    file delete $path
}
foreach root $runFolders {
    file delete -force $root
}
cleanupTests
