# Draw the rule measurement cases into GDS

set here [file dirname [file normalize [info script]]]
source [file join $here cases.tcl]
set folder $env(BEDTRIM_RULE_CASES)
file mkdir $folder

proc paint_um {type x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $type
}

# Read the kit's device cells without snapping them to Magic's grid
gds readonly true
gds read [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]

foreach {name shapes} $rule_cases::cases {
    load $name -silent
    units microns
    snap internal
    foreach shape $shapes {
        if {[lindex $shape 0] eq "npn13G2"} {
            lassign $shape - x y
            box values ${x}um ${y}um ${x}um ${y}um
            getcell npn13G2 child 0 0
        } else {
            paint_um {*}$shape
        }
    }
    gds write [file join $folder $name.gds]
    puts "drew $name"
}
quit -noprompt
