# Runner case: one test that runs
package require tcltest
namespace import ::tcltest::*

test runner_case-runs {a test that runs} -body {
    expr {1 + 1}
} -result 2

cleanupTests
