# Small-signal figures of the lv MOS devices

namespace eval hand {
    variable mos_processes {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}
    variable mos_devices {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    variable mos_keys {vgs id gm gds gmb vth vdss sid sfl ef nfa noise_1hz noise_10hz noise_100khz done}
    variable epsilon0 8.8541878128e-12
}

# Folder of the repository
proc hand::repository {} {
    variable home
    return [file dirname $home]
}

# Refuse anything but a positive number
proc hand::require_positive {caller name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$caller: $name must be a positive number, not '$value'"
    }
}

# Refuse anything but a number of at least zero
proc hand::require_not_negative {caller name value} {
    if {![string is double -strict $value] || $value < 0} {
        error "$caller: $name must be a number of at least 0, not '$value'"
    }
}

# Kit device and corner library of a type and corner
proc hand::mos_setting {caller type corner} {
    variable mos_devices
    variable mos_processes
    if {![dict exists $mos_devices $type]} {
        error "$caller: unknown device type '$type', known are nmos, pmos"
    }
    set c [corner $corner]
    set process [dict get $c process]
    if {![dict exists $mos_processes $process]} {
        error "$caller: corner '$corner' names process '$process', which cornerMOSlv.lib does not hold"
    }
    return [dict create device [dict get $mos_devices $type] library [dict get $mos_processes $process] \
        temp [dict get $c temp] polarity [expr {$type eq "nmos" ? 1 : -1}]]
}

# Run the single-device deck at one point, or read the run already made there
proc hand::mos_run {type w l id vds vsb corner} {
    variable mos_keys
    variable run_root
    set setting [mos_setting mos_run $type $corner]
    set deck [file join [repository] bench analysis mos_point.sp]

    # The deck reads the corner's library, the values and the device from point.inc
    set include [join [list \
        ".lib [file join [model_folder] cornerMOSlv.lib] [dict get $setting library]" \
        ".temp [dict get $setting temp]" \
        ".param w=$w l=$l id=$id vds=$vds vsb=$vsb polarity=[dict get $setting polarity]" \
        ".csparam polarity=[dict get $setting polarity]" \
        ".csparam id=$id" \
        ".subckt device d g s b" \
        "X1 d g s b [dict get $setting device] w=$w l=$l ng=[fingers $w]" \
        ".ends"] \n]
    set name [string map {- m + p} [format {mos_%s_w%g_l%g_i%g_v%g_b%g_%s} $type [expr {$w * 1e6}] \
        [expr {$l * 1e6}] [expr {$id * 1e6}] $vds $vsb $corner]]
    set values [spice_run $name $deck {} [dict create point.inc "$include\n"]]

    # A run that stopped short is not kept, so that the next call runs it again
    set finished [file join $run_root $name finished]
    foreach key $mos_keys {
        if {![dict exists $values $key]} {
            file delete -force $finished
            error "mos_run: the run $name printed no $key, see [file join $run_root $name ngspice.out]"
        }
    }
    if {abs([dict get $values id] / $id - 1.0) > 1e-3} {
        file delete -force $finished
        error "mos_run: the run $name reached [dict get $values id] A, not $id A"
    }
    return $values
}

# Figures of one device: gm, gds, gm/ID, VGS, VDSsat, white and 1/f noise
proc hand::mos {type w l id vds corner {vsb 0.0}} {
    require_positive mos W $w
    require_positive mos L $l
    require_positive mos "the drain current" $id
    require_positive mos VDS $vds
    require_not_negative mos VSB $vsb
    mos_setting mos $type $corner
    set raw [mos_run $type $w $l $id $vds $vsb $corner]
    set gm [dict get $raw gm]
    if {$gm <= 0} {
        error "mos: the run of $type W $w L $l at $id A gave gm $gm"
    }

    # Refer the densities to the gate, the 1/f one at 1 Hz
    return [dict create type $type w $w l $l id $id vds $vds vsb $vsb corner $corner \
        vgs [dict get $raw vgs] vth [dict get $raw vth] vdsat [dict get $raw vdss] \
        gm $gm gds [dict get $raw gds] gmb [dict get $raw gmb] gm_id [expr {$gm / $id}] \
        sid [dict get $raw sid] sfl [dict get $raw sfl] ef [dict get $raw ef] \
        svg_white [expr {[dict get $raw sid] / ($gm * $gm)}] \
        svg_flicker [expr {[dict get $raw sfl] / ($gm * $gm)}] \
        noise_1hz [dict get $raw noise_1hz] noise_10hz [dict get $raw noise_10hz] \
        noise_100khz [dict get $raw noise_100khz]]
}

# Gate-referred noise density of a device at one frequency, in V^2/Hz
proc hand::mos_gate_density {figures frequency} {
    require_positive mos_gate_density "the frequency" $frequency
    return [expr {[dict get $figures svg_white] + [dict get $figures svg_flicker] / pow($frequency, [dict get $figures ef])}]
}

# Compare the op figures with the .noise spectrum of the same run
proc hand::mos_noise_check {figures} {
    set s1 [expr {pow([dict get $figures noise_1hz], 2)}]
    set s10 [expr {pow([dict get $figures noise_10hz], 2)}]
    set s100k [expr {pow([dict get $figures noise_100khz], 2)}]

    # Solve S(f) = white + flicker / f from 1 Hz and 100 kHz
    set flicker [expr {($s1 - $s100k) / (1.0 - 1e-5)}]
    set white [expr {$s100k - $flicker * 1e-5}]
    set exponent [expr {log10(($s1 - $white) / ($s10 - $white))}]
    return [dict create flicker_ratio [expr {$flicker / [dict get $figures sfl]}] \
        white_ratio [expr {$white / [dict get $figures sid]}] exponent $exponent]
}

# Gate-referred 1/f density at 1 Hz from the kit's PSP parameters, number fluctuation only,
# with the inversion level taken from gm/ID and a slope factor of 1.3
proc hand::mos_flicker_kit {type w l corner gm_id} {
    variable charge
    variable epsilon0
    require_positive mos_flicker_kit W $w
    require_positive mos_flicker_kit L $l
    require_positive mos_flicker_kit gm/ID $gm_id
    set setting [mos_setting mos_flicker_kit $type $corner]
    set scale [block_parameters cornerMOSlv.lib lib [dict get $setting library]]
    set model [block_parameters sg13g2_moslv_parm.lib model sg13g2_lv_${type}_psp]
    set bindings [dict create pre_layout 1]
    dict for {key value} $scale {
        dict set bindings $key $value
    }
    foreach key {toxo epsroxo nfalw nfblw nfclw efo lap lvaro lvarl wot lintnoi} {
        set $key [model_value [dict get $model $key] $bindings]
    }

    # Effective length and width as PSP takes them
    set le [expr {$l + $lvaro * (1.0 + $lvarl * 1e-6 / $l) - 2.0 * $lap}]
    set we [expr {$w - 2.0 * $wot}]
    set lred [expr {1.0 / pow(1.0 - 2.0 * $lintnoi / $le, 2)}]
    set area [expr {$le * $we / 1e-12}]
    set nfa [expr {$lred * $nfalw / $area}]
    set nfb [expr {$lred * $nfblw / $area}]
    set nfc [expr {max(0.0, $lred * $nfclw / $area)}]

    # Source charge q from gm n VT / ID = 1 / (1 + q), N1 = Cox n VT / q
    set slope 1.3
    set vt [thermal_voltage [dict get $setting temp]]
    set cox [expr {$epsilon0 * $epsroxo / $toxo}]
    set q [expr {max(1e-6, 1.0 / ($gm_id * $slope * $vt) - 1.0)}]
    set n1 [expr {$cox * $slope * $vt / $charge}]
    set ns [expr {2.0 * $q * $n1}]
    set log_term [expr {log(1.0 + $ns / $n1)}]
    set bracket [expr {($nfa - $nfb * $n1 + $nfc * $n1 * $n1) * $log_term + ($nfb + $nfc * ($ns / 2.0 - $n1)) * $ns}]
    return [expr {$charge * $charge * $vt * $bracket * (1.0 + $q) / (2.0 * $q * $cox * $cox)}]
}
