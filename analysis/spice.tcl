# ngspice runs of the core for the hand analysis

namespace eval hand {
    variable bench [file join [file dirname $home] bench analysis]
    variable run_root [file join [file dirname $home] build analysis]

    # Model sections of each corner
    variable model_sections {
        process {tt mos_tt ss mos_ss ff mos_ff fs mos_fs sf mos_sf}
        hbt {typ hbt_typ wcs hbt_wcs bcs hbt_bcs}
        res {typ res_typ wcs res_wcs bcs res_bcs}
    }

    # Bench values that the design does not hold. A TC code switch of 1 ohm or a
    # base tied straight to ground makes the operating point fall back to gmin and
    # source stepping, while 1 kOhm (a few uV at the base current) converges at once.
    variable bench_values {
        gain 1e6
        switch_on 1e3
        switch_off 1e12
    }

    # Widest finger of a MOS device, the models' range
    variable finger_w 10e-6
}

# Run one deck in build/analysis/NAME and return its "name = number" lines as a dict.
# A name printed more than once gets the list of its values in order.
proc hand::spice_run {name deck params {files {}}} {
    variable run_root
    if {![regexp {^[A-Za-z0-9_.-]+$} $name] || $name in {. ..}} {
        error "spice_run: '$name' is not a plain run name"
    }
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "spice_run: ngspice is not on the PATH"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "spice_run: PDK_ROOT is not set"
    }
    set kit_init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $kit_init]} {
        error "spice_run: no kit .spiceinit at $kit_init"
    }

    # Take the deck as text when it has more than one line, else as a path
    if {[string first \n $deck] >= 0} {
        set text $deck
    } else {
        if {![file isfile $deck] || ![file readable $deck]} {
            error "spice_run: no deck at '$deck'"
        }
        set text [read_text $deck]
    }

    # Lay out the run folder
    set folder [file join $run_root $name]
    file delete -force $folder
    file mkdir $folder
    file copy $kit_init [file join $folder .spiceinit]
    set handle [open [file join $folder .spiceinit] a]
    puts $handle "set num_threads=1"
    close $handle
    write_text [file join $folder deck.sp] $text
    write_text [file join $folder params.sp] [spice_params_text $params]
    dict for {file_name content} $files {
        if {[file tail $file_name] ne $file_name} {
            error "spice_run: extra file '$file_name' must be a plain name"
        }
        write_text [file join $folder $file_name] $content
    }

    # Run ngspice in the folder, with one thread
    set saved [dict create]
    foreach {key value} {PDK ihp-sg13g2 OMP_NUM_THREADS 1} {
        if {[info exists ::env($key)]} {
            dict set saved $key $::env($key)
        }
        set ::env($key) $value
    }
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec {*}$ngspice -b deck.sp >& ngspice.out} message]
    } finally {
        cd $here
        foreach key {PDK OMP_NUM_THREADS} {
            if {[dict exists $saved $key]} {
                set ::env($key) [dict get $saved $key]
            } else {
                unset ::env($key)
            }
        }
    }
    set output [read_text [file join $folder ngspice.out]]
    if {$status} {
        error "spice_run: ngspice failed on $name ($message), see [file join $folder ngspice.out]\n[error_lines $output]"
    }
    set errors [error_lines $output]
    if {$errors ne ""} {
        error "spice_run: ngspice reported errors on $name, see [file join $folder ngspice.out]\n$errors"
    }

    # Collect the figures
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "spice_run: figure $key of $name is '$value', not a number"
            }
            dict lappend figures $key $value
        }
    }
    if {![dict size $figures]} {
        error "spice_run: $name printed no figures, see [file join $folder ngspice.out]"
    }
    return $figures
}

# Lines of ngspice output that show a failed run
proc hand::error_lines {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\M|simulation interrupted|simulation\(s\) aborted|checkvalid|no such file|not available|no convergence} $line]} {
            lappend found [string trim $line]
        }
    }
    return [join $found \n]
}

# params.sp: the corner's model sections, then one .param a value
proc hand::spice_params_text {params} {
    variable model_sections
    set lines [list "* Models and values of one run, written by hand::spice_run"]
    if {[dict exists $params corner]} {
        set c [corner [dict get $params corner]]
        set models [model_folder]
        foreach {key file} {process cornerMOSlv.lib hbt cornerHBT.lib res cornerRES.lib} {
            set sections [dict get $model_sections $key]
            set setting [dict get $c $key]
            if {![dict exists $sections $setting]} {
                error "spice_params_text: no model section for $key '$setting'"
            }
            lappend lines ".lib [file join $models $file] [dict get $sections $setting]"
        }
    }
    dict for {key value} $params {
        if {$key eq "corner"} {
            continue
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $key]} {
            error "spice_params_text: '$key' is not a parameter name"
        }
        if {![string is double -strict $value]} {
            error "spice_params_text: parameter $key is '$value', not a number"
        }
        lappend lines ".param $key = $value"
    }
    return "[join $lines \n]\n"
}

# Drawn length of an rppd of width w that has the given value at 27 C, res typ.
# The kit adds a head term (2 rzspec / w) and widens the body by 0.006 um and by xw.
proc hand::rppd_length {value {width {}}} {
    variable design
    if {$width eq {}} {
        set width [dict get $design rppd_w]
    }
    if {![string is double -strict $value] || $value <= 0} {
        error "rppd_length: '$value' is not a positive resistance"
    }
    set p [rppd_parameters typ]
    set head [expr {2.0 * [dict get $p rzspec] / $width}]
    set body_width [expr {$width + 0.006e-6 + [dict get $p xw]}]
    set length [expr {($value - $head) * $body_width / [dict get $p rsh]}]
    if {$length <= 0} {
        error "rppd_length: $value ohm is below the rppd head resistance of $head ohm"
    }
    return $length
}

# npn units and TC code switches of the core, as netlist text.
# Self-heating is off (selft=0). A unit below a microwatt warms by a few mK, and
# with it on, a unit whose base sits at ground starts the operating point on NaN.
proc hand::spice_units {design} {
    set lines [list "* npn units and TC code switches, generated by hand::spice_units"]

    # Q1 at node A
    for {set unit 1} {$unit <= [dict get $design m]} {incr unit} {
        lappend lines "XQ1_$unit a a 0 0 npn13G2 selft=0"
    }

    # Fixed Q2 units at node C
    set fixed [q2_units $design 0]
    for {set unit 1} {$unit <= $fixed} {incr unit} {
        lappend lines "XQ2_$unit c c 0 0 npn13G2 selft=0"
    }

    # Switched groups, base to C when enabled and to ground when not
    set group 0
    foreach size [dict get $design switched] {
        incr group
        for {set unit 1} {$unit <= $size} {incr unit} {
            lappend lines "XS${group}_$unit c bs$group 0 0 npn13G2 selft=0"
        }
        lappend lines "Ron$group bs$group c {code >= $group ? switch_on : switch_off} noisy=0"
        lappend lines "Roff$group bs$group 0 {code >= $group ? switch_off : switch_on} noisy=0"
    }
    return "[join $lines \n]\n"
}

# Parameters of a core run: bench values, device sizes, resistor lengths, corner and code.
# The nodes are started from the hand analysis at temperature start (the corner's by default).
proc hand::spice_core_params {design corner {code {}} {overrides {}} {start {}}} {
    variable bench_values
    set c [corner $corner]
    if {$code eq {}} {
        set code [dict get $design code_default]
    }
    if {$start eq {}} {
        set start [dict get $c temp]
    }
    set guess [core $design $start $corner $code]
    set params [dict create corner $corner vdd [dict get $c vdd] temp_c [dict get $c temp] code $code \
        a_start [dict get $guess vbe1] c_start [dict get $guess vbe2] vref_start [dict get $guess vref]]
    set params [dict merge $params $bench_values]
    foreach key {source_w source_l cascode_w cascode_l rppd_w filter_c} {
        dict set params $key [dict get $design $key]
    }
    foreach key {source cascode} {
        dict set params ${key}_ng [fingers [dict get $design ${key}_w]]
    }
    dict set params filter_r [resistance [dict get $design filter_r] [dict get $c temp] [dict get $c res]]

    # Rest the amplifier at the sources' VSG, and bias the cascodes for the main VSD of the hand analysis
    set amp [amplifier_point $corner $design]
    set point [dict get $amp point]
    set cascode [lindex [cascodes $corner $design $point] 0]
    dict set params vsg_rest [dict get $amp source vgs]
    dict set params vcas [expr {[dict get $point main_vsd] + [dict get $cascode vgs]}]
    foreach key {r1 r2 r3} {
        dict set params $key [dict get $design $key]
        dict set params ${key}_l [rppd_length [dict get $design $key] [dict get $design rppd_w]]
    }

    # The string runs on above the tap to its top, where the output cascode's drain sits
    set above [expr {[dict get $design r3] * [lindex [trim_span $design] 1]}]
    dict set params r3_top_l [rppd_length $above [dict get $design rppd_w]]
    return [dict merge $params $overrides]
}

# Fingers of a MOS device of width w
proc hand::fingers {width} {
    variable finger_w
    return [expr {max(1, int(ceil($width / $finger_w - 1e-9)))}]
}

# Run one of the decks under bench/analysis on the core
proc hand::spice_core {name deck design corner {code {}} {overrides {}} {start {}}} {
    variable bench
    set params [spice_core_params $design $corner $code $overrides $start]
    set files [dict create \
        core.sp [read_text [file join $bench core.sp]] \
        units.sp [spice_units $design]]
    return [spice_run $name [file join $bench $deck] $params $files]
}

# Whole text of a file
proc hand::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Write a file's whole text
proc hand::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
