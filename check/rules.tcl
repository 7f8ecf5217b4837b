# Rule measurements for the layout checker

namespace eval rules {
    # Magic writes the cell's paint here for a moment, then the folder is removed
    variable scratch {}

    # Nearest neighbours are searched up to this many rule spaces away
    variable horizon 10

    # Magic types that carry each metal, contacts and vias included
    variable metal_types {
        metal1 {metal1 rmetal1 via1 polycont ndiffc pdiffc nsubdiffcont psubdiffcont
                ndiodecont pdiodecont schottkycont nemitterc ntapdiffcont ptapdiffcont
                varcontact hvndiffc hvpdiffc hvnsubdiffcont hvpsubdiffcont hvntapdiffcont
                hvptapdiffcont hvnemitterc}
        metal2 {metal2 rmetal2 via1 via2}
        metal3 {metal3 rmetal3 via2 via3}
        metal4 {metal4 rmetal4 via3 via4}
        metal5 {metal5 rm5 via4 via5}
        metal7 {metal7 rm7 via6}
    }
    variable layer_names {
        metal1 Metal1 metal2 Metal2 metal3 Metal3 metal4 Metal4 metal5 Metal5 metal7 TopMetal2
    }

    # N+ active as the kit's deck sees it (Activ without pSD and without nSD block).
    # The npn13G2 emitter types sit under the nSD block inside the p base, so they are left out.
    variable nplus_types {
        ndiff ndiffc nmos hvndiff hvndiffc hvnmos hvnmosesd hvndiffres ndiode ndiodecont
        nsubdiff nsubdiffcont ntapdiff ntapdiffcont hvnsubdiff hvnsubdiffcont
        hvntapdiff hvntapdiffcont
    }
    variable well_types {nwell}

    # Substrate ties: p+ diffusion on the substrate, counted only where it holds a contact
    variable tie_types {
        psubdiff psubdiffcont ptapdiff ptapdiffcont hvpsubdiff hvpsubdiffcont
        hvptapdiff hvptapdiffcont
    }
    variable tie_contacts {psubdiffcont ptapdiffcont hvpsubdiffcont hvptapdiffcont}

    # Types that the measurements read past
    variable other_types {
        checkpaint dnwell digisub pwell pblock obswell pbase nbase pmos hvpmos hvpmosesd
        varactor pvaractor sealcont difffill pdiff pbasec nemitter gemitterc hvnemitter
        hvpdiff obsactive poly obspoly polyfill npolyres ppolyres xpolyres isodiffres
        hvisodiffres pdiode schottky obsm1 m1fill iprobe diffprobe sealvia1 obsm2 m2fill
        sealvia2 obsm3 m3fill sealvia3 obsm4 m4fill sealvia4 obsm5 m5fill sealvia5
        mimcap mimcapcontact metal6 rm6 obsm6 m6fill sealvia6 obsm7 m7fill
        pillar solder seal glass fillblock thruvia inductor comment
        fence magnet rotate error_p error_s error_ps
    }

    # Wide-metal spacing rules: layer, width, parallel run, space (um)
    variable wide_rules {
        M1.e   {metal1 0.3 1.0 0.22}
        M1.f   {metal1 10.0 10.0 0.6}
        M2.e   {metal2 0.39 1.0 0.24}
        M2.f   {metal2 10.0 10.0 0.6}
        M3.e   {metal3 0.39 1.0 0.24}
        M3.f   {metal3 10.0 10.0 0.6}
        M4.e   {metal4 0.39 1.0 0.24}
        M4.f   {metal4 10.0 10.0 0.6}
        M5.e   {metal5 0.39 1.0 0.24}
        M5.f   {metal5 10.0 10.0 0.6}
        TM2.bR {metal7 5.0 50.0 5.0}
    }
}

# Cell loaded for editing
proc rules::current_cell {} {
    set cell [::magic::cellname list self]
    if {$cell eq "" || $cell eq "(UNNAMED)"} {
        error "rules: no cell is loaded in Magic"
    }
    return $cell
}

proc rules::scratch_folder {} {
    variable scratch
    if {$scratch ne ""} {
        return [file join $scratch rules_[pid]]
    }
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    return [file join $base bedtrim_rules_[pid]]
}

# Read the edit cell's paint as rectangles, with the size of one unit in um
proc rules::tiles {} {
    variable metal_types
    variable nplus_types
    variable well_types
    variable tie_types
    variable other_types
    set cell [current_cell]

    # Save from inside the folder, because a path given to save renames the cell.
    # Put the cell's own path back afterwards, so that later writes do not follow it.
    set folder [scratch_folder]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    set own_path [::magic::cellname list filepath $cell]
    try {
        cd $folder
        ::magic::save $cell
    } finally {
        cd $here
        ::magic::cellname filepath $cell $own_path
    }
    set path [file join $folder $cell.mag]
    if {![file readable $path]} {
        file delete -force $folder
        error "rules: Magic wrote no paint file for cell $cell"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    file delete -force $folder

    # Collect every type that a measurement or the known list names
    set known [concat $nplus_types $well_types $tie_types $other_types]
    dict for {layer types} $metal_types {
        lappend known {*}$types
    }

    # Parse the paint sections
    set types [dict create]
    set magscale {1 1}
    set section {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^use\s} $line]} {
            error "rules: cell $cell holds instances, flatten it before measuring"
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        switch -- $section {
            "" {
                if {[regexp {^tech\s+(\S+)} $line -> tech] && $tech ne "ihp-sg13g2"} {
                    error "rules: cell $cell is in technology $tech, the measurements know ihp-sg13g2 only"
                }
                if {[regexp {^magscale\s+(\d+)\s+(\d+)$} $line -> numerator denominator]} {
                    set magscale [list $numerator $denominator]
                } elseif {![regexp {^(magic|tech|timestamp)\M} $line]} {
                    error "rules: unparsed line $number of cell $cell: $line"
                }
                continue
            }
            labels - properties - end {
                continue
            }
        }
        if {$section ni $known} {
            error "rules: cell $cell holds Magic type '$section', which the measurements do not classify"
        }
        set fields [split [regsub -all {\s+} $line " "]]
        set kind [lindex $fields 0]
        set corners [lrange $fields 1 4]
        set valid [expr {[llength $corners] == 4}]
        foreach value $corners {
            if {![string is integer -strict $value]} {
                set valid 0
            }
        }
        if {$kind eq "rect" && [llength $fields] == 5 && $valid} {
            dict lappend types $section $corners
        } elseif {$kind eq "tri" && [llength $fields] == 6 && $valid} {
            dict lappend types $section:tri $corners
        } else {
            error "rules: unparsed line $number of cell $cell: $line"
        }
    }

    # Refuse a cell without paint
    set shapes 0
    dict for {type rects} $types {
        if {$type ne "checkpaint"} {
            incr shapes [llength $rects]
        }
    }
    if {!$shapes} {
        error "rules: cell $cell holds no shapes"
    }

    # Magic writes lambda, or a fraction of it given by magscale, so find lambda in um
    set internal [::magic::cif scale out]
    lassign [::magic::tech lambda] lambda_units internal_units
    lassign $magscale numerator denominator
    foreach value [list $internal $lambda_units $internal_units $numerator $denominator] {
        if {![string is double -strict $value] || $value <= 0} {
            error "rules: cannot find the scale of cell $cell (cif scale out '$internal', tech lambda '$lambda_units $internal_units', magscale '$magscale')"
        }
    }
    set scale [expr {$internal * $internal_units / $lambda_units * $numerator / $denominator}]
    return [dict create cell $cell scale [expr {round($scale * 1e7) / 1e7}] types $types]
}

# Rectangles of a set of types; a triangle counts as its bounding box when asked
proc rules::rects_of {geometry types {triangles 1}} {
    set rects {}
    set paint [dict get $geometry types]
    foreach type $types {
        if {[dict exists $paint $type]} {
            lappend rects {*}[dict get $paint $type]
        }
        if {$triangles && [dict exists $paint $type:tri]} {
            lappend rects {*}[dict get $paint $type:tri]
        }
    }
    return $rects
}

# Count the triangles among a set of types
proc rules::triangles_of {geometry types} {
    set count 0
    foreach type $types {
        if {[dict exists $geometry types $type:tri]} {
            incr count [llength [dict get $geometry types $type:tri]]
        }
    }
    return $count
}

# Merge spans {x0 x1} into a sorted list x0 x1 x0 x1 ...
proc rules::merge_spans {spans} {
    set merged {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span a b
        if {[llength $merged] && $a <= [lindex $merged end]} {
            if {$b > [lindex $merged end]} {
                lset merged end $b
            }
        } else {
            lappend merged $a $b
        }
    }
    return $merged
}

proc rules::intersect_spans {first second} {
    set result {}
    set i 0
    set j 0
    set n [llength $first]
    set m [llength $second]
    while {$i < $n && $j < $m} {
        set a [expr {max([lindex $first $i], [lindex $second $j])}]
        set b [expr {min([lindex $first $i+1], [lindex $second $j+1])}]
        if {$b > $a} {
            lappend result $a $b
        }
        if {[lindex $first $i+1] < [lindex $second $j+1]} {
            incr i 2
        } else {
            incr j 2
        }
    }
    return $result
}

proc rules::subtract_spans {first second} {
    set result {}
    foreach {a b} $first {
        set start $a
        foreach {c d} $second {
            if {$d <= $start || $c >= $b} {
                continue
            }
            if {$c > $start} {
                lappend result $start $c
            }
            set start [expr {max($start, $d)}]
        }
        if {$start < $b} {
            lappend result $start $b
        }
    }
    return $result
}

# Append a band, joining it to the previous one when they match
proc rules::add_band {bandsVar y0 y1 spans} {
    upvar 1 $bandsVar bands
    if {[llength $bands] && [lindex $bands end 1] == $y0 && [lindex $bands end 2] eq $spans} {
        lset bands end 1 $y1
    } else {
        lappend bands [list $y0 $y1 $spans]
    }
}

# Merge rectangles into horizontal bands {y0 y1 {x0 x1 ...}}
proc rules::bands {rects} {
    set starts [dict create]
    set stops [dict create]
    set spans [dict create]
    set ys {}
    set index 0
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x1 <= $x0 || $y1 <= $y0} {
            continue
        }
        dict lappend starts $y0 $index
        dict lappend stops $y1 $index
        dict set spans $index [list $x0 $x1]
        lappend ys $y0 $y1
        incr index
    }
    set ys [lsort -integer -unique $ys]
    set active [dict create]
    set result {}
    set count [llength $ys]
    for {set i 0} {$i < $count - 1} {incr i} {
        set y [lindex $ys $i]
        if {[dict exists $stops $y]} {
            foreach k [dict get $stops $y] {
                dict unset active $k
            }
        }
        if {[dict exists $starts $y]} {
            foreach k [dict get $starts $y] {
                dict set active $k [dict get $spans $k]
            }
        }
        if {[dict size $active]} {
            add_band result $y [lindex $ys $i+1] [merge_spans [dict values $active]]
        }
    }
    return $result
}

proc rules::band_rects {bands} {
    set rects {}
    foreach band $bands {
        lassign $band y0 y1 spans
        foreach {a b} $spans {
            lappend rects [list $a $y0 $b $y1]
        }
    }
    return $rects
}

proc rules::scale_bands {bands factor} {
    set result {}
    foreach band $bands {
        lassign $band y0 y1 spans
        set scaled {}
        foreach value $spans {
            lappend scaled [expr {$value * $factor}]
        }
        lappend result [list [expr {$y0 * $factor}] [expr {$y1 * $factor}] $scaled]
    }
    return $result
}

# Keep the part of a region that squares of side s cover, s an odd number of half units
proc rules::opening {bands s} {
    # Erode each band along x
    set eroded {}
    foreach band $bands {
        lassign $band y0 y1 spans
        set kept {}
        foreach {a b} $spans {
            if {$b - $a > $s} {
                lappend kept $a [expr {$b - $s}]
            }
        }
        if {[llength $kept]} {
            lappend eroded [list $y0 $y1 $kept]
        }
    }
    if {![llength $eroded]} {
        return {}
    }

    # Erode along y: a corner stays where the bands cover the whole square height
    set cuts {}
    foreach band $eroded {
        lassign $band y0 y1
        lappend cuts $y0 $y1 [expr {$y0 - $s}] [expr {$y1 - $s}]
    }
    set cuts [lsort -integer -unique $cuts]
    set corners {}
    set n [llength $eroded]
    set first 0
    for {set j 0} {$j < [llength $cuts] - 1} {incr j} {
        set t [lindex $cuts $j]
        while {$first < $n && [lindex $eroded $first 1] <= $t} {
            incr first
        }
        if {$first >= $n} {
            break
        }
        if {[lindex $eroded $first 0] > $t} {
            continue
        }
        set spans [lindex $eroded $first 2]
        set reach [lindex $eroded $first 1]
        set k $first
        while {$reach < $t + $s + 1 && [llength $spans]} {
            incr k
            if {$k >= $n || [lindex $eroded $k 0] != $reach} {
                set spans {}
                break
            }
            set spans [intersect_spans $spans [lindex $eroded $k 2]]
            set reach [lindex $eroded $k 1]
        }
        if {[llength $spans]} {
            add_band corners $t [lindex $cuts $j+1] $spans
        }
    }

    # Grow the corners back into squares
    set cuts {}
    foreach band $corners {
        lassign $band y0 y1
        lappend cuts $y0 $y1 [expr {$y0 + $s}] [expr {$y1 + $s}]
    }
    set cuts [lsort -integer -unique $cuts]
    set result {}
    set n [llength $corners]
    set first 0
    for {set j 0} {$j < [llength $cuts] - 1} {incr j} {
        set u [lindex $cuts $j]
        while {$first < $n && [lindex $corners $first 1] <= $u - $s} {
            incr first
        }
        set grown {}
        for {set k $first} {$k < $n && [lindex $corners $k 0] <= $u} {incr k} {
            foreach {a b} [lindex $corners $k 2] {
                lappend grown [list $a [expr {$b + $s}]]
            }
        }
        if {[llength $grown]} {
            add_band result $u [lindex $cuts $j+1] [merge_spans $grown]
        }
    }
    return $result
}

# Boundary edges of a banded region, each {position low high}, by the side they face
proc rules::edges {bands} {
    set left {}
    set right {}
    set bottom {}
    set top {}
    set previous {}
    set previous_top {}
    foreach band $bands {
        lassign $band y0 y1 spans
        foreach {a b} $spans {
            lappend left [list $a $y0 $y1]
            lappend right [list $b $y0 $y1]
        }
        if {[llength $previous] && $previous_top == $y0} {
            foreach {a b} [subtract_spans $previous $spans] {
                lappend top [list $y0 $a $b]
            }
            foreach {a b} [subtract_spans $spans $previous] {
                lappend bottom [list $y0 $a $b]
            }
        } else {
            foreach {a b} $previous {
                lappend top [list $previous_top $a $b]
            }
            foreach {a b} $spans {
                lappend bottom [list $y0 $a $b]
            }
        }
        set previous $spans
        set previous_top $y1
    }
    foreach {a b} $previous {
        lappend top [list $previous_top $a $b]
    }
    return [dict create left [join_edges $left] right [join_edges $right] \
                bottom [lsort -integer -index 0 $bottom] top [lsort -integer -index 0 $top]]
}

# Join collinear edges that meet end to end
proc rules::join_edges {edges} {
    set joined {}
    foreach edge [lsort -integer -index 0 [lsort -integer -index 1 $edges]] {
        lassign $edge position low high
        if {[llength $joined] && [lindex $joined end 0] == $position && [lindex $joined end 2] == $low} {
            lset joined end 2 $high
        } else {
            lappend joined $edge
        }
    }
    return $joined
}

# First index whose position is above value, in a list sorted by position
proc rules::first_above {edges value} {
    set low 0
    set high [llength $edges]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $edges $middle 0] <= $value} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Nearest facing edge with enough parallel run, for each wide edge
proc rules::facing {wide others direction run reach} {
    set found {}
    foreach edge $wide {
        lassign $edge position low high
        if {$direction > 0} {
            set k [first_above $others $position]
            set step 1
        } else {
            set k [expr {[first_above $others [expr {$position - 1}]] - 1}]
            set step -1
        }
        for {} {$k >= 0 && $k < [llength $others]} {incr k $step} {
            lassign [lindex $others $k] other other_low other_high
            set space [expr {abs($other - $position)}]
            if {$space > $reach} {
                break
            }
            if {min($high, $other_high) - max($low, $other_low) >= $run} {
                lappend found [list $space $edge [lindex $others $k]]
                break
            }
        }
    }
    return $found
}

# Edge {position low high} back to a box in um
proc rules::edge_box {edge vertical unit} {
    lassign $edge position low high
    if {$vertical} {
        set box [list $position $low $position $high]
    } else {
        set box [list $low $position $high $position]
    }
    set result {}
    foreach value $box {
        lappend result [expr {round($value * $unit * 1e6) / 1e6}]
    }
    return $result
}

proc rules::round_um {value} {
    return [expr {round($value * 1e6) / 1e6}]
}

# Coordinates in internal units to um
proc rules::to_um {values scale} {
    set result {}
    foreach value $values {
        lappend result [round_um [expr {$value * $scale}]]
    }
    return $result
}

# Smallest space beside the wide lines of each metal
proc rules::wide_metal_spacing {args} {
    variable wide_rules
    variable metal_types
    variable layer_names
    variable horizon
    set names [expr {[llength $args] ? $args : [dict keys $wide_rules]}]
    foreach name $names {
        if {![dict exists $wide_rules $name]} {
            error "rules: no wide-metal rule named '$name' (known: [dict keys $wide_rules])"
        }
    }
    set geometry [tiles]
    set scale [dict get $geometry scale]

    # Work in half units, so that a strict width limit falls between grid points
    set unit [expr {$scale / 2.0}]
    set cache [dict create]
    set results [dict create]
    foreach name $names {
        lassign [dict get $wide_rules $name] layer width run space
        set result [dict create rule $name layer [dict get $layer_names $layer] \
                        width $width run $run space $space wide_edges 0 measured 0 \
                        smallest {} margin {} status none at {} neighbour {} lines {} \
                        triangles [triangles_of $geometry [dict get $metal_types $layer]]]
        if {![dict exists $cache $layer]} {
            set bands [scale_bands [bands [rects_of $geometry [dict get $metal_types $layer]]] 2]
            dict set cache $layer [list $bands [edges $bands]]
        }
        lassign [dict get $cache $layer] bands metal_edges
        if {![llength $bands]} {
            dict set result note "no [dict get $layer_names $layer]"
            dict set results $name $result
            continue
        }

        # Find the wide part, wider than the limit by at least one grid step
        set side [expr {2 * (int(floor($width / $scale + 1e-6)) + 1) - 1}]
        set min_run [expr {2 * (int(floor($run / $scale + 1e-6)) + 1)}]
        set reach [expr {2 * int(round($horizon * $space / $scale))}]
        set wide [opening $bands $side]
        if {![llength $wide]} {
            dict set result note "no [dict get $layer_names $layer] line wider than $width um"
            dict set results $name $result
            continue
        }
        set wide_edges [edges $wide]
        set count 0
        foreach key {left right bottom top} {
            incr count [llength [dict get $wide_edges $key]]
        }
        dict set result wide_edges $count

        # Look outward from each side of the wide part
        set found {}
        foreach {own other direction vertical} {
            right left 1 1
            left right -1 1
            top bottom 1 0
            bottom top -1 0
        } {
            foreach hit [facing [dict get $wide_edges $own] [dict get $metal_edges $other] \
                             $direction $min_run $reach] {
                lassign $hit gap edge neighbour
                lappend found [list [round_um [expr {$gap * $unit}]] \
                                   [edge_box $edge $vertical $unit] [edge_box $neighbour $vertical $unit]]
            }
        }
        set found [lsort -real -index 0 $found]
        dict set result measured [llength $found]
        dict set result lines $found
        if {![llength $found]} {
            dict set result status pass
            dict set result note "$count wide edges, no metal within [expr {$horizon * $space}] um of them over a run above $run um"
            dict set results $name $result
            continue
        }
        lassign [lindex $found 0] smallest at neighbour
        set margin [round_um [expr {$smallest - $space}]]
        dict set result smallest $smallest
        dict set result margin $margin
        dict set result at $at
        dict set result neighbour $neighbour
        dict set result status [expr {$margin >= 0 ? "pass" : "fail"}]
        dict set results $name $result
    }
    return $results
}

# Label the joined pieces of a banded region, and return one label a piece of each band
proc rules::pieces {bands} {
    set parent [dict create]
    set labels {}
    set next 0
    set previous {}
    set previous_top {}
    foreach band $bands {
        lassign $band y0 y1 spans
        set own {}
        foreach {a b} $spans {
            dict set parent $next $next
            lappend own $next
            incr next
        }
        if {[llength $previous] && $previous_top == $y0} {
            set previous_spans [lindex $previous 0]
            set previous_labels [lindex $previous 1]
            foreach {a b} $spans label $own {
                foreach {c d} $previous_spans other $previous_labels {
                    if {min($b, $d) > max($a, $c)} {
                        set root_a [find_root parent $label]
                        set root_b [find_root parent $other]
                        if {$root_a != $root_b} {
                            dict set parent $root_a $root_b
                        }
                    }
                }
            }
        }
        lappend labels $own
        set previous [list $spans $own]
        set previous_top $y1
    }
    set result {}
    foreach own $labels {
        set roots {}
        foreach label $own {
            lappend roots [find_root parent $label]
        }
        lappend result $roots
    }
    return $result
}

proc rules::find_root {parentVar label} {
    upvar 1 $parentVar parent
    while {[dict get $parent $label] != $label} {
        set label [dict get $parent $label]
    }
    return $label
}

# Ties: pieces of p+ substrate diffusion that hold a contact
proc rules::ties {geometry} {
    variable tie_types
    variable tie_contacts

    # Leave triangles out, so that a tie is never larger than drawn
    set bands [bands [rects_of $geometry $tie_types 0]]
    set roots [pieces $bands]
    set tied [dict create]
    foreach contact [rects_of $geometry $tie_contacts 0] {
        lassign $contact x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2.0}]
        set y [expr {($y0 + $y1) / 2.0}]
        foreach band $bands own $roots {
            lassign $band b0 b1 spans
            if {$y < $b0 || $y > $b1} {
                continue
            }
            foreach {a b} $spans root $own {
                if {$x >= $a && $x <= $b} {
                    dict set tied $root 1
                }
            }
        }
    }
    set rects {}
    foreach band $bands own $roots {
        lassign $band y0 y1 spans
        foreach {a b} $spans root $own {
            if {[dict exists $tied $root]} {
                lappend rects [list $a $y0 $b $y1]
            }
        }
    }
    return [band_rects [bands $rects]]
}

# Cut holes out of a rectangle
proc rules::subtract_rects {rect holes} {
    set pieces [list $rect]
    foreach hole $holes {
        lassign $hole h0 k0 h1 k1
        set kept {}
        foreach piece $pieces {
            lassign $piece x0 y0 x1 y1
            if {$h1 <= $x0 || $h0 >= $x1 || $k1 <= $y0 || $k0 >= $y1} {
                lappend kept $piece
                continue
            }
            if {$k0 > $y0} {
                lappend kept [list $x0 $y0 $x1 $k0]
            }
            if {$k1 < $y1} {
                lappend kept [list $x0 $k1 $x1 $y1]
            }
            set ya [expr {max($y0, $k0)}]
            set yb [expr {min($y1, $k1)}]
            if {$h0 > $x0} {
                lappend kept [list $x0 $ya $h0 $yb]
            }
            if {$h1 < $x1} {
                lappend kept [list $h1 $ya $x1 $yb]
            }
        }
        set pieces $kept
    }
    return $pieces
}

proc rules::point_distance {x y rect} {
    lassign $rect x0 y0 x1 y1
    set dx [expr {max($x0 - $x, 0, $x - $x1)}]
    set dy [expr {max($y0 - $y, 0, $y - $y1)}]
    return [expr {hypot($dx, $dy)}]
}

# Largest distance from a point of the rectangle to the nearest tie, by branch and bound
proc rules::farthest_point {rect ties} {
    lassign $rect x0 y0 x1 y1
    set corners [list [list $x0 $y0] [list $x1 $y0] [list $x0 $y1] [list $x1 $y1]]

    # Keep only the ties that can be nearest somewhere in the rectangle
    set bound Inf
    foreach tie $ties {
        set far 0.0
        foreach corner $corners {
            set far [expr {max($far, [point_distance {*}$corner $tie])}]
        }
        set bound [expr {min($bound, $far)}]
    }
    set candidates {}
    foreach tie $ties {
        lassign $tie t0 u0 t1 u1
        set dx [expr {max($t0 - $x1, 0, $x0 - $t1)}]
        set dy [expr {max($u0 - $y1, 0, $y0 - $u1)}]
        if {hypot($dx, $dy) <= $bound} {
            lappend candidates $tie
        }
    }

    set best -1.0
    set best_point {}
    set best_tie {}
    set stack [list $rect]
    while {[llength $stack]} {
        set piece [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        lassign $piece x0 y0 x1 y1
        set upper Inf
        set far_corner {}
        foreach tie $candidates {
            set far 0.0
            foreach corner [list [list $x0 $y0] [list $x1 $y0] [list $x0 $y1] [list $x1 $y1]] {
                set far [expr {max($far, [point_distance {*}$corner $tie])}]
            }
            set upper [expr {min($upper, $far)}]
        }
        foreach corner [list [list $x0 $y0] [list $x1 $y0] [list $x0 $y1] [list $x1 $y1]] {
            set near Inf
            set near_tie {}
            foreach tie $candidates {
                set distance [point_distance {*}$corner $tie]
                if {$distance < $near} {
                    set near $distance
                    set near_tie $tie
                }
            }
            if {$near > $best} {
                set best $near
                set best_point $corner
                set best_tie $near_tie
            }
        }
        if {$upper <= $best + 0.01 || max($x1 - $x0, $y1 - $y0) < 0.01} {
            continue
        }
        if {$x1 - $x0 >= $y1 - $y0} {
            set xm [expr {($x0 + $x1) / 2.0}]
            lappend stack [list $x0 $y0 $xm $y1] [list $xm $y0 $x1 $y1]
        } else {
            set ym [expr {($y0 + $y1) / 2.0}]
            lappend stack [list $x0 $y0 $x1 $ym] [list $x0 $ym $x1 $y1]
        }
    }
    return [list $best $best_point $best_tie]
}

# LU.b: farthest N+ outside an n-well from its nearest substrate tie
proc rules::lu_b {{limit 20.0}} {
    variable nplus_types
    variable tie_types
    variable well_types
    if {![string is double -strict $limit] || $limit <= 0} {
        error "rules: LU.b limit must be a distance in um above zero, not '$limit'"
    }
    set geometry [tiles]
    set scale [dict get $geometry scale]
    set result [dict create rule LU.b limit $limit distance {} margin {} status none \
                    at {} area {} tie {} areas 0 ties 0 \
                    triangles [triangles_of $geometry [concat $nplus_types $tie_types]]]

    # N+ areas outside every n-well
    set wells [rects_of $geometry $well_types 0]
    set areas {}
    foreach rect [band_rects [bands [rects_of $geometry $nplus_types]]] {
        lappend areas {*}[subtract_rects $rect $wells]
    }
    set ties [ties $geometry]
    dict set result areas [llength $areas]
    dict set result ties [llength $ties]
    if {![llength $areas]} {
        dict set result note "no N+ area outside an n-well"
        return $result
    }
    if {![llength $ties]} {
        dict set result status fail
        dict set result note "N+ areas but no substrate tie with a contact"
        return $result
    }

    # Keep the worst point over all areas
    set worst -1.0
    foreach area $areas {
        lassign [farthest_point $area $ties] distance point tie
        if {$distance > $worst} {
            set worst $distance
            set worst_point $point
            set worst_tie $tie
            set worst_area $area
        }
    }
    set distance [round_um [expr {$worst * $scale}]]
    set margin [round_um [expr {$limit - $distance}]]
    dict set result distance $distance
    dict set result margin $margin
    dict set result at [to_um $worst_point $scale]
    dict set result area [to_um $worst_area $scale]
    dict set result tie [to_um $worst_tie $scale]
    dict set result status [expr {$margin >= 0 ? "pass" : "fail"}]
    return $result
}

# Flatten a cell into a scratch cell, measure it, and return every result
proc rules::measure {cell {limit 20.0}} {
    if {$cell eq "" || $cell ni [::magic::cellname list allcells]} {
        error "rules: no cell named '$cell' is in Magic's database"
    }
    set previous [::magic::cellname list self]
    set flat rules_flat_$cell
    if {$flat in [::magic::cellname list allcells]} {
        ::magic::cellname delete $flat
    }
    ::magic::load $cell
    ::magic::flatten $flat
    ::magic::load $flat
    try {
        set lu [lu_b $limit]
        set wide [wide_metal_spacing]
    } on error message {
        error [string map [list $flat $cell] $message]
    } finally {
        if {$previous ni {"" "(UNNAMED)"} && $previous in [::magic::cellname list allcells]} {
            ::magic::load $previous
        } else {
            ::magic::load $cell
        }
        catch {::magic::cellname delete $flat}
    }
    set pass [expr {[dict get $lu status] ne "fail"}]
    dict for {name result} $wide {
        if {[dict get $result status] eq "fail"} {
            set pass 0
        }
    }
    return [dict create cell $cell lu_b $lu wide $wide pass $pass]
}

# Print the margins of a cell and return 1 when none is negative
proc rules::report {cell {limit 20.0} {out stdout}} {
    puts $out "rules: measuring $cell"
    if {[catch {measure $cell $limit} results]} {
        puts $out "rules: $cell FAIL, $results"
        return 0
    }

    # LU.b
    set lu [dict get $results lu_b]
    set verdict [expr {[dict get $lu status] eq "fail" ? "FAIL" : "pass"}]
    if {[dict get $lu distance] eq ""} {
        puts $out [format "  %-7s %s, %s" LU.b [dict get $lu note] $verdict]
    } else {
        puts $out [format "  %-7s N+ at (%s) is %.3f um from a tie, limit %g um, margin %.3f um, %s" \
                  LU.b [join [dict get $lu at] ", "] [dict get $lu distance] \
                  [dict get $lu limit] [dict get $lu margin] $verdict]
    }
    if {[dict get $lu triangles]} {
        puts $out "          [dict get $lu triangles] sloped N+ or tie tiles, N+ taken as its box and ties left out"
    }

    # Wide-metal spacing
    dict for {name result} [dict get $results wide] {
        set verdict [expr {[dict get $result status] eq "fail" ? "FAIL" : "pass"}]
        if {[dict get $result smallest] eq ""} {
            puts $out [format "  %-7s %s, %s" $name [dict get $result note] $verdict]
        } else {
            puts $out [format "  %-7s %s space %.3f um beside a line wider than %g um (%d wide edges), rule %g um, margin %.3f um at (%s), %s" \
                      $name [dict get $result layer] [dict get $result smallest] \
                      [dict get $result width] [dict get $result wide_edges] [dict get $result space] \
                      [dict get $result margin] [join [dict get $result at] ", "] $verdict]
        }
        if {[dict get $result triangles]} {
            puts $out "          [dict get $result triangles] sloped metal tiles taken as their boxes"
        }
    }
    set pass [dict get $results pass]
    puts $out "rules: $cell [expr {$pass ? "pass" : "FAIL"}]"
    return $pass
}
