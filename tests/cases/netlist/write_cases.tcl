#!/usr/bin/env tclsh
# Writer of the netlist reader's test cases

cd [file dirname [file normalize [info script]]]

# Header of a Magic extraction file in units of 5 nm
proc header {models} {
    set lines [list "timestamp 0" "version 8.3" "tech ihp-sg13g2" "style ngspice()" "scale 1000 1 0.5" \
        "resistclasses 3000000 67000 110 88 88 88 88 18 11 7000 260000 1360000"]
    foreach model $models {
        lappend lines "parameters $model l=l w=w a1=as p1=ps a2=ad p2=pd"
    }
    return $lines
}

# One MOS finger as Magic writes it, with the gate before drain and source
proc finger {model x y g d s {w 200} {l 26}} {
    return "device msubckt $model $x $y [expr {$x + 1}] [expr {$y + 1}] l=$l w=$w \"VSS\" \"$g\" 52 0 \"$d\" $w 13600,536 \"$s\" $w 13600,536"
}

set writer tests/cases/netlist/write_cases.tcl
source [file join .. write.tcl]

# Nets of each finger of a row, by its letter
set fingers {D {VSS VSS VSS} A {GA DA S} B {GB DB S}}

# Write one row of A and B fingers about a common centre, dummies at both ends, 1 x 0.13 um at a pitch of 0.5 um
set lines [header sg13_lv_nmos]
set x 0
foreach letter {D A B B A A B B A D} {
    lappend lines [finger sg13_lv_nmos $x 0 {*}[dict get $fingers $letter]]
    incr x 100
}
write mos_row.ext $lines

# Write two rows, the upper one lacking its right dummy
set lines [header sg13_lv_nmos]
foreach y {0 400} letters {{D A B B A D} {D B A A B}} {
    set x 0
    foreach letter $letters {
        lappend lines [finger sg13_lv_nmos $x $y {*}[dict get $fingers $letter]]
        incr x 100
    }
}
write mos_rows.ext $lines

# Write the rows' netlist with the row's nets in upper case
write mos_rows.spice [list "* mos_rows" ".subckt mos_rows DA DB GA GB S VSS" \
    "XA DA GA S VSS sg13_lv_nmos w=4u l=0.13u ng=4" "XB DB GB S VSS sg13_lv_nmos w=1u l=0.13u m=4" \
    "XD VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u m=3" ".ends mos_rows"]

# Write the row's netlist by hand, with M lines, nf, a parameter on the subcircuit and the cell name in upper case
write mos_row_hand.spice [list "** mos_row" ".SUBCKT MOS_ROW DA DB GA GB S VSS unit=1u" \
    "MA DA GA S VSS sg13_lv_nmos w=4u l=0.13u nf=4" \
    "MB DB GB S VSS sg13_lv_nmos" "+ w=2u l=130n ng=2 m=2" \
    "XD VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u m=2" ".ENDS MOS_ROW"]

# Whole text of a netlist that xschem wrote
proc slurp_netlist {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Netlist mos_row.sch with xschem, once as it writes a top cell and once for LVS with M lines in a subcircuit.
# xschem takes the kit from the PDK variable, so set it to the kit on this machine.
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
set env(PDK) ihp-sg13g2
file mkdir [file join $env(HOME) .xschem]
foreach {name options} {mos_row.spice {} mos_row_lvs.spice {--tcl {set top_subckt 1; set lvs_netlist 1}}} {
    set folder [file join [pwd] xschem_out]
    file delete -force $folder
    file mkdir $folder
    exec xschem -n -x -q -r -s --rcfile $rcfile {*}$options -o $folder mos_row.sch </dev/null >@stdout 2>@stderr
    set text [slurp_netlist [file join $folder mos_row.spice]]
    file delete -force $folder

    # Keep the case free of this machine's folders, which xschem writes into its first comment
    regsub -line {^\*\* sch_path: .*$} $text {** sch_path: mos_row.sch} text
    set out [open $name w]
    puts -nonewline $out $text
    close $out
    puts "wrote $name with xschem"
}
