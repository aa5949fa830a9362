# A test file whose one test fails, for the runner's own test
package require tcltest 2
namespace import tcltest::*

test failing-1 {a result that is not the expected one} -body {
    expr {1 + 1}
} -result 3

cleanupTests
