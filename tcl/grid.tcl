# Grid and layer helpers

namespace eval bedtrim {
    variable grid 0.005
}

# Snap a length in um to the 5 nm grid
proc bedtrim::on_grid {value} {
    variable grid
    set steps [expr {round($value / $grid)}]
    return [format %.3f [expr {$steps * $grid}]]
}

# Round a length up to the grid
proc bedtrim::on_grid_up {value} {
    variable grid
    set steps [expr {int(ceil($value / $grid - 1e-9))}]
    return [format %.3f [expr {$steps * $grid}]]
}

proc bedtrim::box_um {x0 y0 x1 y1} {
    ::magic::box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
}

# Paint one rectangle given in um
proc bedtrim::rect {layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    ::magic::paint $layer
}

# Paint a rectangle centred on a point
proc bedtrim::centred {layer x y width height} {
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

# Label a rectangle as a port on one layer
proc bedtrim::pin {name layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    ::magic::label $name c $layer
    ::magic::port make
}

# Stack a via from metal1 up to metal3 at one point
proc bedtrim::via_stack {x y top} {
    centred m1 $x $y 0.34 0.30
    centred via1 $x $y 0.20 0.20
    centred m2 $x $y 0.40 0.40
    if {$top eq "m3"} {
        centred via2 $x $y 0.20 0.20
        centred m3 $x $y 0.24 0.34
    }
}

# Start a fresh cell, so that an old .mag is never read back
proc bedtrim::new_cell {name} {
    file delete $name.mag

    # Magic reports an error when it creates the cell, so check the result instead
    catch {::magic::load $name -silent}
    if {[::magic::cellname list self] ne $name} {
        error "new_cell: could not open a cell named $name (edit cell [::magic::cellname list self])"
    }
    ::magic::units microns
    ::magic::snap internal
}

# Library of the kit's device cells
proc bedtrim::kit_library {} {
    set path [file join [kit::folder kit_library] libs.ref sg13g2_pr gds sg13g2_pr.gds]
    if {![file readable $path]} {
        error "kit_library: cannot read $path"
    }
    return $path
}

# Count and centroid of each group, from places given as row, column and group, at a pitch
proc bedtrim::group_centroids {places px py} {
    set sums [dict create]
    foreach place $places {
        lassign $place row col group
        dict update sums $group entry {
            if {![info exists entry]} {
                set entry {0 0 0}
            }
            lassign $entry count sx sy
            set entry [list [incr count] [expr {$sx + $col * $px}] [expr {$sy + $row * $py}]]
        }
    }
    set result [dict create]
    dict for {group entry} $sums {
        lassign $entry count sx sy
        dict set result $group [list $count [expr {double($sx) / $count}] [expr {double($sy) / $count}]]
    }
    return $result
}

# Of groups given as name, places wanted and places had, the first that lags furthest behind
# its share, so that dealing places one at a time spreads every group evenly
proc bedtrim::most_behind {shares} {
    set best {}
    set best_key {}
    foreach {name wanted had} $shares {
        if {$had >= $wanted} {
            continue
        }
        set key [expr {($had + 0.5) / $wanted}]
        if {$best eq {} || $key < $best_key - 1e-12} {
            set best $name
            set best_key $key
        }
    }
    if {$best eq {}} {
        error "most_behind: every group has its places already"
    }
    return $best
}
