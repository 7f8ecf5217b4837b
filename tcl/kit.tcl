# Kit folder and model files

namespace eval kit {
    variable name ihp-sg13g2
    namespace export model_folder model_lines remembered block_parameters model_value cmim_density cmim_perimeter
}

# Folder of the kit under PDK_ROOT, or an error that names the caller
proc kit::folder {caller} {
    variable name
    if {![info exists ::env(PDK_ROOT)]} {
        error "$caller: PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) $name]
}

# Folder of the kit's ngspice models
proc kit::model_folder {} {
    set folder [file join [folder model_folder] libs.tech ngspice models]
    if {![file isdirectory $folder]} {
        error "model_folder: no model folder at $folder"
    }
    return $folder
}

# Read the lines of one model file, joined where they continue with +
proc kit::model_lines {name} {
    set path [file join [model_folder] $name]
    if {![file readable $path]} {
        error "model_lines: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        # Drop end-of-line comments before joining, so that a comment cannot swallow the lines after it
        set line [string trim [regsub {;.*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Value of a script, computed once for each kit folder and key
proc kit::remembered {key script} {
    variable memo
    set full [list [model_folder] {*}$key]
    if {![info exists memo] || ![dict exists $memo $full]} {
        dict set memo $full [uplevel 1 $script]
    }
    return [dict get $memo $full]
}

# Parameters of one block (.model NAME, .subckt NAME or .LIB NAME) as a dict of raw strings
proc kit::block_parameters {file kind name} {
    return [remembered [list block $file $kind $name] [list kit::read_block $file $kind $name]]
}

proc kit::read_block {file kind name} {
    set result [dict create]
    set inside 0
    foreach line [model_lines $file] {
        set words [split $line]
        set head [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$head eq ".$kind" && [lindex $words 1] eq $name} {
                set inside 1
            } else {
                continue
            }
        } elseif {$head in {.model .subckt .ends .endl .lib}} {
            break
        }
        # Take every name = value pair
        foreach {- key value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|[^\s']+)} $line] {
            dict set result [string tolower $key] [string trim $value ']
        }
    }
    if {!$inside} {
        error "block_parameters: no .$kind $name in $file"
    }
    return $result
}

# Evaluate a model expression with the given names bound
proc kit::model_value {expression bindings} {
    set text $expression
    dict for {key value} $bindings {
        regsub -all -nocase "\\m$key\\M" $text "($value)" text
    }
    if {[regexp {[A-Za-z_][A-Za-z_]} [regsub -all {[0-9.][eE][-+]?[0-9]} $text {}]]} {
        error "model_value: '$expression' holds a name with no value"
    }
    return [expr "double($text)"]
}

# Capacitance per area of cap_cmim at one cap corner, in F/um2
proc kit::cmim_density {{cap typ}} {
    set corners {typ cap_typ wcs cap_wcs bcs cap_bcs}
    if {![dict exists $corners $cap]} {
        error "cmim_density: unknown cap corner '$cap'"
    }
    set block [block_parameters cornerCAP.lib lib [dict get $corners $cap]]
    return [model_value [dict get $block cap_carea] {}]
}

# Capacitance per edge length of cap_cmim in F/um, as the kit's Magic generator states it.
# The ngspice model's sidewall term (CJSW, 40 aF/um) is a fifth of it and is not used.
proc kit::cmim_perimeter {} {
    return [remembered {cmim perimeter} {kit::read_cmim_perimeter}]
}

proc kit::read_cmim_perimeter {} {
    set path [file join [folder cmim_perimeter] libs.tech magic ihp-sg13g2-cap.tcl]
    if {![file readable $path]} {
        error "cmim_perimeter: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {cap_cmim_defaults \{\} \{\s*return \{[^\n]*\mcperi\s+([0-9.]+)} $text -> femtofarads]} {
        error "cmim_perimeter: no cperi in the cap_cmim defaults of $path"
    }

    # Append the exponent to the text, so that 0.19 fF/um is the same double as 0.19e-15
    return [expr {double("${femtofarads}e-15")}]
}
