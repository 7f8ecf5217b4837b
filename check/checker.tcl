# Layout checker, run in Magic on one built cell

set here [file dirname [file normalize [info script]]]
foreach part {read groups ring cell rules} {
    source [file join $here $part.tcl]
}

# Magic's interpreter has no clock ensemble, so call its millisecond command directly
proc elapsed {start} {
    return [format %.2f [expr {([::tcl::clock::milliseconds] - $start) / 1000.0}]]
}

# Flatten the cell and extract it into the current folder
proc flat_extract {cell gds} {
    if {![file readable $gds]} {
        error "no GDS file $gds"
    }
    foreach stale {checker_flat.mag checker_flat.ext} {
        file delete -force $stale
    }
    ::magic::gds readonly true
    ::magic::gds read $gds
    if {$cell ni [::magic::cellname list allcells]} {
        error "$gds holds no cell named $cell"
    }
    ::magic::load $cell
    ::magic::flatten checker_flat
    ::magic::load checker_flat
    ::magic::save checker_flat
    ::magic::extract all
    foreach made {checker_flat.mag checker_flat.ext} {
        if {![file exists $made]} {
            error "Magic wrote no $made"
        }
    }
}

# Make sure that Magic's lambda is the one that the layout reader takes for the kit
proc check_lambda {} {
    set lambda [expr {round([rules::magic_lambda] * 1e7) / 1e7}]
    set tech [::magic::tech name]
    if {![dict exists $checker::lambda $tech]} {
        error "Magic runs the technology '$tech', and the checker reads [join [dict keys $checker::lambda] {, }] only"
    }
    if {abs($lambda - [dict get $checker::lambda $tech]) > 1e-9} {
        error "Magic gives lambda $lambda um for $tech, and the checker takes [dict get $checker::lambda $tech] um"
    }
}

# Fail a layout of which Magic read no port label, naming the layers that it reads labels from
proc check_ports {gds} {
    ::magic::box values 0 0 0 0
    set first [::magic::port first]
    if {![string is integer -strict $first]} {
        error "Magic gives '$first' as the first port of the flat cell"
    }
    if {$first >= 0} {
        return {}
    }
    set text "no port label was read from $gds, so Magic named every net itself"
    set style [regsub {\(.*\)$} [::magic::cif list istyle] {}]
    if {[catch {checker::label_layers [::magic::tech filename] $style} layers]} {
        return "$text, and the layers that Magic reads labels from cannot be listed ($layers)"
    }
    return "$text. Magic's GDS input style $style reads labels from these layers only: [join $layers {, }]"
}

proc run_checker {cell gds spice report} {
    set start [::tcl::clock::milliseconds]
    set out [open $report w]
    puts $out "$cell: checking $gds against $spice"
    flush $out
    if {[catch {flat_extract $cell $gds; check_lambda; check_ports $gds} message]} {
        puts $out "  FAIL the checker could not run: $message"
        puts $out "$cell: FAIL (1 failure)"
        close $out
        return 1
    }
    set extracted [elapsed $start]
    set failures 0
    if {$message ne ""} {
        puts $out "  FAIL $message"
        incr failures
    }

    set result [checker::check_cell $cell checker_flat.ext checker_flat.mag $spice]
    set lines [dict get $result lines]
    foreach line [lrange $lines 0 end-1] {
        puts $out $line
    }
    incr failures [llength [dict get $result failures]]

    # Rule margins from the saved flat cell
    if {![rules::report checker_flat {} $out checker_flat.mag]} {
        incr failures
    }
    puts $out "  run time [elapsed $start] s, of which $extracted s for reading, flattening and extracting"
    if {$failures} {
        puts $out "$cell: FAIL ($failures failure[expr {$failures == 1 ? "" : "s"}])"
    } else {
        puts $out "$cell: PASS"
    }
    close $out
    return [expr {$failures > 0}]
}

# Magic exits 0 after a script error, so every error must end in an explicit exit 1
set status 1
if {[info exists env(BEDTRIM_MATCHED)]} {
    set checker::centred $env(BEDTRIM_MATCHED)
}
if {[catch {
    set status [run_checker $env(BEDTRIM_CELL) $env(BEDTRIM_GDS) $env(BEDTRIM_SCHEMATIC) $env(BEDTRIM_REPORT)]
} message]} {
    puts stderr "checker: $message"
    set status 1
}
exit $status
