package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]]
tcltest::configure {*}$argv

# keep the totals, cleanupTests clears them after the summary
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total $numTests(Total)
    set ::failed $numTests(Failed)
}

set troubled [tcltest::runAllTests]

puts "[expr {$total - $failed}] passed, $failed failed"
if {$total == 0} {
    puts stderr "no test ran"
    exit 1
}
if {$failed > 0 || $troubled} {
    exit 1
}
