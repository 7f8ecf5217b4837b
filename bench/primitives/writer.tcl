# Deck writing shared by the bench writers

# Load the layout package and the recipes, from the folder of the writer that sources this
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root tcl]
package require bedtrim
source [file join $root layout cells.tcl]

# Write the lines to the path given on the command line, else to the default beside the writer
proc write_deck {lines default} {
    set path [expr {[llength $::argv] ? [lindex $::argv 0] : $default}]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    puts "wrote $path"
}
