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
    return [dict get [spice_batch [list [list $name $deck $params $files]] 1] $name]
}

# Run several decks, at most jobs at a time, and return a dict of run name to figures.
# A run whose folder holds the same inputs and a finished mark is read back, not run again.
proc hand::spice_batch {runs {jobs {}}} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "spice_run: ngspice is not on the PATH"
    }
    if {$jobs eq {}} {
        set jobs [spice_jobs]
    }
    set waiting {}
    set folders [dict create]
    foreach run $runs {
        lassign $run name deck params files
        set folder [spice_prepare $name $deck $params $files]
        dict set folders $name $folder
        if {![file exists [file join $folder finished]]} {
            lappend waiting $name
        }
    }

    # Keep up to jobs runs going, one thread each
    set running [dict create]
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < $jobs} {
            set waiting [lassign $waiting name]
            set folder [dict get $folders $name]
            puts "ngspice: $name"
            exec env PDK=$::kit::name OMP_NUM_THREADS=1 sh -c {cd "$1" && "$2" -b deck.sp > ngspice.out 2>&1; echo $? > status} \
                sh $folder [lindex $ngspice 0] &
            dict set running $name $folder
        }
        after 50
        dict for {name folder} $running {
            if {[file exists [file join $folder status]]} {
                dict unset running $name
            }
        }
    }

    set result [dict create]
    dict for {name folder} $folders {
        dict set result $name [spice_collect $name $folder]
    }
    return $result
}

# Number of ngspice runs at once: BEDTRIM_JOBS, else the machine's processors
proc hand::spice_jobs {} {
    if {[info exists ::env(BEDTRIM_JOBS)]} {
        set jobs $::env(BEDTRIM_JOBS)
    } elseif {[catch {exec nproc} jobs]} {
        set jobs 1
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "spice_jobs: '$jobs' is not a count of runs"
    }
    return $jobs
}

# Lay out the run folder of one deck, keeping a finished run whose inputs are unchanged
proc hand::spice_prepare {name deck params files} {
    variable run_root
    if {![regexp {^[A-Za-z0-9_.-]+$} $name] || $name in {. ..}} {
        error "spice_run: '$name' is not a plain run name"
    }
    set kit_init [file join [kit::folder spice_run] libs.tech ngspice .spiceinit]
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
    dict for {file_name content} $files {
        if {[file tail $file_name] ne $file_name} {
            error "spice_run: extra file '$file_name' must be a plain name"
        }
    }
    set inputs [list $text [spice_params_text $params] $files [read_text $kit_init]]

    set folder [file join $run_root $name]
    set record [file join $folder inputs]
    if {[file exists [file join $folder finished]] && [file readable $record] && [read_text $record] eq $inputs} {
        return $folder
    }
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] "[read_text $kit_init]\nset num_threads=1\n"
    write_text [file join $folder deck.sp] $text
    write_text [file join $folder params.sp] [lindex $inputs 1]
    dict for {file_name content} $files {
        write_text [file join $folder $file_name] $content
    }
    write_text $record $inputs
    return $folder
}

# Figures of a run that has ended, or an error that says why there are none
proc hand::spice_collect {name folder} {
    set log [file join $folder ngspice.out]
    if {![file readable $log]} {
        error "spice_run: ngspice wrote no output for $name in $folder"
    }
    set output [read_text $log]
    set status [string trim [read_text [file join $folder status]]]
    if {$status ne "0"} {
        error "spice_run: ngspice failed on $name (exit status $status), see $log\n[error_lines $output]"
    }
    set errors [error_lines $output]
    if {$errors ne ""} {
        error "spice_run: ngspice reported errors on $name, see $log\n$errors"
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
        error "spice_run: $name printed no figures, see $log"
    }
    write_text [file join $folder finished] ""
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

# Segment counts of the core's resistors as drawn: R1, R2A and R2B, R3 below the code-32 tap,
# and the rest of the string above it
proc hand::segment_counts {design} {
    set unit [dict get [segment $design] ohms]
    set counts [dict create]
    foreach name {r1 r2 r3} {
        if {[dict exists $design ${name}_segments]} {
            dict set counts $name [dict get $design ${name}_segments]
        } else {
            dict set counts $name [expr {max(1, int(round([dict get $design $name] / $unit)))}]
        }
    }
    dict set counts r3_top [lindex [trim_codes $design] 1]
    return $counts
}

# Resistor chains of the core as netlist text, one kit rppd a segment, so that every head is simulated.
# Chains of ten and a hundred keep the text short.
proc hand::spice_chains {design} {
    set lines [list "* rppd segment chains, generated by hand::spice_chains"]
    lappend lines ".subckt segment a b" "XR a b 0 rppd w={rppd_w} l={rppd_l} b=0" ".ends"
    foreach {name part} {segment_10 segment segment_100 segment_10} {
        lappend lines ".subckt $name a b"
        for {set index 1} {$index <= 10} {incr index} {
            set from [expr {$index == 1 ? "a" : "n$index"}]
            set to [expr {$index == 10 ? "b" : "n[expr {$index + 1}]"}]
            lappend lines "X$index $from $to $part"
        }
        lappend lines ".ends"
    }
    dict for {resistor count} [segment_counts $design] {
        lappend lines ".subckt chain_$resistor a b"
        set parts {}
        foreach {size part} {100 segment_100 10 segment_10 1 segment} {
            for {set index 0} {$index < $count / $size} {incr index} {
                lappend parts $part
            }
            set count [expr {$count % $size}]
        }
        set index 0
        foreach part $parts {
            incr index
            set from [expr {$index == 1 ? "a" : "n$index"}]
            set to [expr {$index == [llength $parts] ? "b" : "n[expr {$index + 1}]"}]
            lappend lines "X$index $from $to $part"
        }
        lappend lines ".ends"
    }
    return "[join $lines \n]\n"
}

# npn units and TC code switches of the core, as netlist text. Q1's units take Nx, which scales
# every transport and base current term with the area. Self-heating is off (selft=0). A unit below a microwatt warms by a few mK, and
# with it on, a unit whose base sits at ground starts the operating point on NaN.
proc hand::spice_units {design} {
    set lines [list "* npn units and TC code switches, generated by hand::spice_units"]

    # Q1 at node A
    for {set unit 1} {$unit <= [dict get $design m]} {incr unit} {
        lappend lines "XQ1_$unit a a 0 0 npn13G2 selft=0 Nx={q1_area}"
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
    set area 1.0
    if {[dict exists $design q1_area]} {
        set area [dict get $design q1_area]
    }
    set params [dict create corner $corner vdd [dict get $c vdd] temp_c [dict get $c temp] code $code q1_area $area \
        vos 0.0 leak_a 0.0 \
        a_start [dict get $guess vbe1] c_start [dict get $guess vbe2] vref_start [dict get $guess vref]]
    set params [dict merge $params $bench_values]
    foreach key {source_w source_l cascode_w cascode_l rppd_w filter_c} {
        dict set params $key [dict get $design $key]
    }
    foreach key {source cascode} {
        dict set params ${key}_ng [fingers [dict get $design ${key}_w]]
    }
    dict set params filter_r [resistance [dict get $design filter_r] [dict get $c temp] [dict get $c res] [filter_segment $design]]

    # Rest the amplifier at the sources' VSG, and bias the cascodes for the main VSD of the hand analysis
    set amp [amplifier_point $corner $design]
    set point [dict get $amp point]
    set cascode [lindex [cascodes $corner $design $point] 0]
    dict set params vsg_rest [dict get $amp source vgs]
    dict set params vcas [expr {[dict get $point main_vsd] + [dict get $cascode vgs]}]
    foreach key {r1 r2 r3} {
        dict set params $key [dict get $design $key]
    }
    dict set params rppd_l [dict get $design rppd_l]
    return [dict merge $params $overrides]
}

# Fingers of a MOS device of width w
proc hand::fingers {width} {
    variable finger_w
    return [expr {max(1, int(ceil($width / $finger_w - 1e-9)))}]
}

# Run one of the decks under bench/analysis on the core
proc hand::spice_core {name deck design corner {code {}} {overrides {}} {start {}}} {
    set run [spice_core_run $name $deck $design $corner $code $overrides $start]
    return [dict get [spice_batch [list $run] 1] $name]
}

# One core run as spice_batch takes it
proc hand::spice_core_run {name deck design corner {code {}} {overrides {}} {start {}}} {
    variable bench
    set params [spice_core_params $design $corner $code $overrides $start]
    set files [dict create \
        core.sp [read_text [file join $bench core.sp]] \
        units.sp [spice_units $design] \
        chains.sp [spice_chains $design]]
    return [list $name [file join $bench $deck] $params $files]
}

# The trim of hand::trim_cases run in ngspice: each corner and Q1 area trimmed at 27 C against VTC by
# the engine's rule, then swept. Each case gives its code, TC, peak and Q2's current per unit at 125 C.
proc hand::spice_trim_cases {design vtc {areas {0.9 1.0 1.1}}} {
    variable corners
    set runs {}
    set keys {}
    foreach corner [dict keys $corners] {
        foreach area $areas {
            set case $design
            dict set case q1_area $area
            set name [format {sim_trim_%s_%03d} $corner [expr {int(round($area * 100))}]]
            lappend runs [spice_core_run $name trim.sp $case $corner {} [list vtc $vtc] 27.0]
            lappend keys $name $corner $area
        }
    }
    set results [spice_batch $runs]
    set cases {}
    foreach {name corner area} $keys {
        set figures [dict get $results $name]
        foreach key {code temp vref q2_current} {
            if {![dict exists $figures $key]} {
                error "spice_trim_cases: the run $name printed no $key"
            }
        }
        set code [expr {int([dict get $figures code])}]
        set temps [dict get $figures temp]
        set values [dict get $figures vref]
        if {[llength $temps] != [llength $values] || [llength $temps] < 3} {
            error "spice_trim_cases: the run $name gave [llength $temps] temperatures and [llength $values] values"
        }
        set case $design
        dict set case q1_area $area
        set units [q2_units $case $code]
        lappend cases [dict create corner $corner area $area code $code tc [curve_tc $temps $values] \
            peak [curve_peak $temps $values] q2_unit_hot [expr {[lindex [dict get $figures q2_current] end] / $units}] \
            temps $temps values $values]
    }
    return $cases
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
