# Kit parameters read from the ngspice model files

namespace eval hand {
    variable kit ihp-sg13g2
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable kelvin 273.15
}

# Folder of the kit's ngspice models
proc hand::model_folder {{kit ihp-sg13g2}} {
    if {$kit ne "ihp-sg13g2"} {
        error "model_folder: unknown kit '$kit', the analysis reads ihp-sg13g2 only"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "model_folder: PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) $kit libs.tech ngspice models]
    if {![file isdirectory $folder]} {
        error "model_folder: no model folder at $folder"
    }
    return $folder
}

# Read the lines of one model file, joined where they continue with +
proc hand::model_lines {name} {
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
proc hand::remembered {key script} {
    variable memo
    set full [list [model_folder] {*}$key]
    if {![info exists memo] || ![dict exists $memo $full]} {
        dict set memo $full [uplevel 1 $script]
    }
    return [dict get $memo $full]
}

# Parameters of one block (.model NAME, .subckt NAME or .LIB NAME) as a dict of raw strings
proc hand::block_parameters {file kind name} {
    return [remembered [list block $file $kind $name] [list hand::read_block $file $kind $name]]
}

proc hand::read_block {file kind name} {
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
proc hand::model_value {expression bindings} {
    set text $expression
    dict for {key value} $bindings {
        regsub -all -nocase "\\m$key\\M" $text "($value)" text
    }
    if {[regexp {[A-Za-z_][A-Za-z_]} [regsub -all {[0-9.][eE][-+]?[0-9]} $text {}]]} {
        error "model_value: '$expression' holds a name with no value"
    }
    return [expr "double($text)"]
}

# npn13G2 unit at one hbt corner
proc hand::npn_parameters {{hbt typ}} {
    return [remembered [list npn $hbt] [list hand::read_npn $hbt]]
}

proc hand::read_npn {hbt} {
    set corners {typ hbt_typ wcs hbt_wcs bcs hbt_bcs}
    if {![dict exists $corners $hbt]} {
        error "npn_parameters: unknown hbt corner '$hbt'"
    }
    set scale [block_parameters cornerHBT.lib lib [dict get $corners $hbt]]
    set bindings [dict create nx 1]
    dict for {key value} $scale {
        dict set bindings $key $value
    }
    set model [block_parameters sg13g2_hbt_mod.lib model npn13G2_NX_vbic]
    set result [dict create]
    foreach key {is nf ea xis tnf ver pe me tnom ibei nei} {
        dict set result $key [model_value [dict get $model $key] $bindings]
    }
    return $result
}

# rppd body at one resistor corner
proc hand::rppd_parameters {{res typ}} {
    return [remembered [list rppd $res] [list hand::read_rppd $res]]
}

proc hand::read_rppd {res} {
    set corners {typ res_typ wcs res_wcs bcs res_bcs}
    if {![dict exists $corners $res]} {
        error "rppd_parameters: unknown res corner '$res'"
    }
    set scale [block_parameters cornerRES.lib lib [dict get $corners $res]]
    set sub [block_parameters resistors_mod.lib subckt rppd]
    set model [block_parameters resistors_mod.lib model res_rppd]

    # The subcircuit widens the body before the model adds xw, so take both
    set widening [model_value [dict get $sub weff] {w 0}]
    return [dict create \
        rsh [dict get $scale rsh_rppd] \
        tc1 [model_value [dict get $model tc1] {}] \
        tc2 [model_value [dict get $model tc2] {}] \
        tc1rc [model_value [dict get $model tc1rc] {}] \
        rzspec [model_value [dict get $sub rzspec] {}] \
        xw [expr {$widening + [model_value [dict get $model xw] {}] * 1e-6}] \
        smm_rsh [expr {[model_value [dict get $model smm_rsh] {}] / 100.0}] \
        smm_w [model_value [dict get $model smm_w] {}] \
        smm_l [model_value [dict get $model smm_l] {}]]
}

# MOS mismatch coefficients, per device, in V um and um
proc hand::mos_mismatch {type} {
    if {$type ni {nmos pmos}} {
        error "mos_mismatch: unknown device type '$type'"
    }
    set lines [model_lines sg13g2_moslv_mismatch.lib]
    set values [dict create]
    foreach key {delvto factuo} {
        set found 0
        foreach line $lines {
            if {[regexp "sg13g2_lv_${type}_${key}_mm\\s*=\\s*(\\S+)" $line -> value]} {
                dict set values $key $value
                set found 1
            }
        }
        if {!$found} {
            error "mos_mismatch: no $key for $type"
        }
    }
    return [dict create avt [dict get $values delvto] abeta [dict get $values factuo]]
}

# Relative sigma of one npn13G2 unit's area, from the kit's mismatch model
proc hand::npn_area_sigma {} {
    foreach line [model_lines sg13g2_hbt_mod_mismatch.lib] {
        if {[regexp {qarea\s*=\s*'agauss\(1,\s*([0-9.eE+-]+)} $line -> sigma]} {
            return $sigma
        }
    }
    error "npn_area_sigma: no qarea mismatch in sg13g2_hbt_mod_mismatch.lib"
}

# Capacitance per area of cap_cmim at one cap corner, in F/um2
proc hand::cmim_density {{cap typ}} {
    set corners {typ cap_typ wcs cap_wcs bcs cap_bcs}
    if {![dict exists $corners $cap]} {
        error "cmim_density: unknown cap corner '$cap'"
    }
    set block [block_parameters cornerCAP.lib lib [dict get $corners $cap]]
    return [model_value [dict get $block cap_carea] {}]
}
