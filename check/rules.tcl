# Rule measurements for the layout checker

foreach part {read layers shapes} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

namespace eval rules {
    namespace import ::shapes::*

    # Folder for Magic to save a cell's paint into for a moment, the current folder when empty
    variable scratch {}

    # Nearest neighbours are searched up to this many rule spaces away
    variable horizon 10

    # LU.b limit on the distance from N+ to a substrate tie (um)
    variable lu_b_limit 20.0

    # The farthest point is found to within one grid step of 5 nm
    variable lu_b_tolerance 0.005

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

# Size of Magic's lambda in um
proc rules::magic_lambda {} {
    set internal [::magic::cif scale out]
    lassign [::magic::tech lambda] lambda_units internal_units
    foreach value [list $internal $lambda_units $internal_units] {
        if {![string is double -strict $value] || $value <= 0} {
            error "cannot find the scale of Magic's lambda (cif scale out '$internal', tech lambda '$lambda_units $internal_units')"
        }
    }
    return [expr {$internal * $internal_units / $lambda_units}]
}

# Read the edit cell's paint, saved for a moment into the scratch folder
proc rules::tiles {} {
    variable scratch
    set cell [::magic::cellname list self]
    if {$cell in {"" "(UNNAMED)"}} {
        error "rules: no cell is loaded in Magic"
    }

    # Save from inside the folder, because a path given to save renames the cell.
    # Put the cell's own path back afterwards, so that later writes do not follow it.
    set folder [file join [expr {$scratch eq "" ? [pwd] : $scratch}] rules_scratch]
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
    try {
        return [paint $cell [file join $folder $cell.mag]]
    } finally {
        file delete -force $folder
    }
}

# Read a cell's paint file as rectangles of each type, with the size of one unit in um
proc rules::paint {cell path} {
    variable nplus_types
    variable well_types
    variable other_types
    if {[catch {checker::read_layout $path} layout]} {
        error "rules: $layout"
    }
    set tech [dict get $layout tech]
    if {![dict exists $checker::lambda $tech]} {
        error "rules: cell $cell is in technology $tech, the measurements know [join [dict keys $checker::lambda] {, }] only"
    }

    # Refuse a type that no measurement classifies, and a cell without paint
    set known [concat $nplus_types $well_types $::layers::tap $other_types {*}[dict values $::layers::metal]]
    set count 0
    foreach kind {rects triangles} {
        dict for {type rects} [dict get $layout $kind] {
            if {$type ni $known} {
                error "rules: cell $cell holds Magic type '$type', which the measurements do not classify"
            }
            if {$type ne "checkpaint"} {
                incr count [llength $rects]
            }
        }
    }
    if {!$count} {
        error "rules: cell $cell holds no shapes"
    }

    # Magic writes lambda, or a fraction of it given by magscale
    lassign [dict get $layout magscale] numerator denominator
    if {[catch {magic_lambda} lambda]} {
        error "rules: $lambda"
    }
    set scale [expr {round($lambda * $numerator / $denominator * 1e7) / 1e7}]
    return [dict create cell $cell scale $scale types [dict get $layout rects] triangles [dict get $layout triangles]]
}

# Rectangles of a set of types, a triangle counting as its bounding box when asked
proc rules::rects_of {geometry types {triangles 1}} {
    set rects [rects_on [dict get $geometry types] $types]
    if {$triangles} {
        lappend rects {*}[rects_on [dict get $geometry triangles] $types]
    }
    return $rects
}

# Count the triangles among a set of types
proc rules::triangles_of {geometry types} {
    return [llength [rects_on [dict get $geometry triangles] $types]]
}

proc rules::scale_bands {bands factor} {
    return [lmap band $bands {
        lassign $band y0 y1 spans
        list [expr {$y0 * $factor}] [expr {$y1 * $factor}] [lmap value $spans {expr {$value * $factor}}]
    }]
}

# Band edges, and the same edges moved by an offset, in order
proc rules::cuts {bands offset} {
    set cuts {}
    foreach band $bands {
        lassign $band y0 y1
        lappend cuts $y0 $y1 [expr {$y0 + $offset}] [expr {$y1 + $offset}]
    }
    return [lsort -integer -unique $cuts]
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
    set cuts [cuts $eroded -$s]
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
    set cuts [cuts $corners $s]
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

# Smallest space beside the wide lines of each metal, for every rule or the named ones
proc rules::wide_metal_spacing {{names {}} {geometry {}}} {
    variable wide_rules
    variable layer_names
    variable horizon
    if {![llength $names]} {
        set names [dict keys $wide_rules]
    }
    foreach name $names {
        if {![dict exists $wide_rules $name]} {
            error "rules: no wide-metal rule named '$name' (known: [dict keys $wide_rules])"
        }
    }
    if {$geometry eq ""} {
        set geometry [tiles]
    }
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
                        triangles [triangles_of $geometry [dict get $::layers::metal $layer]]]
        if {![dict exists $cache $layer]} {
            set bands [scale_bands [bands [rects_of $geometry [dict get $::layers::metal $layer]]] 2]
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

# Ties: pieces of p+ substrate diffusion that hold a contact, triangles left out so that a tie
# is never larger than drawn
proc rules::ties {geometry} {
    lassign [marked_pieces [rects_of $geometry $::layers::tap 0] [rects_of $geometry $::layers::tap_contacts 0]] pieces
    return [band_rects [bands [concat {*}$pieces]]]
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

# Corners of a rectangle
proc rules::corners {rect} {
    lassign $rect x0 y0 x1 y1
    return [list [list $x0 $y0] [list $x1 $y0] [list $x0 $y1] [list $x1 $y1]]
}

# Bound on the distance from any point of a rectangle to its nearest tie, from the corners
proc rules::reach {rect ties} {
    set bound Inf
    foreach tie $ties {
        set far 0.0
        foreach corner [corners $rect] {
            set far [expr {max($far, [point_distance {*}$corner $tie])}]
        }
        set bound [expr {min($bound, $far)}]
    }
    return $bound
}

# Largest distance from a point of the rectangle to the nearest tie, by branch and bound
proc rules::farthest_point {rect ties {floor -1.0} {tolerance 0.01}} {
    lassign $rect x0 y0 x1 y1

    # Keep only the ties that can be nearest somewhere in the rectangle
    set bound [reach $rect $ties]
    set candidates {}
    foreach tie $ties {
        lassign $tie t0 u0 t1 u1
        set dx [expr {max($t0 - $x1, 0, $x0 - $t1)}]
        set dy [expr {max($u0 - $y1, 0, $y0 - $u1)}]
        if {hypot($dx, $dy) <= $bound} {
            lappend candidates $tie
        }
    }

    set best $floor
    set best_point {}
    set best_tie {}
    set stack [list $rect]
    while {[llength $stack]} {
        set piece [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        lassign $piece x0 y0 x1 y1
        set upper [reach $piece $candidates]
        foreach corner [corners $piece] {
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
        if {$upper <= $best + $tolerance || max($x1 - $x0, $y1 - $y0) < $tolerance} {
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
proc rules::lu_b {{limit {}} {geometry {}}} {
    variable lu_b_limit
    variable lu_b_tolerance
    variable nplus_types
    variable well_types
    if {$limit eq ""} {
        set limit $lu_b_limit
    }
    if {![string is double -strict $limit] || $limit <= 0} {
        error "rules: LU.b limit must be a distance in um above zero, not '$limit'"
    }
    if {$geometry eq ""} {
        set geometry [tiles]
    }
    set scale [dict get $geometry scale]
    set result [dict create rule LU.b limit $limit distance {} margin {} status none \
                    at {} area {} tie {} areas 0 ties 0 \
                    triangles [triangles_of $geometry [concat $nplus_types $::layers::tap]]]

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

    # Keep the worst point over all areas. Areas go in order of their bound, and an area whose
    # bound cannot beat the worst so far is left out, because big arrays hold thousands.
    set bounded {}
    foreach area $areas {
        lappend bounded [list [reach $area $ties] $area]
    }
    set worst -1.0
    foreach entry [lsort -real -decreasing -index 0 $bounded] {
        lassign $entry bound area
        if {$bound <= $worst} {
            break
        }
        lassign [farthest_point $area $ties $worst [expr {$lu_b_tolerance / $scale}]] distance point tie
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

# Measure a cell and return every result. The paint comes from the saved file when a path is
# given, or else from Magic, which flattens the cell into a scratch cell when it holds instances.
proc rules::measure {cell {limit {}} {path {}}} {
    if {$path ne ""} {
        set geometry [paint $cell $path]
    } else {
        if {$cell eq "" || $cell ni [::magic::cellname list allcells]} {
            error "rules: no cell named '$cell' is in Magic's database"
        }
        set previous [::magic::cellname list self]
        set flat rules_flat_$cell
        if {$flat in [::magic::cellname list allcells]} {
            ::magic::cellname delete $flat
        }
        ::magic::load $cell
        try {
            if {[llength [::magic::cellname list children $cell]]} {
                ::magic::flatten $flat
                ::magic::load $flat
            }
            set geometry [tiles]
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
    }
    set lu [lu_b $limit $geometry]
    set wide [wide_metal_spacing {} $geometry]
    set pass [expr {[dict get $lu status] ne "fail"}]
    dict for {name result} $wide {
        if {[dict get $result status] eq "fail"} {
            set pass 0
        }
    }
    return [dict create cell $cell lu_b $lu wide $wide pass $pass]
}

# Print the margins of a cell and return 1 when none is negative
proc rules::report {cell {limit {}} {out stdout} {path {}}} {
    puts $out "rules: measuring $cell"
    if {[catch {measure $cell $limit $path} results]} {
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
