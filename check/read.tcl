# Readers for Magic's extraction, flat layout and the schematic

namespace eval checker {
    # terminal names of each device kind in the order that Magic writes them after the substrate
    variable ext_terminals {
        npn {B E C}
        mos {G D S}
        resistor {body 1 2}
        capacitor {1 2}
    }
    # terminal names in schematic order
    variable spice_terminals {
        npn {C B E sub}
        mos {D G S sub}
        resistor {1 2 sub}
        capacitor {1 2}
    }
    # device class that Magic writes for each kind
    variable ext_classes {npn msubckt mos msubckt resistor rsubckt capacitor csubckt}
    # lambda in um of each kit that the checker reads
    variable lambda {ihp-sg13g2 0.01}
    # SPICE scale suffixes, longest first
    variable suffixes {meg 1e6 mil 25.4e-6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
}

# Tell a device's kind from its model name
proc checker::device_kind {model} {
    switch -regexp -- [string tolower $model] {
        {^npn13g2$} {return npn}
        {^sg13_(lv|hv)_(n|p)mos$} {return mos}
        {^(rppd|rsil|rhigh)$} {return resistor}
        {^cap_cmim$} {return capacitor}
    }
    error "unknown device model '$model', the checker knows npn13G2, sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos, rppd, rsil, rhigh and cap_cmim"
}

# Read a whole text file, failing clearly when it is missing
proc checker::slurp {path what} {
    if {![file exists $path]} {
        error "no $what file $path"
    }
    if {![file readable $path]} {
        error "cannot read the $what file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Split a line into words, keeping quoted names whole
proc checker::words {line} {
    set result {}
    foreach word [regexp -all -inline {"[^"]*"|\S+} $line] {
        if {[string index $word 0] eq "\""} {
            set word [string range $word 1 end-1]
        }
        lappend result $word
    }
    return $result
}

# Read the devices of a flat .ext file
proc checker::read_ext {path} {
    variable ext_terminals
    variable ext_classes
    set text [slurp $path extraction]
    if {$text eq ""} {
        error "$path: the extraction file is empty"
    }
    if {[string index $text end] ne "\n"} {
        error "$path: the last line has no end, so the extraction file is truncated"
    }

    set scale {}
    set tech {}
    set devices {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set fields [words $line]
        switch -- [lindex $fields 0] {
            tech {
                set tech [lindex $fields 1]
            }
            scale {
                set scale [lindex $fields 3]
                if {![string is double -strict $scale] || $scale <= 0} {
                    error "$path line $number: cannot read the length scale in '$line'"
                }
            }
            use {
                error "$path line $number: the extraction holds a subcell, and the checker needs a flat cell"
            }
            device {
                if {$scale eq ""} {
                    error "$path line $number: a device comes before the scale line"
                }
                set class [lindex $fields 1]
                set model [lindex $fields 2]
                if {[catch {device_kind $model} kind]} {
                    error "$path line $number: $kind"
                }
                if {$class ne [dict get $ext_classes $kind]} {
                    error "$path line $number: a $model device of class '$class' is not read by the checker, which expects [dict get $ext_classes $kind]"
                }
                set corner [lrange $fields 3 6]
                foreach value $corner {
                    if {![string is integer -strict $value]} {
                        error "$path line $number: cannot read the device position in '$line'"
                    }
                }

                # Keep the parameters, then read the substrate and the terminal triples
                set rest [lrange $fields 7 end]
                set parameters [dict create]
                while {[llength $rest] && [string match *=* [lindex $rest 0]]} {
                    regexp {^([^=]*)=(.*)$} [lindex $rest 0] -> name value
                    dict set parameters [string tolower $name] $value
                    set rest [lrange $rest 1 end]
                }
                set names [dict get $ext_terminals $kind]
                set wanted [expr {1 + 3 * [llength $names]}]
                if {[llength $rest] != $wanted} {
                    error "$path line $number: a $model device needs a substrate and [llength $names] terminals ($wanted fields), and the line has [llength $rest]"
                }
                set nets [dict create sub [lindex $rest 0]]
                foreach name $names {i} {1 4 7} {
                    dict set nets $name [lindex $rest $i]
                }
                set device [dict create model [string tolower $model] kind $kind \
                    x [lindex $corner 0] y [lindex $corner 1] nets $nets line $number]

                # Resistor segments and MOS fingers carry their width and length in extraction units
                if {$kind in {resistor mos}} {
                    foreach name {w l} {
                        if {![dict exists $parameters $name]} {
                            error "$path line $number: a $model device needs $name=, and the line has none"
                        }
                        set value [dict get $parameters $name]
                        if {![string is integer -strict $value] || $value <= 0} {
                            error "$path line $number: cannot read $name=$value of a $model device"
                        }
                        dict set device $name $value
                    }
                }
                lappend devices $device
            }
        }
    }
    if {$scale eq ""} {
        error "$path: no scale line, so the extraction file is truncated or not from Magic"
    }
    if {$tech ne "ihp-sg13g2"} {
        error "$path: the extraction is for the technology '$tech', and the checker reads ihp-sg13g2 only"
    }
    set scale [expr {$scale / 100.0}]
    set scaled {}
    foreach device $devices {
        if {[dict get $device kind] in {resistor mos}} {
            foreach name {w l} {
                dict set device $name [expr {[dict get $device $name] * $scale}]
            }
        }
        lappend scaled $device
    }
    return [dict create scale $scale tech $tech devices $scaled]
}

# Read a SPICE number with its scale suffix
proc checker::spice_number {text} {
    variable suffixes
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number unit]} {
        error "cannot read the number '$text'"
    }
    set unit [string tolower $unit]
    if {$unit eq ""} {
        return [expr {double($number)}]
    }
    foreach {suffix factor} $suffixes {
        if {[string match $suffix* $unit]} {
            return [expr {$number * $factor}]
        }
    }
    error "cannot read the scale '$unit' of the number '$text'"
}

# Read the devices of one subcircuit of a SPICE netlist, one entry for every unit
proc checker::read_spice {path cell} {
    variable spice_terminals
    set text [slurp $path schematic]

    # Join continuation lines
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set inside 0
    set found 0
    set devices {}
    foreach entry $lines {
        lassign $entry number line
        set fields [words $line]
        set first [string tolower [lindex $fields 0]]

        # xschem comments out the frame of a top-level cell, so take **.subckt and **.ends as the frame
        regexp {^\*\*(\.subckt|\.ends)$} $first -> first
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $fields 1] $cell]
            if {$inside && $found} {
                error "$path line $number: a second subcircuit named $cell (SPICE names ignore case)"
            }
            set found [expr {$found || $inside}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] eq "."} {
            continue
        }
        set letter [string index $first 0]
        if {$letter ni {x m}} {
            error "$path line $number: the checker reads subcircuit devices (X lines) and MOS devices (M lines) only"
        }

        # Set the parameters apart, and the model is the last word
        set words {}
        set parameters [dict create]
        foreach word [lrange $fields 1 end] {
            if {[regexp {^([^=]*)=(.*)$} $word -> name value]} {
                dict set parameters [string tolower $name] $value
            } else {
                lappend words $word
            }
        }
        set model [lindex $words end]
        if {[catch {device_kind $model} kind]} {
            error "$path line $number: $kind"
        }
        if {$letter eq "m" && $kind ne "mos"} {
            error "$path line $number: an M line holds a MOS device, and $model is not one"
        }
        set names [dict get $spice_terminals $kind]
        set pins [lrange $words 0 end-1]
        if {[llength $pins] != [llength $names]} {
            error "$path line $number: a $model device needs [llength $names] nets, and the line has [llength $pins]"
        }
        set nets [dict create]
        foreach name $names net $pins {
            dict set nets $name [net_name $net]
        }
        set device [dict create name [lindex $fields 0] model [string tolower $model] kind $kind nets $nets]

        # Read the multiplicity and the fingers as whole numbers
        set counts [dict create m 1]
        foreach name {m ng nf} {
            if {![dict exists $parameters $name]} {
                continue
            }
            set given [dict get $parameters $name]
            if {[catch {spice_number $given} value] || $value < 1 || $value != round($value)} {
                error "$path line $number: cannot read $name=$given of a $model device as a whole number of 1 or more"
            }
            dict set counts $name [expr {round($value)}]
        }
        set fingers 1
        if {$kind eq "mos"} {
            if {[dict exists $counts ng] && [dict exists $counts nf] && [dict get $counts ng] != [dict get $counts nf]} {
                error "$path line $number: a $model device with ng=[dict get $counts ng] and nf=[dict get $counts nf] has two finger counts"
            }
            foreach name {nf ng} {
                if {[dict exists $counts $name]} {
                    set fingers [dict get $counts $name]
                }
            }
        }

        # Take sizes in um, each MOS unit with its own finger's share of the width
        if {$kind in {resistor mos}} {
            foreach name {w l} {
                if {![dict exists $parameters $name]} {
                    error "$path line $number: a $model device needs $name=, and the line has none"
                }
                if {[catch {spice_number [dict get $parameters $name]} value] || $value <= 0} {
                    error "$path line $number: cannot read $name=[dict get $parameters $name] of a $model device"
                }
                dict set device $name [expr {$value * 1e6}]
            }
            dict set device w [expr {[dict get $device w] / $fingers}]
        }

        # Enter one device for each unit, as Magic extracts every finger as a device of its own
        for {set unit 0} {$unit < [dict get $counts m] * $fingers} {incr unit} {
            lappend devices $device
        }
    }
    if {!$found} {
        error "$path: no subcircuit named $cell"
    }
    return $devices
}

# Read a flat Magic layout file into its technology, scale, rectangles and triangles
proc checker::read_layout {path} {
    set text [slurp $path layout]
    if {![string match "magic\n*" $text]} {
        error "$path: not a Magic layout file"
    }
    if {![regexp -line {^<< end >>$} $text]} {
        set empty [expr {[regexp -line {^(rect|tri) } $text] ? "" : " and holds no shapes"}]
        error "$path: no end line, so the layout file is truncated$empty"
    }
    set tech {}
    set magscale {1 1}
    set rects [dict create]
    set triangles [dict create]
    set section {}
    set paint 0
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[string match "<< * >>" $line]} {
            set section [string range $line 3 end-3]
            set paint [expr {$section ni {labels properties end}}]
            continue
        }

        # Take paint first, as nearly every line is a rectangle
        if {$paint && [scan $line "rect %d %d %d %d%s" x0 y0 x1 y1 extra] == 4} {
            dict lappend rects $section [list $x0 $y0 $x1 $y1]
            continue
        }
        if {$paint && [scan $line "tri %d %d %d %d %s%s" x0 y0 x1 y1 direction extra] == 5} {
            dict lappend triangles $section [list $x0 $y0 $x1 $y1]
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        switch -- $section/[lindex $fields 0] {
            / - /magic - /timestamp - labels/rlabel - labels/flabel - labels/port - properties/string {
            }
            /tech {
                set tech [lindex $fields 1]
            }
            /magscale {
                set magscale [lrange $fields 1 end]
                if {![regexp {^[1-9][0-9]* [1-9][0-9]*$} $magscale]} {
                    error "$path line $number: cannot read the scale in '$line'"
                }
            }
            default {
                if {[lindex $fields 0] eq "use"} {
                    error "$path line $number: the layout holds instances, and the checker needs a flat cell"
                }
                if {[llength $fields]} {
                    error "$path: unparsed line $number '$line'"
                }
            }
        }
    }
    return [dict create tech $tech magscale $magscale rects $rects triangles $triangles]
}

# Read the rectangles of a flat Magic layout file, layer by layer, in units of scale um.
# When every coordinate is even, Magic writes the file in lambda with no magscale
# line, so the file's unit is taken from magscale and the kit's lambda.
proc checker::read_mag {path scale} {
    variable lambda
    set layout [read_layout $path]
    set tech [dict get $layout tech]
    if {![dict exists $lambda $tech]} {
        error "$path: the layout is for the technology '$tech', and the checker reads [join [dict keys $lambda] {, }] only"
    }

    # Bring every coordinate to the extraction's unit
    lassign [dict get $layout magscale] numerator denominator
    set ratio [expr {double($numerator) / $denominator * [dict get $lambda $tech] / $scale}]
    set factor [expr {round($ratio)}]
    if {$factor < 1 || abs($ratio - $factor) > 1e-6} {
        error "$path: a layout unit of [expr {double($numerator) / $denominator}] lambda is [format %g $ratio] extraction units of $scale um, not a whole number"
    }
    set rects [dict get $layout rects]
    if {$factor != 1} {
        dict for {layer list} $rects {
            dict set rects $layer [lmap rect $list {lmap value $rect {expr {$value * $factor}}}]
        }
    }
    return $rects
}

# Lines of a Magic tech file with its included files in place
proc checker::tech_lines {path} {
    set lines {}
    foreach line [split [slurp $path "Magic tech"] \n] {
        if {![regexp {^\s*include\s+(\S+)} $line -> name]} {
            lappend lines $line
            continue
        }
        set folder [file dirname $path]
        set included {}
        foreach candidate [list [file join $folder $name] [file join $folder $name.tech]] {
            if {$included eq "" && [file isfile $candidate]} {
                set included $candidate
            }
        }
        if {$included eq ""} {
            error "$path includes $name, which is not in $folder"
        }
        lappend lines {*}[tech_lines $included]
    }
    return $lines
}

# Layers that an input style of a Magic tech file reads labels from, each with its GDS layer and datatype
proc checker::label_layers {techfile style} {
    set inside 0
    set current {}
    set styles {}
    set names {}
    set numbers [dict create]
    foreach line [tech_lines $techfile] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            cifinput {
                set inside 1
            }
            end {
                set inside 0
                set current {}
            }
            style {
                if {$inside} {
                    set current [lindex $fields 1]
                    lappend styles $current
                }
            }
            labels {
                if {$inside && $current eq $style} {
                    foreach name [split [lindex $fields 1] ,] {
                        if {$name ni $names} {
                            lappend names $name
                        }
                    }
                }
            }
            calma {
                if {$inside && $current eq $style} {
                    dict set numbers [lindex $fields 1] [join [lrange $fields 2 3] /]
                }
            }
        }
    }
    if {$style ni $styles} {
        error "$techfile has no GDS input style $style"
    }
    if {![llength $names]} {
        error "the GDS input style $style of $techfile reads labels from no layer"
    }
    return [lmap name $names {expr {[dict exists $numbers $name] ? "$name [dict get $numbers $name]" : $name}}]
}
