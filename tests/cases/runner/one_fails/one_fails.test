# A test file with one failing case, for the runner's own test
package require tcltest
namespace import ::tcltest::*
test one_fails-1 {passes} {expr {1 + 1}} 2
test one_fails-2 {fails} {expr {1 + 1}} 3
cleanupTests
