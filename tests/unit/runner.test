# The unit test runner itself

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set runner [file join $root tests run.tcl]
set cases [file join $root tests cases runner]

# Run the runner and return its exit status and last line
proc run_runner {args} {
    set status [catch {exec [info nameofexecutable] $::runner {*}$args 2>@1} output]
    set lines [split [string trim $output] \n]
    set lines [lsearch -all -inline -not -exact $lines {child process exited abnormally}]
    return [list $status [lindex $lines end]]
}

test runner-broken {a file that stops before its totals fails the run} {
    run_runner [file join $cases broken] [file join $cases pending_empty]
} {1 {0 passed, 1 failed}}

test runner-failure {a failing case that is not listed fails the run} {
    run_runner [file join $cases one_fails] [file join $cases pending_empty]
} {1 {1 passed, 1 failed}}

test runner-listed-miss {a failing case listed as a miss is counted and does not fail the run} {
    run_runner [file join $cases one_fails] [file join $cases pending_miss]
} {0 {1 passed, 1 failed}}

test runner-empty {a folder with no test files fails the run} {
    set empty [file join [temporaryDirectory] no_tests]
    file mkdir $empty
    set result [run_runner $empty [file join $cases pending_empty]]
    file delete -force $empty
    set result
} {1 {0 passed, 1 failed}}

cleanupTests
