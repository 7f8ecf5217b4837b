# Measure every rule case and print one result line a case

set here [file dirname [file normalize [info script]]]
source [file join $here cases.tcl]
source [file join [file dirname [file dirname [file dirname $here]]] check rules.tcl]
set folder $env(BEDTRIM_RULE_CASES)

proc result {name script} {
    if {[catch {uplevel 1 $script} value]} {
        puts [list result $name error $value]
    } else {
        puts [list result $name value $value]
    }
}

# Read and measure each drawn case
gds readonly true
foreach name [dict keys $rule_cases::cases] {
    gds read [file join $folder $name.gds]
    result $name {rules::measure $name}
    result report_$name {rules::report $name}
}

# Measure a saved paint file, as the checker does
load lub_over
flatten lub_over_file
load lub_over_file
save lub_over_file
result lub_over_file {rules::measure lub_over_file {} lub_over_file.mag}
result report_lub_over_file {rules::report lub_over_file {} stdout lub_over_file.mag}
result missing_file {rules::measure lub_over {} nothing.mag}
result scratch_left {glob -nocomplain -directory [pwd] rules_scratch*}

# Missing and garbled inputs
result missing_cell {rules::measure no_such_cell}
result report_missing_cell {rules::report no_such_cell}
load rules_empty -silent
result empty_loaded {rules::measure rules_empty}
result report_empty_loaded {rules::report rules_empty}
load lub_kit_npn
result unflattened {rules::lu_b}
result unflattened_wide {rules::wide_metal_spacing}
load lub_over
flatten lub_over_flat
load lub_over_flat
result limit_negative {rules::lu_b -1}
result limit_text {rules::lu_b twenty}
result limit_default {rules::lu_b}
result limit_tighter {rules::lu_b 20.01}
result unknown_rule {rules::wide_metal_spacing M9.z}
quit -noprompt
