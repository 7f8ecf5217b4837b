# Rule measurements of the layout checker

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases rules]
set folder [file join $root build rules_cases]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(BEDTRIM_RULE_CASES) $folder
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
source [file join $root check rules.tcl]
source [file join $cases cases.tcl]

# Run one Magic script in batch from the case folder and return its output
proc run_magic {script} {
    global folder magicrc
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc $script </dev/null 2>@1} output]
    cd $here
    return [list $status $output]
}

# Draw the cases afresh, then measure them in a second Magic, with a temporary folder of their own
puts "drawing the rule cases into $folder"
file delete -force $folder
set temporary [file join $root build rules_temporary]
file delete -force $temporary
file mkdir $temporary
set env(TMPDIR) $temporary
lassign [run_magic [file join $cases draw.tcl]] draw_status draw_output
puts "measuring the rule cases"
lassign [run_magic [file join $cases measure.tcl]] measure_status measure_output
set results [dict create]
foreach line [split $measure_output \n] {
    if {[string match "result *" $line] && [llength $line] == 4} {
        lassign $line - name kind value
        dict set results $name [list $kind $value]
    }
}
puts "[dict size $results] results"

# Value of a case, or the text of its error
proc measured {name} {
    global results
    if {![dict exists $results $name]} {
        return [list error "no result for $name"]
    }
    return [dict get $results $name]
}

proc number {value} {
    if {$value eq ""} {
        return {}
    }
    return [format %.3f $value]
}

# Status, smallest space, margin and report of one wide-metal rule
proc wide_result {name rule} {
    lassign [measured $name] kind value
    if {$kind ne "value"} {
        return [list error $value]
    }
    set result [dict get $value wide $rule]
    return [list [dict get $result status] [number [dict get $result smallest]] \
                [number [dict get $result margin]] [lindex [measured report_$name] 1]]
}

# Status, distance, margin and report of LU.b
proc lu_result {name} {
    lassign [measured $name] kind value
    if {$kind ne "value"} {
        return [list error $value]
    }
    set result [dict get $value lu_b]
    return [list [dict get $result status] [number [dict get $result distance]] \
                [number [dict get $result margin]] [lindex [measured report_$name] 1]]
}

test rules-magic-ran {both Magic runs end with a result for every case} {
    set missing {}
    foreach name [dict keys $rule_cases::cases] {
        foreach key [list $name report_$name] {
            if {![dict exists $results $key]} {
                lappend missing $key
            }
        }
    }
    list $draw_status $measure_status $missing
} {0 0 {}}

# Wide-metal spacing, 5 nm short of each rule and exactly at it
foreach {name rule expected what} {
    m1e_short      M1.e   {fail 0.215 -0.005 0} "Metal1 space 5 nm short of 0.22 um fails"
    m1e_exact      M1.e   {pass 0.220 0.000 1}  "Metal1 space of exactly 0.22 um passes"
    m1e_short_y    M1.e   {fail 0.215 -0.005 0} "a short space above a horizontal wide line fails"
    m1f_short      M1.f   {fail 0.595 -0.005 0} "Metal1 space 5 nm short of 0.6 um beside a 10 um line fails"
    m1f_exact      M1.f   {pass 0.600 0.000 1}  "Metal1 space of exactly 0.6 um beside a 10 um line passes"
    m2e_short      M2.e   {fail 0.235 -0.005 0} "Metal2 space 5 nm short of 0.24 um fails"
    m2e_exact      M2.e   {pass 0.240 0.000 1}  "Metal2 space of exactly 0.24 um passes"
    m3e_short      M3.e   {fail 0.235 -0.005 0} "Metal3 space 5 nm short of 0.24 um fails"
    m3e_exact      M3.e   {pass 0.240 0.000 1}  "Metal3 space of exactly 0.24 um passes"
    m4e_short      M4.e   {fail 0.235 -0.005 0} "Metal4 space 5 nm short of 0.24 um fails"
    m4e_exact      M4.e   {pass 0.240 0.000 1}  "Metal4 space of exactly 0.24 um passes"
    m5e_short      M5.e   {fail 0.235 -0.005 0} "Metal5 space 5 nm short of 0.24 um fails"
    m5e_exact      M5.e   {pass 0.240 0.000 1}  "Metal5 space of exactly 0.24 um passes"
    m2f_short      M2.f   {fail 0.595 -0.005 0} "Metal2 space 5 nm short of 0.6 um fails"
    m2f_exact      M2.f   {pass 0.600 0.000 1}  "Metal2 space of exactly 0.6 um passes"
    m3f_short      M3.f   {fail 0.595 -0.005 0} "Metal3 space 5 nm short of 0.6 um fails"
    m3f_exact      M3.f   {pass 0.600 0.000 1}  "Metal3 space of exactly 0.6 um passes"
    m4f_short      M4.f   {fail 0.595 -0.005 0} "Metal4 space 5 nm short of 0.6 um fails"
    m4f_exact      M4.f   {pass 0.600 0.000 1}  "Metal4 space of exactly 0.6 um passes"
    m5f_short      M5.f   {fail 0.595 -0.005 0} "Metal5 space 5 nm short of 0.6 um fails"
    m5f_exact      M5.f   {pass 0.600 0.000 1}  "Metal5 space of exactly 0.6 um passes"
    tm2_short      TM2.bR {fail 4.995 -0.005 0} "TopMetal2 space 5 nm short of 5 um fails"
    tm2_exact      TM2.bR {pass 5.000 0.000 1}  "TopMetal2 space of exactly 5 um passes"
} {
    test rules-$name $what [list wide_result $name $rule] $expected
}

# Width and run limits, at the limit and one grid step past it
foreach {name rule expected what} {
    m1e_width_at   M1.e   {none {} {} 1}        "a Metal1 line of exactly 0.3 um is not wide"
    m1e_width_past M1.e   {fail 0.215 -0.005 0} "a Metal1 line of 0.305 um is wide"
    m1e_run_at     M1.e   {pass {} {} 1}        "a Metal1 run of exactly 1 um does not count"
    m1e_run_past   M1.e   {fail 0.215 -0.005 0} "a Metal1 run of 1.005 um counts"
    m1f_width_at   M1.f   {none {} {} 1}        "a Metal1 line of exactly 10 um is not wide for M1.f"
    m1f_width_past M1.f   {fail 0.595 -0.005 0} "a Metal1 line of 10.005 um is wide for M1.f"
    m1f_run_at     M1.f   {pass {} {} 1}        "a Metal1 run of exactly 10 um does not count for M1.f"
    m1f_run_past   M1.f   {fail 0.595 -0.005 0} "a Metal1 run of 10.005 um counts for M1.f"
    m2e_width_at   M2.e   {none {} {} 1}        "a Metal2 line of exactly 0.39 um is not wide"
    m2e_width_past M2.e   {fail 0.235 -0.005 0} "a Metal2 line of 0.395 um is wide"
    m2e_run_at     M2.e   {pass {} {} 1}        "a Metal2 run of exactly 1 um does not count"
    m2e_run_past   M2.e   {fail 0.235 -0.005 0} "a Metal2 run of 1.005 um counts"
    tm2_width_at   TM2.bR {none {} {} 1}        "a TopMetal2 line of exactly 5 um is not wide"
    tm2_width_past TM2.bR {fail 4.995 -0.005 0} "a TopMetal2 line of 5.005 um is wide"
    tm2_run_at     TM2.bR {pass {} {} 1}        "a TopMetal2 run of exactly 50 um does not count"
    tm2_run_past   TM2.bR {fail 4.995 -0.005 0} "a TopMetal2 run of 50.005 um counts"
} {
    test rules-$name $what [list wide_result $name $rule] $expected
}

# Worst space on either side of the wide line
foreach {name side} {m1e_worst_left 0.000 m1e_worst_right 0.500} {
    test rules-$name "the smaller of two spaces is reported, here on the side at x = $side um" {
        lassign [measured $name] kind value
        set result [dict get $value wide M1.e]
        list [number [dict get $result smallest]] [number [lindex [dict get $result at] 0]]
    } [list 0.215 $side]
}

# LU.b
foreach {name expected what} {
    lub_over        {fail 20.005 -0.005 0} "N+ 20.005 um from a tie fails"
    lub_under       {pass 19.995 0.005 1}  "N+ 19.995 um from a tie passes"
    lub_exact       {pass 20.000 0.000 1}  "N+ exactly 20 um from a tie passes"
    lub_uncontacted {fail 25.000 -5.000 0} "p+ diffusion without a contact is not a tie"
    lub_nwell       {pass 2.000 18.000 1}  "N+ inside an n-well is left out"
    lub_no_tie      {fail {} {} 0}         "N+ with no tie at all fails"
    lub_kit_npn     {pass 15.925 4.075 1}  "the kit's npn13G2 collector is N+, and its own uncontacted ring is no tie"
} {
    test rules-$name $what [list lu_result $name] $expected
}

foreach {name corner} {lub_worst_left {-21.000 0.000} lub_worst_right {21.500 0.000}} {
    test rules-$name "the farther of two N+ areas is reported, here at ($corner)" {
        lassign [measured $name] kind value
        set result [dict get $value lu_b]
        list [dict get $result status] [number [dict get $result distance]] \
            [lmap value [dict get $result at] {number $value}]
    } [list fail 21.000 $corner]
}

# Missing and garbled input
foreach {name pattern what} {
    missing_cell     {*no cell named 'no_such_cell'*} "a cell that does not exist cannot be measured"
    empty_drawn      {*cell empty_drawn holds no shapes*} "an empty cell read from GDS cannot be measured"
    empty_loaded     {*cell rules_empty holds no shapes*} "an empty cell made by load cannot be measured"
    unflattened      {*holds instances*} "LU.b refuses a cell that is not flattened"
    unflattened_wide {*holds instances*} "the spacing measurement refuses a cell that is not flattened"
    limit_negative   {*limit must be a distance*} "a negative LU.b limit is refused"
    limit_text       {*limit must be a distance*} "a LU.b limit that is not a number is refused"
    unknown_rule     {*no wide-metal rule named 'M9.z'*} "an unknown rule name is refused"
} {
    test rules-$name $what {
        lassign [measured $name] kind value
        list $kind [string match $pattern $value]
    } {error 1}
}

foreach name {missing_cell empty_drawn empty_loaded} {
    test rules-report-$name "the report of $name returns 0" {
        measured report_$name
    } {value 0}
}

test rules-limit-default {LU.b takes 20 um when no limit is given} {
    lassign [measured limit_default] kind value
    list [dict get $value limit] [dict get $value status] [number [dict get $value margin]]
} {20.0 fail -0.005}

# Paint that the checker has saved already
test rules-lub_over_file {a saved paint file measures as the cell does} [list lu_result lub_over_file] {fail 20.005 -0.005 0}

test rules-missing-file {a paint file that is not there cannot be measured} {
    lassign [measured missing_file] kind value
    list $kind [string match "rules: no layout file *nothing.mag" $value]
} {error 1}

test rules-scratch {measuring leaves nothing in the scratch folder or in the temporary folder} {
    list [measured scratch_left] [glob -nocomplain -directory $temporary *]
} {{value {}} {}}

test rules-limit-argument {LU.b takes its limit from the argument} {
    lassign [measured limit_tighter] kind value
    list [dict get $value status] [number [dict get $value margin]]
} {pass 0.005}

# Paint files handed over by a stand-in for Magic
namespace eval ::magic {
    variable paint {}
    variable scale 0.005
}
proc ::magic::cellname {args} {
    if {[lindex $args 0] eq "filepath"} {
        return
    }
    return stub
}
proc ::magic::save {name} {
    set handle [open $name.mag w]
    puts -nonewline $handle $::magic::paint
    close $handle
}
proc ::magic::cif {args} {
    return $::magic::scale
}
proc ::magic::tech {args} {
    return {1 2}
}

proc read_paint {text} {
    set ::magic::paint $text
    set rules::scratch [temporaryDirectory]
    if {[catch {rules::tiles} result]} {
        return [list error $result]
    }
    return [list value $result]
}

set good "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 0\n<< metal1 >>\nrect 0 0 100 60\n<< end >>\n"

test rules-paint-good {a clean paint file is read in um} {
    lassign [read_paint $good] kind value
    list $kind [dict get $value scale] [dict get $value types]
} {value 0.005 {metal1 {{0 0 100 60}}}}

foreach {name text pattern what} [list \
    paint-garbled [string map {"rect 0 0 100 60" "rect 0 0 100"} $good] {*unparsed line 6*} \
        "a rectangle with three corners is refused" \
    paint-letters [string map {"rect 0 0 100 60" "rect 0 0 1e2 60"} $good] {*unparsed line 6*} \
        "a coordinate that is not a whole number is refused" \
    paint-unknown [string map {metal1 unobtainium} $good] {*type 'unobtainium'*} \
        "a Magic type that is not classified is refused" \
    paint-tech [string map {ihp-sg13g2 nokit} $good] {*technology nokit*} \
        "a cell of another technology is refused" \
    paint-header [string map {timestamp stamp} $good] {*unparsed line 4*} \
        "an unknown header line is refused" \
    paint-empty "magic\ntech ihp-sg13g2\ntimestamp 0\n<< end >>\n" {*holds no shapes*} \
        "a paint file without shapes is refused" \
    paint-truncated "magic\ntech ihp-sg13g2\n" {*holds no shapes*} \
        "a truncated paint file is refused" \
] {
    test rules-$name $what {
        lassign [read_paint $text] kind value
        list $kind [string match $pattern $value]
    } {error 1}
}

test rules-paint-triangle {a sloped tile is kept apart and counted as its box} {
    lassign [read_paint [string map {"rect 0 0 100 60" "tri 0 0 100 60 se"} $good]] kind value
    list $kind [rules::rects_of $value metal1] [rules::rects_of $value metal1 0] \
        [rules::triangles_of $value metal1]
} {value {{0 0 100 60}} {} 1}

test rules-paint-scale {a cell without a scale from Magic is refused} {
    set ::magic::scale {}
    set result [read_paint $good]
    set ::magic::scale 0.005
    list [lindex $result 0] [string match {*cannot find the scale*} [lindex $result 1]]
} {error 1}

test rules-measure-saved-file {measuring a saved paint file flattens, loads and saves nothing in Magic} {
    set path [file join [temporaryDirectory] saved.mag]
    set handle [open $path w]
    puts -nonewline $handle $good
    close $handle
    set ::magic::calls {}
    rename ::magic::save ::magic::save_stub
    foreach command {flatten load save} {
        proc ::magic::$command {args} [list lappend ::magic::calls $command]
    }
    set result [rules::measure saved {} $path]
    rename ::magic::flatten {}
    rename ::magic::load {}
    rename ::magic::save {}
    rename ::magic::save_stub ::magic::save
    file delete $path
    list [dict get $result pass] [dict get $result lu_b note] $::magic::calls
} {1 {no N+ area outside an n-well} {}}

# Geometry
test rules-opening-l {only the wide leg of an L survives the opening} {
    set bands [rules::scale_bands [rules::bands {{0 0 100 10} {0 0 20 100}}] 2]
    rules::band_rects [rules::scale_bands [rules::opening $bands 31] 0.5]
} {{0.0 0.0 20.0 100.0}}

test rules-opening-step {a step keeps both parts that are wide enough} {
    set bands [rules::scale_bands [rules::bands {{0 0 50 50} {50 0 100 30}}] 2]
    rules::band_rects [rules::scale_bands [rules::opening $bands 59] 0.5]
} {{0.0 0.0 100.0 30.0} {0.0 30.0 50.0 50.0}}

test rules-edges-l {the edges of an L face outward} {
    rules::edges [rules::bands {{0 0 100 10} {0 0 20 100}}]
} {left {{0 0 100}} right {{20 10 100} {100 0 10}} bottom {{0 0 100}} top {{10 20 100} {100 0 20}}}

cleanupTests
