# Own-test runner: tclsh tests/all.tcl ?tcltest options?

set testdir [file dirname [file normalize [info script]]]
set root [file dirname $testdir]

# Listed misses
set pending [file join $root signoff pending]
if {[catch {open $pending r} channel]} {
    puts "cannot read $pending: $channel"
    puts "tcltest: 0 passed, 0 failed"
    exit 1
}
set listed {}
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*kindred:miss:(\S+)} $line -> name]} {
        lappend listed $name
    }
}
close $channel

set passed 0
set failed 0
set skipped 0
set passes {}
set failures {}
set skips {}
set broken {}

# Each file runs in its own interpreter. Test files may call cleanupTests,
# so testSingleFile is turned off there to keep it from resetting the counts.
foreach file [lsort [glob -nocomplain -directory $testdir *.test]] {
    set child [interp create]
    interp alias $child exit {} error "[file tail $file] called exit"
    $child eval [list set ::argv $argv]
    $child eval [list set ::argv0 $file]
    $child eval {
        package require tcltest
        tcltest::configure {*}$::argv
        set tcltest::testSingleFile false
        set ::kindred_passes {}
        set ::kindred_failures {}
        set ::kindred_skips {}

        rename tcltest::test tcltest::test_unrecorded
        proc tcltest::test {name args} {
            variable numTests
            set passes $numTests(Passed)
            set failures $numTests(Failed)
            set skips $numTests(Skipped)
            uplevel 1 [list tcltest::test_unrecorded $name {*}$args]
            if {$numTests(Passed) > $passes} {
                lappend ::kindred_passes $name
            }
            if {$numTests(Failed) > $failures} {
                lappend ::kindred_failures $name
            }
            if {$numTests(Skipped) > $skips} {
                lappend ::kindred_skips $name
            }
        }
    }

    if {[catch {$child eval [list source $file]} message]} {
        puts "==== [file tail $file] stopped while being sourced: $message"
        lappend broken [file tail $file]
    }
    incr passed [$child eval {set tcltest::numTests(Passed)}]
    incr failed [$child eval {set tcltest::numTests(Failed)}]
    incr skipped [$child eval {set tcltest::numTests(Skipped)}]
    lappend passes {*}[$child eval {set ::kindred_passes}]
    lappend failures {*}[$child eval {set ::kindred_failures}]
    lappend skips {*}[$child eval {set ::kindred_skips}]
    interp delete $child
}

# Verdict
set status 0
set misses 0
foreach name $failures {
    if {$name in $listed} {
        puts "listed miss: $name"
        incr misses
        incr failed -1
    } else {
        puts "failed: $name"
        set status 1
    }
}
# A skipped case fails the run like a failed one, unless it is listed
foreach name $skips {
    if {$name in $listed} {
        puts "listed miss, skipped: $name"
        incr misses
    } else {
        puts "skipped: $name"
        incr failed
        set status 1
    }
}
foreach name $passes {
    if {$name in $listed} {
        puts "listed miss now passes: $name (remove its row from signoff/pending)"
        set status 1
    }
}
foreach name $broken {
    puts "test file stopped: $name"
    set status 1
}
if {$passed + $failed == 0} {
    puts "no tests ran"
    set status 1
}
if {$skipped != [llength $skips]} {
    puts "skipped: $skipped, of which [llength $skips] by name"
    set status 1
}
if {$misses > 0} {
    puts "listed misses: $misses"
}
puts "tcltest: $passed passed, $failed failed"
exit $status
