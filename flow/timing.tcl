# routed timing of tx_logic at one corner (FLOW_CORNER), its parasitics from the flow's extraction;
# at slow also its violations: detailed-route DRC, antenna nets and signal nets with no wire
set results build/flow/results/ihp-sg13g2/tx_logic/base
set reports build/flow/reports/ihp-sg13g2/tx_logic/base
set corner $::env(FLOW_CORNER)
set lib [dict get {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} $corner]
read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/$lib
read_db $results/6_final.odb
read_sdc flow/tx_logic.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts [format "setup_slack_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [sta::worst_slack -min]]
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

if {$corner eq "slow"} {
    source flow/violations.tcl
    set drc_count [drc_violations $reports/5_route_drc.rpt]

    set antenna_nets [check_antennas]

    set unrouted 0
    foreach net [[ord::get_db_block] getNets] {
        if {[$net getSigType] ne "SIGNAL"} { continue }
        if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
        if {[$net getWire] eq "NULL"} { incr unrouted }
    }
    puts "route_drc = $drc_count"
    puts "route_antenna_nets = $antenna_nets"
    puts "route_unrouted_nets = $unrouted"
    puts "route_violations = [expr {$drc_count + $antenna_nets + $unrouted}]"
}
