# Kit parameters read from the ngspice model files

source [file join [file dirname $hand::home] tcl kit.tcl]

namespace eval hand {
    namespace import ::kit::*
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable kelvin 273.15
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
