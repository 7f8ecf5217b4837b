# A test file that stops before its totals, for the runner's own test
package require tcltest
namespace import ::tcltest::*
test broken-1 {passes} {expr {1 + 1}} 2
error "stopped on purpose before cleanupTests"
