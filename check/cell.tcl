# Checks of one extracted cell

namespace eval checker {
    variable lines {}
    variable failures {}

    # Whether the cell's groups are matched and share a common centre
    variable centred 1
}

# Note a figure
proc checker::say {text} {
    variable lines
    lappend lines "  $text"
}

# Note a failure
proc checker::fail {text} {
    variable lines
    variable failures
    lappend lines "  FAIL $text"
    lappend failures $text
}

# Count with its noun
proc checker::count {number noun} {
    return "$number $noun[expr {$number == 1 ? "" : "s"}]"
}

# Format layout units as um
proc checker::um {value scale {digits 3}} {
    return [format %.${digits}f [expr {$value * $scale}]]
}

# Format a point as um
proc checker::at {x y scale} {
    return "([um $x $scale], [um $y $scale]) um"
}

# Run every check on one cell and return its report
proc checker::check_cell {cell ext mag spice} {
    variable lines {}
    variable failures {}
    if {[catch {check_steps $cell $ext $mag $spice} message]} {
        fail "the checker could not run: $message"
    }
    if {[llength $failures]} {
        lappend lines "$cell: FAIL ([count [llength $failures] failure])"
    } else {
        lappend lines "$cell: PASS"
    }
    return [dict create lines $lines failures $failures]
}

# Steps of the check, which stop at the first error they cannot report past
proc checker::check_steps {cell ext mag spice} {
    variable centred
    variable fixed_limit
    variable switched_limit
    variable dummy_net

    # Read the three inputs
    set extraction [read_ext $ext]
    set schematic [read_spice $spice $cell]
    set scale [dict get $extraction scale]
    set layout [read_mag $mag $scale]
    set devices [dict get $extraction devices]
    if {![llength $devices]} {
        fail "the extraction of $cell holds no devices, so there is nothing to check"
        return
    }
    set models [dict create]
    foreach device $devices {
        dict incr models [dict get $device model]
    }
    set counts [lmap {model count} $models {string cat "$count $model"}]
    say "[count [llength $devices] device] ([join $counts {, }]), layout unit [format %g $scale] um, positions are the corners that Magic gives each device"

    # Take each npn unit's emitter from the schematic. A unit on nets that the schematic does not
    # know is reported and left out of the groups, so that it cannot move their common centre.
    set emitters [emitter_table $schematic]
    set complete {}
    set known {}
    foreach device $devices {
        if {[dict get $device kind] eq "npn"} {
            set nets [dict get $device nets]
            set pair [list [net_name [dict get $nets C]] [net_name [dict get $nets B]]]
            if {[dict exists $emitters $pair]} {
                dict set device nets E [dict get $emitters $pair]
            } else {
                dict set device nets E ?
                fail "the npn13g2 at [at [dict get $device x] [dict get $device y] $scale] has collector [lindex $pair 0] and base [lindex $pair 1], which no schematic unit has, so its emitter is unknown"
                lappend complete $device
                continue
            }
        }
        lappend complete $device
        lappend known $device
    }

    # Compare group sizes with the schematic
    set groups [group_devices [of_kind $known resistor not]]
    set wanted [group_devices [of_kind $schematic resistor not]]
    foreach key [lsort -unique [concat [dict keys $groups] [dict keys $wanted]]] {
        set have [expr {[dict exists $groups $key] ? [llength [dict get $groups $key]] : 0}]
        set need [expr {[dict exists $wanted $key] ? [llength [dict get $wanted $key]] : 0}]
        if {$have != $need} {
            fail "group $key has [count $have unit] in the layout and $need in the schematic"
        }
    }

    # Compare the MOS groups' finger sizes with the schematic
    check_sizes $groups $wanted $scale

    # Resistors form groups by series chain, matched with the schematic by their ends
    dict for {key members} [check_chains $known $schematic $scale] {
        dict set groups $key $members
    }

    # Centroid of every matched group against the common centre of its family
    set matched [dict filter $groups script {key members} {expr {![is_dummy [lindex $members 0]]}}]
    set dummies [dict filter $groups script {key members} {is_dummy [lindex $members 0]}]
    set switching {}
    if {[catch {switched_groups $matched} switching]} {
        fail $switching
        set switching {}
    }
    set switched_keys [expr {[llength $switching] ? [dict get $switching switched] : {}}]
    set centres [dict create]
    set families {}
    foreach {key members} $matched {
        set name [family [lindex $members 0]]
        if {$name ni $families} {
            lappend families $name
        }
    }
    foreach name [lsort $families] {
        set units {}
        foreach {key members} $matched {
            if {[family [lindex $members 0]] eq $name} {
                lappend units {*}$members
            }
        }
        dict set centres $name [centroid $units]
        lassign [dict get $centres $name] cx cy
        say "common centre of the $name groups [at $cx $cy $scale] over [count [llength $units] [noun [lindex $units 0]]]"
    }
    set worst 0
    set worst_key {}
    foreach key [lsort [dict keys $matched]] {
        set members [dict get $matched $key]
        set centre [dict get $centres [family [lindex $members 0]]]
        lassign [centroid $members] x y
        set distance [expr {[offset [list $x $y] $centre] * $scale}]
        set role [expr {$key in $switched_keys ? "switched" : "fixed"}]
        set first [lindex $members 0]
        set size [expr {[dict get $first kind] eq "resistor" ? " of [join [segment_sizes $members] {, }] um" : ""}]
        say "[label $first] $key ($role): [count [llength $members] [noun $first]]$size, centroid [at $x $y $scale], offset [format %.4f $distance] um"
        if {$role eq "fixed" && $centred} {
            if {$distance > $worst || $worst_key eq ""} {
                set worst $distance
                set worst_key $key
            }
            if {$distance > $fixed_limit + 1e-9} {
                fail "[label $first] $key is [format %.4f $distance] um off the common centre, over $fixed_limit um"
            }
        }
    }
    if {!$centred} {
        say "the cell's groups stand alone, so no common centre is checked"
    } elseif {[dict size $matched]} {
        say "worst fixed group $worst_key at [format %.4f $worst] um (limit $fixed_limit um)"
    } else {
        say "no matched groups, every device is a dummy"
    }
    foreach key [lsort [dict keys $dummies]] {
        set first [lindex [dict get $dummies $key] 0]
        say "dummy group $key: [count [llength [dict get $dummies $key]] [noun $first]]"
    }

    # Centroid of Q2's enabled units at every TC code, code c enabling s1 to sc
    if {[llength $switching]} {
        set collector [dict get $switching collector]
        set enabled {}
        foreach key [dict get $switching fixed] {
            lappend enabled {*}[dict get $matched $key]
        }
        set centre [dict get $centres [family [lindex $enabled 0]]]
        set worst 0
        set steps [concat [list {}] $switched_keys]
        for {set code 0} {$code < [llength $steps]} {incr code} {
            if {$code > 0} {
                lappend enabled {*}[dict get $matched [lindex $steps $code]]
            }
            lassign [centroid $enabled] x y
            set distance [expr {[offset [list $x $y] $centre] * $scale}]
            set worst [expr {max($worst, $distance)}]
            say "TC code $code: [count [llength $enabled] unit] on collector $collector, centroid [at $x $y $scale], offset [format %.4f $distance] um"
            if {$distance > $switched_limit + 1e-9} {
                fail "at TC code $code the enabled units on $collector are [format %.4f $distance] um off the common centre, over $switched_limit um"
            }
        }
        say "worst TC code offset [format %.4f $worst] um (limit $switched_limit um)"
    }

    check_dummies $complete $schematic $scale
    check_guard_rings $complete $layout $scale
}

# Family whose groups share a common centre: the model, and for MOS fingers their size too, because
# Magic places each device at a corner, so only fingers of one size can be compared by position
proc checker::family {device} {
    set name [dict get $device model]
    if {[dict get $device kind] eq "mos"} {
        append name [format " %.3fx%.3f" [dict get $device w] [dict get $device l]]
    }
    return $name
}

# Devices of a list whose kind is, or with "not" is not, the given kind
proc checker::of_kind {devices kind {sense is}} {
    set result {}
    foreach device $devices {
        if {([dict get $device kind] eq $kind) == ($sense eq "is")} {
            lappend result $device
        }
    }
    return $result
}

# Word for one device of a group, and for the group
proc checker::noun {device} {
    return [expr {[dict get $device kind] eq "resistor" ? "segment" : "unit"}]
}

proc checker::label {device} {
    return [expr {[dict get $device kind] eq "resistor" ? "chain" : "group"}]
}

# Series chains of the layout against those of the schematic, returned as groups
proc checker::check_chains {devices schematic scale} {
    variable dummy_net
    set have [resistor_chains $devices]
    set need [resistor_chains $schematic]

    # Shorted segments
    foreach device [dict get $have shorted] {
        fail "the [dict get $device model] segment at [at [dict get $device x] [dict get $device y] $scale] has both ends on [dict get $device nets 1], so it is shorted"
    }
    foreach device [dict get $need shorted] {
        fail "the schematic's [dict get $device model] [dict get $device name] has both ends on [dict get $device nets 1]"
    }

    # Segment count and size of every chain
    set layout [dict create]
    set wanted [dict create]
    foreach {side found} [list layout [dict get $have chains] wanted [dict get $need chains]] {
        foreach chain $found {
            dict lappend $side [dict get $chain key] $chain
        }
    }
    set groups [dict create]
    foreach key [lsort -dictionary -unique [concat [dict keys $layout] [dict keys $wanted]]] {
        set counts {}
        set sizes {}
        foreach side {layout wanted} {
            set chains [expr {[dict exists [set $side] $key] ? [dict get [set $side] $key] : {}}]
            set members {}
            foreach chain $chains {
                lappend members {*}[dict get $chain devices]
            }
            lappend counts [lsort -integer [lmap chain $chains {llength [dict get $chain devices]}]]
            lappend sizes [segment_sizes $members]
            if {$side eq "layout" && [llength $members]} {
                dict set groups $key $members
            }
        }
        lassign $counts layout_counts schematic_counts
        if {$layout_counts ne $schematic_counts} {
            fail "chain $key has [chain_counts $layout_counts] in the layout and [chain_counts $schematic_counts] in the schematic"
        } elseif {[lindex $sizes 0] ne [lindex $sizes 1]} {
            fail "chain $key has segments of [join [lindex $sizes 0] {, }] um in the layout and of [join [lindex $sizes 1] {, }] um in the schematic"
        }
    }

    # Dummy segments, one group for each model
    set models [lsort -unique [concat [dict keys [dict get $have dummies]] [dict keys [dict get $need dummies]]]]
    foreach model $models {
        set found [expr {[dict exists $have dummies $model] ? [dict get $have dummies $model] : {}}]
        set count [expr {[dict exists $need dummies $model] ? [llength [dict get $need dummies $model]] : 0}]
        if {[llength $found] != $count} {
            fail "the $model dummies (both ends on $dummy_net) are [count [llength $found] segment] in the layout and $count in the schematic"
        }
        if {[llength $found]} {
            dict set groups "$model dummies" $found
        }
    }
    return $groups
}

# Segment counts of the chains that share a name
proc checker::chain_counts {counts} {
    switch -- [llength $counts] {
        0 {return "no segments"}
        1 {return [count [lindex $counts 0] segment]}
    }
    return "[llength $counts] chains of [join $counts {, }] segments"
}

# Every MOS row needs a dummy at both ends, and every position of the npn grid's outer ring
# needs one, a dummy having all its terminals on the dummy net
proc checker::check_dummies {devices schematic scale} {
    variable dummy_net

    # Check both ends of every MOS row. The bulk is left out, because a pmos body sits on its well.
    set rows [device_rows [of_kind $devices mos]]
    set spares 0
    foreach device [of_kind $schematic mos] {
        if {![llength [off_dummy $device {D G S}]]} {
            incr spares
        }
    }
    if {![llength $rows] && ![llength [of_kind $schematic mos]]} {
        say "no MOS devices, so there are no MOS rows to check"
    } elseif {!$spares} {
        say "no MOS dummies in the schematic, so the ends of the MOS rows are not checked"
    } else {
        set complete 0
        foreach row $rows {
            set members [dict get $row devices]
            set model [dict get $row model]
            set y [dict get $row y]
            set left [dict get [lindex $members 0] x]
            set right [dict get [lindex $members end] x]
            set missing 0
            foreach side {left right} x [list $left $right] {
                foreach device $members {
                    if {[dict get $device x] != $x} {
                        continue
                    }
                    set off [off_dummy $device {D G S}]
                    if {[llength $off]} {
                        incr missing
                        fail "missing dummy at the $side end of the $model row at y = [um $y $scale] um: the device at [at $x $y $scale] has [join $off {, }], not all on [dummy_of $device]"
                    }
                }
            }
            if {!$missing} {
                incr complete
            }
            say "$model row at y = [um $y $scale] um: [count [llength $members] device] from x = [um $left $scale] to [um $right $scale] um, [expr {$missing ? "[count $missing end] without a dummy" : "a dummy at both ends"}]"
        }
        say "MOS rows: [llength $rows], of which $complete with a dummy at both ends ($spares MOS dummies in the schematic)"
    }

    # Check every position of the npn grid's outer ring
    set units [of_kind $devices npn]
    set wanted [of_kind $schematic npn]
    set dummy_count 0
    foreach device $wanted {
        if {[is_dummy $device]} {
            incr dummy_count
        }
    }
    if {!$dummy_count} {
        say "no npn dummies in the schematic, so there is no dummy ring to check"
        return
    }

    set grid [device_grid $units]
    lassign [dict get $grid size] nx ny
    lassign [dict get $grid origin] x0 y0
    lassign [dict get $grid pitch] px py
    if {$nx * $ny != [llength $wanted]} {
        fail "the npn units stand on a grid of $nx x $ny = [expr {$nx * $ny}] positions, and the schematic has [llength $wanted] units"
        if {$nx * $ny > 2 * [llength $wanted]} {
            fail "the npn units form no regular grid, so their positions are not checked one by one"
            return
        }
    }
    foreach device [dict get $grid strays] {
        fail "the npn13g2 at [at [dict get $device x] [dict get $device y] $scale] is off the grid of pitch [um $px $scale] x [um $py $scale] um"
    }

    set places [dict get $grid places]
    set positions 0
    set good 0
    set missing 0
    set wired 0
    for {set row 0} {$row < $ny} {incr row} {
        for {set col 0} {$col < $nx} {incr col} {
            set x [expr {$x0 + $col * $px}]
            set y [expr {$y0 + $row * $py}]
            set outer [expr {$col == 0 || $row == 0 || $col == $nx - 1 || $row == $ny - 1}]
            set found [expr {[dict exists $places $col,$row] ? [dict get $places $col,$row] : {}}]
            incr positions $outer
            if {![llength $found]} {
                if {$outer} {
                    incr missing
                    fail "missing dummy at column $col, row $row [at $x $y $scale]: no device"
                } else {
                    fail "missing unit at column $col, row $row [at $x $y $scale]: no device"
                }
                continue
            }
            if {[llength $found] > 1} {
                fail "[llength $found] devices at column $col, row $row [at $x $y $scale]"
            }
            if {!$outer} {
                continue
            }
            set off [off_dummy [lindex $found 0] {C B E sub}]
            if {[llength $off]} {
                incr missing
                incr wired
                fail "missing dummy at column $col, row $row [at $x $y $scale]: the device there has [join $off {, }], not all on $dummy_net"
            } else {
                incr good
            }
        }
    }
    say "dummy ring: grid $nx x $ny at pitch [um $px $scale] x [um $py $scale] um, $positions ring positions, $good dummies in place, $missing missing ($wired of them wired off $dummy_net)"
}

# Every device must sit inside a closed ring of tap diffusion and metal1
proc checker::check_guard_rings {devices layout scale} {
    set points [lmap device $devices {list [dict get $device x] [dict get $device y]}]
    set result [check_rings $layout $points]
    set rings [dict get $result rings]
    if {[dict get $result bare]} {
        say "[count [dict get $result bare] piece] of tap diffusion without contacts (the device cells' own rings) taken as no guard ring"
    }
    if {[dict get $result taps]} {
        say "[count [dict get $result taps] "contacted piece"] of tap diffusion around no device taken as plain taps"
    }

    # The npn13G2 has no substrate contact of its own, so a cell that holds one needs a ring
    if {![llength $rings]} {
        if {[llength [of_kind $devices npn]]} {
            fail "no guard ring of contacted tap diffusion encloses the npn13g2 units"
        } else {
            say "no guard ring, and the cell holds no npn13g2 that needs one"
        }
        return
    }
    set number 0
    foreach ring $rings {
        incr number
        lassign [dict get $ring box] bx0 by0 bx1 by1
        set widths [dict get $ring widths]
        say "guard ring $number: box [at $bx0 $by0 $scale] to [at $bx1 $by1 $scale], sides [join [lmap side {left right bottom top} {um [dict get $widths $side] $scale}] { }] um (left right bottom top), [count [dict get $ring devices] device] inside"
        if {[dict get $ring kind] eq "ntap"} {
            say "guard ring $number is an ntap ring in its n-well"
        }
        foreach material {diffusion metal1} {
            set loop [dict get $ring $material]
            set gaps [dict get $loop gaps]
            if {[dict exists $loop missing]} {
                fail "guard ring $number has no metal1 over its diffusion"
                continue
            }
            if {![dict get $loop open]} {
                say "guard ring $number $material: one closed loop around every device inside"
                foreach gap $gaps {
                    say "guard ring $number $material narrows on the [gap_text $gap $scale], and the loop stays closed"
                }
                continue
            }
            fail "guard ring $number $material is open, [dict get $loop open] of [dict get $ring devices] devices can be reached from outside"
            foreach gap $gaps {
                fail "guard ring $number $material gap on the [gap_text $gap $scale]"
            }
            if {![llength $gaps]} {
                fail "guard ring $number $material is open, and no gap lies on the centreline of a side"
            }
        }
        set contacts [dict get $ring contacts]
        say "guard ring $number contacts: [join [lmap side {left right bottom top} {dict get $contacts $side}] { }] along left right bottom top"
        foreach side {left right bottom top} {
            if {[dict get $contacts $side] == 0} {
                fail "guard ring $number has no contact along its $side side"
            }
        }
    }
    set lonely [dict get $result lonely]
    foreach point [lrange $lonely 0 4] {
        fail "the device at [at {*}$point $scale] lies in no guard ring"
    }
    if {[llength $lonely] > 5} {
        fail "[expr {[llength $lonely] - 5}] more devices lie in no guard ring"
    }
}

# Describe where a gap lies
proc checker::gap_text {gap scale} {
    lassign $gap side at from to
    if {$side in {left right}} {
        return "$side side at x = [um $at $scale] um, from y = [um $from $scale] to [um $to $scale] um"
    }
    return "$side side at y = [um $at $scale] um, from x = [um $from $scale] to [um $to $scale] um"
}
