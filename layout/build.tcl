# Build one primitive cell into GDS

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bedtrim
source [file join $root layout cells.tcl]

# Enclose one npn13G2 unit, so that LVS sees the ring tie the device's substrate
proc ring_test_cell {width height} {
    set x0 [expr {-$width / 2.0}]
    set y0 [expr {-$height / 2.0}]
    set inner [list $x0 $y0 [expr {-$x0}] [expr {-$y0}]]
    bedtrim::guard_ring {*}$inner
    bedtrim::ring_port $inner
    bedtrim::box_um 0 0 0 0
    getcell npn13G2 child 0 0

    bedtrim::pin C m1 -0.3 1.05 0.3 1.21
    bedtrim::pin B m1 -0.3 -1.22 0.3 -1.06
    bedtrim::pin E m1 -0.2 -0.2 0.2 0.2
}

proc build {cell out} {
    lassign [bedtrim::recipe $cell] kind m n switched

    # Read the kit's device cells without snapping them to Magic's grid
    gds readonly true
    gds read [bedtrim::kit_library ihp-sg13g2]
    if {$kind eq "rppd_string"} {
        gds read [bedtrim::rppd_library ihp-sg13g2 [file join $::root build gds]]
    }

    bedtrim::new_cell $cell
    switch -- $kind {
        npn_array {
            bedtrim::npn_array $m $n $switched
        }
        mim_array {
            bedtrim::mim_array $m $n $switched
        }
        guard_ring {
            ring_test_cell $m $n
        }
        rppd_string {
            bedtrim::rppd_string $m $n
        }
        default {
            error "build: unknown kind '$kind' for $cell"
        }
    }
    gds write $out
    puts "built $cell into $out"
}

if {[catch {build $env(BEDTRIM_CELL) $env(BEDTRIM_OUT)} message]} {
    puts stderr "build failed: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
