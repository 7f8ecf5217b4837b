# Common-centroid PMOS mirror with cascodes

# Rows and groups of a mirror. main and cascode are each a unit size (finger width, length,
# fingers), the units of each branch and a row count. The cascode rows are split between the
# bottom and the top, so that they share the main rows' centre. Branch X has its main device
# from VDD to SX under gate PG and its cascode from SX to DX under gate PC. Without cascodes
# the main device drains straight to DX.
proc bedtrim::pmos_mirror_plan {main {cascode {}}} {
    lassign $main size counts rows
    set groups [dict create]
    dict for {branch -} $counts {
        dict set groups $branch [list VDD [expr {[llength $cascode] ? "S$branch" : "D$branch"}] PG]
    }
    set pattern [mos_rows $size [mos_pattern $counts $rows]]

    if {[llength $cascode]} {
        lassign $cascode cascode_size cascode_counts cascode_rows
        if {![string is integer -strict $cascode_rows] || $cascode_rows < 2 || $cascode_rows % 2} {
            error "pmos_mirror: the cascode rows go half below and half above, so their count must be even, not '$cascode_rows'"
        }
        if {[lsort [dict keys $cascode_counts]] ne [lsort [dict keys $counts]]} {
            error "pmos_mirror: the cascodes' branches [dict keys $cascode_counts] differ from the main branches [dict keys $counts]"
        }
        set cascode_groups [dict create]
        dict for {branch count} $cascode_counts {
            dict set groups c$branch [list S$branch D$branch PC]
            dict set cascode_groups c$branch $count
        }
        set extra [mos_rows $cascode_size [mos_pattern $cascode_groups $cascode_rows]]
        set split [expr {$cascode_rows / 2}]
        set pattern [concat [lrange $extra 0 [expr {$split - 1}]] $pattern [lrange $extra $split end]]
    }
    return [dict create type pmos rows $pattern groups $groups dummy VDD ring ntap]
}

# Draw a mirror in an ntap ring, and return its ports
proc bedtrim::pmos_mirror {main {cascode {}}} {
    return [mos_draw [pmos_mirror_plan $main $cascode]]
}
