# Runner case: one test that runs and one whose constraint is never set
package require tcltest
namespace import ::tcltest::*

test runner_case-runs {a test that runs} -body {
    expr {1 + 1}
} -result 2

test runner_case-constrained {a test whose constraint is never set} -constraints neverSet -body {
    expr {1 + 1}
} -result 2

cleanupTests
