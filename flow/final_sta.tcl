# Worst slack of the routed logic at each corner, with and without the derate
foreach variable {RESULTS_DIR SLOW_LIB_FILES FAST_LIB_FILES HENSTA_SDC} {
    if {![info exists ::env($variable)] || $::env($variable) eq ""} {
        puts stderr "final_sta: $variable is not set"
        exit 1
    }
}

define_corners slow fast
foreach corner {slow fast} {
    foreach liberty $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $liberty
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# The committed constraints, so the derate is the one we state
read_sdc $::env(HENSTA_SDC)
set_propagated_clock [all_clocks]

proc print_slacks {kind} {
    foreach corner {slow fast} {
        foreach {check min_max} {setup -max hold -min} {
            puts [format "slack %s %s %s %.4f" $corner $check $kind [worst_slack -corner $corner $min_max]]
        }
    }
}

print_slacks derated
unset_timing_derate
print_slacks plain
