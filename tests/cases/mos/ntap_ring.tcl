# Draw the ntap guard ring cell whole and with a gap in its right side, and write both as GDS

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root tcl]
package require bedtrim
set folder $env(BEDTRIM_CASE_FOLDER)

# Draw each cell as the library draws guard_ring_ntap_10x10
foreach {cell gap} {ntap_ring 0 ntap_ring_gap 1} {
    bedtrim::new_cell $cell
    bedtrim::guard_ring 10 10 ntap

    # Erase diffusion, contact and metal1 across the right side from y = 1 to 2 um
    if {$gap} {
        bedtrim::box_um 4.9 1.0 5.5 2.0
        erase nsd
        erase nsc
        erase m1
    }
    gds write [file join $folder $cell.gds]
    puts "drew $cell"
}
quit -noprompt
