# Device groups, centroids and the dummy grid

namespace eval checker {
    variable fixed_limit 0.01
    # Until the hand analysis gives a bound for the switched groups, they are held to the
    # fixed groups' 0.01 um. The design places them in mirror pairs, so every code is centred exactly.
    variable switched_limit 0.01
    variable dummy_net VSS
    variable switched_base {^BS([0-9]+)$}
    variable signal_terminals {npn {C B E} mos {D G S} resistor {1 2} capacitor {1 2}}
    # Take MOS finger sizes within 1 nm as equal. The layout grid is 5 nm, so this passes
    # a schematic value rounded to the nanometre and fails every drawn difference.
    variable size_limit 0.001
}

# Spell a net name the one way that comparisons use. SPICE ignores case, so names are
# compared in upper case, but Magic's own node names (ending in #) are kept as Magic wrote them.
proc checker::net_name {name} {
    if {[string index $name end] eq "#"} {
        return $name
    }
    return [string toupper $name]
}

# Device with every net spelt the comparisons' way
proc checker::spelt {device} {
    set nets [dict create]
    dict for {name net} [dict get $device nets] {
        dict set nets $name [net_name $net]
    }
    dict set device nets $nets
    return $device
}

# Key that groups a device other than a resistor with its matched partners
proc checker::group_key {device} {
    set nets [dict get [spelt $device] nets]
    set model [dict get $device model]
    switch -- [dict get $device kind] {
        npn {
            return "$model C=[dict get $nets C] B=[dict get $nets B]"
        }
        mos {
            set sides [lsort [list [dict get $nets D] [dict get $nets S]]]
            return "$model G=[dict get $nets G] D/S=[join $sides ,] bulk=[dict get $nets sub]"
        }
        capacitor {
            return "$model top=[dict get $nets 1] bottom=[dict get $nets 2]"
        }
    }
}

# Tell whether every signal terminal sits on one net
proc checker::is_dummy {device} {
    variable signal_terminals
    set nets [dict get [spelt $device] nets]
    set seen {}
    foreach name [dict get $signal_terminals [dict get $device kind]] {
        lappend seen [dict get $nets $name]
    }
    return [expr {[llength [lsort -unique $seen]] == 1}]
}

# Terminals of a device that are off the dummy net, as name=net. A MOS dummy sits on its own bulk,
# which is VDD for a pmos in its well.
proc checker::off_dummy {device names} {
    set off {}
    set dummy [dummy_of $device]
    foreach name $names {
        set net [dict get $device nets $name]
        if {[net_name $net] ne [net_name $dummy]} {
            lappend off "$name=$net"
        }
    }
    return $off
}

# Net that a device's terminals must all sit on to make it a dummy
proc checker::dummy_of {device} {
    variable dummy_net
    if {[dict get $device kind] eq "mos"} {
        return [dict get $device nets sub]
    }
    return $dummy_net
}

# Emitter net of each collector and base pair in the schematic
proc checker::emitter_table {schematic} {
    set table [dict create]
    foreach device $schematic {
        if {[dict get $device kind] ne "npn"} {
            continue
        }
        set nets [dict get [spelt $device] nets]
        set key [list [dict get $nets C] [dict get $nets B]]
        dict lappend table $key [dict get $nets E]
    }
    dict for {key emitters} $table {
        set emitters [lsort -unique $emitters]
        if {[llength $emitters] > 1} {
            error "the schematic has npn units on collector [lindex $key 0] and base [lindex $key 1] with emitters [join $emitters {, }], so the emitter cannot be taken from it"
        }
        dict set table $key [lindex $emitters 0]
    }
    return $table
}

# Sort devices into groups by key
proc checker::group_devices {devices} {
    set groups [dict create]
    foreach device $devices {
        dict lappend groups [group_key $device] $device
    }
    return $groups
}

# Mean position of devices in layout units
proc checker::centroid {devices} {
    set sx 0
    set sy 0
    foreach device $devices {
        incr sx [dict get $device x]
        incr sy [dict get $device y]
    }
    set count [llength $devices]
    return [list [expr {double($sx) / $count}] [expr {double($sy) / $count}]]
}

# Distance of a point from a centre
proc checker::offset {point centre} {
    lassign $point x y
    lassign $centre cx cy
    return [expr {hypot($x - $cx, $y - $cy)}]
}

# Switched groups and the fixed part of Q2 that they share a collector with
proc checker::switched_groups {matched} {
    variable switched_base
    set switched [dict create]
    foreach {key devices} $matched {
        set device [spelt [lindex $devices 0]]
        if {[dict get $device kind] eq "npn" && [regexp $switched_base [dict get $device nets B] -> index]} {
            if {[dict exists $switched $index]} {
                error "two switched groups on base [dict get $device nets B]"
            }
            dict set switched $index $key
        }
    }
    if {![dict size $switched]} {
        return {}
    }

    # Expect bases 1 to n, all on one collector
    set indices [lsort -integer [dict keys $switched]]
    set count [llength $indices]
    set expected {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend expected $i
    }
    if {$indices ne $expected} {
        error "the switched bases are numbered [join $indices {, }], not 1 to $count"
    }
    set collectors {}
    foreach index $indices {
        lappend collectors [net_name [dict get [lindex [dict get $matched [dict get $switched $index]] 0] nets C]]
    }
    set collectors [lsort -unique $collectors]
    if {[llength $collectors] != 1} {
        error "the switched groups sit on collectors [join $collectors {, }], not on one"
    }
    set collector [lindex $collectors 0]
    set fixed {}
    foreach {key devices} $matched {
        set device [spelt [lindex $devices 0]]
        if {[dict get $device kind] eq "npn" && [dict get $device nets C] eq $collector
                && ![regexp $switched_base [dict get $device nets B]]} {
            lappend fixed $key
        }
    }
    if {![llength $fixed]} {
        error "the switched groups on collector $collector have no fixed group beside them"
    }
    return [dict create collector $collector fixed $fixed switched [lmap index $indices {dict get $switched $index}]]
}

# Regular grid of device positions, and each position's devices
proc checker::device_grid {devices} {
    foreach axis {x y} {
        set values [lsort -integer -unique [lmap device $devices {dict get $device $axis}]]
        if {[llength $values] < 2} {
            error "the npn units stand in one [expr {$axis eq "x" ? "column" : "row"}], so the grid has no pitch"
        }
        # Take the most common step, so that one misplaced unit cannot set the pitch
        set steps [dict create]
        foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
            dict incr steps [expr {$b - $a}]
        }
        set pitch {}
        set votes 0
        foreach candidate [lsort -integer [dict keys $steps]] {
            if {[dict get $steps $candidate] > $votes} {
                set pitch $candidate
                set votes [dict get $steps $candidate]
            }
        }
        set origin($axis) [lindex $values 0]
        set step($axis) $pitch
        set size($axis) [expr {([lindex $values end] - [lindex $values 0]) / $pitch + 1}]
    }
    set places [dict create]
    set strays {}
    foreach device $devices {
        set dx [expr {[dict get $device x] - $origin(x)}]
        set dy [expr {[dict get $device y] - $origin(y)}]
        if {$dx % $step(x) || $dy % $step(y)} {
            lappend strays $device
            continue
        }
        dict lappend places [expr {$dx / $step(x)}],[expr {$dy / $step(y)}] $device
    }
    return [dict create origin [list $origin(x) $origin(y)] pitch [list $step(x) $step(y)] \
        size [list $size(x) $size(y)] places $places strays $strays]
}

# Series chains of resistor segments. A node joins two segments of a chain when it holds exactly
# their two terminals and no other device terminal, whether it is labelled or not. Segments with
# both ends on the dummy net are dummies, and a segment with both ends on one other net is shorted.
proc checker::resistor_chains {devices} {
    variable dummy_net
    set segments {}
    set dummies [dict create]
    set shorted {}
    set ends [dict create]
    set others [dict create]

    # Count the terminals on every net
    set dummy [net_name $dummy_net]
    foreach device $devices {
        set device [spelt $device]
        set nets [dict get $device nets]
        if {[dict get $device kind] ne "resistor"} {
            dict for {name net} $nets {
                dict incr others $net
            }
            continue
        }
        dict incr others [dict get $nets sub]
        set a [dict get $nets 1]
        set b [dict get $nets 2]
        if {$a eq $dummy && $b eq $dummy} {
            dict lappend dummies [dict get $device model] $device
            dict incr others $a 2
        } elseif {$a eq $b} {
            lappend shorted $device
        } else {
            set index [llength $segments]
            lappend segments $device
            dict lappend ends $a [list $index 1]
            dict lappend ends $b [list $index 2]
        }
    }

    # Walk from every node that ends a chain
    set seen [dict create]
    set chains {}
    foreach node [lsort -dictionary [dict keys $ends]] {
        if {[chain_node $ends $others $segments $node]} {
            continue
        }
        foreach terminal [dict get $ends $node] {
            lassign $terminal index side
            if {[dict exists $seen $index]} {
                continue
            }
            lassign [chain_walk $ends $others $segments $index $side seen] members last
            lappend chains [chain_entry $segments $members [list $node $last] 0]
        }
    }

    # What is left forms closed loops
    for {set index 0} {$index < [llength $segments]} {incr index} {
        if {[dict exists $seen $index]} {
            continue
        }
        lassign [chain_walk $ends $others $segments $index 1 seen] members last
        lappend chains [chain_entry $segments $members {} 1]
    }
    return [dict create chains $chains dummies $dummies shorted $shorted]
}

# Tell whether a node joins exactly two segments of one model and nothing else
proc checker::chain_node {ends others segments node} {
    if {[dict exists $others $node]} {
        return 0
    }
    set terminals [dict get $ends $node]
    if {[llength $terminals] != 2} {
        return 0
    }
    lassign $terminals first second
    return [expr {[dict get [lindex $segments [lindex $first 0]] model] eq [dict get [lindex $segments [lindex $second 0]] model]}]
}

# Follow a chain from one terminal of a segment through its inner nodes
proc checker::chain_walk {ends others segments index side seenName} {
    upvar 1 $seenName seen
    set start $index
    set members {}
    while {1} {
        dict set seen $index 1
        lappend members $index
        set far [expr {$side == 1 ? 2 : 1}]
        set node [dict get [lindex $segments $index] nets $far]
        if {![chain_node $ends $others $segments $node]} {
            return [list $members $node]
        }
        set next {}
        foreach terminal [dict get $ends $node] {
            if {$terminal ne [list $index $far]} {
                set next $terminal
            }
        }
        lassign $next index side
        if {$index == $start || [dict exists $seen $index]} {
            return [list $members $node]
        }
    }
}

# Describe one chain, its name taken from its ends or, for a loop, from one of its nodes
proc checker::chain_entry {segments members ends loop} {
    set devices [lmap index $members {lindex $segments $index}]
    set model [dict get [lindex $devices 0] model]
    if {$loop} {
        set nodes {}
        foreach device $devices {
            lappend nodes [dict get $device nets 1] [dict get $device nets 2]
        }
        set nodes [lsort -dictionary -unique $nodes]
        set named [lsearch -all -inline -not -regexp $nodes {^a_n?[0-9]+_n?[0-9]+#$}]
        set node [lindex [expr {[llength $named] ? $named : $nodes}] 0]
        set key "$model loop through $node"
    } else {
        set ends [lsort -dictionary $ends]
        set key "$model [lindex $ends 0] to [lindex $ends 1]"
    }
    return [dict create key $key model $model ends $ends loop $loop devices $devices]
}

# Distinct segment sizes of a chain, width by length in um
proc checker::segment_sizes {devices} {
    set sizes {}
    foreach device $devices {
        lappend sizes "[format %.3f [dict get $device w]] x [format %.3f [dict get $device l]]"
    }
    return [lsort -unique $sizes]
}

# MOS rows, each the devices of one model at one height in order of x
proc checker::device_rows {devices} {
    set rows [dict create]
    foreach device $devices {
        dict lappend rows [list [dict get $device model] [dict get $device y]] $device
    }
    set result {}
    foreach key [lsort -index 0 [lsort -integer -index 1 [dict keys $rows]]] {
        lassign $key model y
        set placed [lmap device [dict get $rows $key] {list [dict get $device x] $device}]
        set members [lmap pair [lsort -integer -index 0 $placed] {lindex $pair 1}]
        lappend result [dict create model $model y $y devices $members]
    }
    return $result
}

# Finger sizes of MOS devices as width and length in um, smallest width first
proc checker::finger_sizes {devices} {
    set sizes [lmap device $devices {list [dict get $device w] [dict get $device l]}]
    return [lsort -real -index 0 [lsort -real -index 1 $sizes]]
}

# Describe finger sizes, with the count of each where they differ
proc checker::size_text {sizes} {
    set counts [dict create]
    foreach size $sizes {
        dict incr counts [format "%.4f x %.4f" {*}$size]
    }
    if {[dict size $counts] == 1} {
        return "[lindex [dict keys $counts] 0] um"
    }
    return [join [lmap {size count} $counts {string cat "$count of $size um"}] ", "]
}

# Finger sizes of every MOS group against the schematic's
proc checker::check_sizes {groups wanted scale} {
    variable size_limit
    foreach key [lsort [dict keys $groups]] {
        set members [dict get $groups $key]
        if {[dict get [lindex $members 0] kind] ne "mos" || ![dict exists $wanted $key]} {
            continue
        }
        set bare {}
        foreach device $members {
            if {![dict exists $device w] || ![dict exists $device l]} {
                lappend bare $device
            }
        }
        if {[llength $bare]} {
            set device [lindex $bare 0]
            fail "the layout gives no W and L for the [dict get $device model] at [at [dict get $device x] [dict get $device y] $scale], so the fingers of group $key cannot be compared with the schematic"
            continue
        }

        # Pair the sizes in order, and leave unequal counts to the count check
        set need [dict get $wanted $key]
        if {[llength $members] != [llength $need]} {
            say "fingers of $key not compared, because the layout and the schematic have different counts"
            continue
        }
        set have [finger_sizes $members]
        set want [finger_sizes $need]
        set apart 0
        foreach drawn $have given $want {
            foreach a $drawn b $given {
                set apart [expr {max($apart, abs($a - $b))}]
            }
        }
        if {$apart > $size_limit + 1e-9} {
            fail "group $key has fingers of [size_text $have] in the layout and of [size_text $want] in the schematic (W x L), [format %.4f $apart] um apart, over $size_limit um"
        } else {
            say "fingers of $key: [size_text $have] (W x L), as in the schematic"
        }
    }
}
