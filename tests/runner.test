# The own-test runner on a copy: a skipped case fails the run

package require tcltest
namespace import ::tcltest::*

namespace eval runner {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join $here cases]
}

# Runs a copy of the runner on one case file with the given pending rows.
# Returns the exit status, the runner's skip lines and its last line.
proc runner::run {case pending args} {
    variable here
    variable cases
    set root [exec mktemp -d]
    try {
        file mkdir [file join $root tests] [file join $root signoff]
        file copy [file join $here all.tcl] [file join $root tests all.tcl]
        file copy [file join $cases $case] [file join $root tests $case]
        set channel [open [file join $root signoff pending] w]
        puts -nonewline $channel $pending
        close $channel
        set status [catch {
            exec tclsh [file join $root tests all.tcl] {*}$args 2>@1
        } output options]
        if {$status} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return [list $code $output]
            }
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output {} output
        }
    } finally {
        file delete -force $root
    }
    set lines [split [string trim $output] \n]
    return [list $status [lsearch -all -inline -regexp $lines {skipped}] [lindex $lines end]]
}

test runner-1.1 {a run without skips passes} -body {
    runner::run runner_plain.test ""
} -result {0 {} {tcltest: 1 passed, 0 failed}}

test runner-1.2 {a constrained test that is skipped fails the run} -body {
    runner::run runner_constrained.test ""
} -result {1 {{skipped: runner_case-constrained}} {tcltest: 1 passed, 1 failed}}

test runner-1.3 {a skipped test listed as a miss does not fail the run} -body {
    runner::run runner_constrained.test "kindred:miss:runner_case-constrained   listed to test the runner\n"
} -result {0 {{listed miss, skipped: runner_case-constrained}} {tcltest: 1 passed, 0 failed}}

test runner-1.4 {a test left out by -match counts as skipped} -body {
    runner::run runner_plain.test "" -match nothing*
} -result {1 {{skipped: runner_case-runs}} {tcltest: 0 passed, 1 failed}}

cleanupTests
