# Draw a switch row and a chopper quad from their recipes, as layout/build.tcl does, and write
# each as GDS with its netlist beside it

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root tcl]
package require bedtrim
source [file join $root layout cells.tcl]
set folder $env(BEDTRIM_CASE_FOLDER)

# Read the kit's device cells without snapping them to Magic's grid
gds readonly true
gds read [bedtrim::kit_library]

foreach cell {switch_row_tgate_8 chopper_quad_input} {
    set arguments [lassign [bedtrim::recipe $cell] kind]

    # Draw the cell and write its layout
    bedtrim::new_cell $cell
    bedtrim::$kind {*}$arguments
    gds write [file join $folder $cell.gds]

    # Write its netlist as the schematic writer types it
    set netlist [bedtrim::mos_netlist [bedtrim::${kind}_plan {*}$arguments]]
    set handle [open [file join $folder $cell.spice] w]
    puts $handle [join [concat [list "* $cell" ".subckt $cell [join [dict get $netlist ports]]"] [dict get $netlist lines] [list ".ends $cell"]] \n]
    close $handle
    puts "drew $cell"
}
quit -noprompt
