set results $::env(ENCODER_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

# routed design at three corners
define_corners slow fast typical
read_liberty -corner slow $platform/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typical $platform/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# slack at slow and fast
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
    puts "setup_slack_${corner}_ns = [format %.4f [worst_slack -corner $corner -max]]"
    puts "hold_slack_${corner}_ns = [format %.4f [worst_slack -corner $corner -min]]"
}

# thermometer paths, worst of both corners
# the report stops where no THERM path is timed
report_checks -from [get_ports {THERM[*]}] -corner slow -path_delay max -format full_clock_expanded -digits 3
report_checks -from [get_ports {THERM[*]}] -corner fast -path_delay min -format full_clock_expanded -digits 3
foreach {delay name} {max setup min hold} {
    set paths [find_timing_paths -from [get_ports {THERM[*]}] -path_delay $delay]
    if {[llength $paths] == 0} {
        error "no THERM path is timed for $name"
    }
    puts "therm_${name}_slack_ns = [format %.4f [get_property [lindex $paths 0] slack]]"
}

# power at typical
# the THERM bits toggle in 0.61 of the periods on average over the sndr record, a sine 0.5 dB below
# full scale at 29/64 of the sample rate, and RST_N stays high.
set_power_activity -input_ports [get_ports {THERM[*]}] -activity 0.61 -duty 0.5
set_power_activity -input_ports [get_ports RST_N] -activity 0 -duty 1
report_power -corner typical
puts "power_typical_w = [lindex [sta::design_power [sta::find_scene typical]] 3]"
