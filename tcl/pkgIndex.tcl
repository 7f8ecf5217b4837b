# bedtrim package index
package ifneeded bedtrim 0.1 [list source [file join $dir bedtrim.tcl]]
