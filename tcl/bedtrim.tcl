# bedtrim Magic Tcl package

namespace eval bedtrim {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {kit grid guard_ring npn_array mim_array rppd_string mos_array pmos_mirror nmos_pair chopper_quad switch_row} {
    source [file join $bedtrim::home $part.tcl]
}

package provide bedtrim 0.1
