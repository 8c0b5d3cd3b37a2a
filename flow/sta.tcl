# Timing of the final layout at one corner, in a session of its own:
#   openroad -exit -no_init flow/sta.tcl
# with, in the environment:
#   STA_ODB    the flow's 6_final.odb
#   STA_LIB    the corner's Liberty
#   STA_RULES  OpenRCX rules (max RC with the slow corner, min RC with the fast)
#   STA_SPEF   where the extracted parasitics go
#   STA_SDC    flow/constraint.sdc
#   STA_CORNER a name for the printed lines
# It prints lines "sta CORNER NAME = VALUE" for flow.py to read.

suppress_message STA 1212
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)

# The rules hold no via resistance. The PDK's values, in ohms per cut.
foreach {layer ohms} {mcon 9.3 via 4.5 via2 3.41 via3 3.41 via4 0.38} {
    [[ord::get_db_tech] findLayer $layer] setResistance $ohms
}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RULES)
write_spef $::env(STA_SPEF)
read_spef $::env(STA_SPEF)

set ::clock_tree_built 1
source $::env(STA_SDC)
set_propagated_clock [all_clocks]
# the bench's derates, whatever the SDC says
set_timing_derate -early 0.95
set_timing_derate -late 1.05
sta::set_recovery_removal_checks_enabled 1

set corner $::env(STA_CORNER)
proc figure {name value} {
    puts "sta $::corner $name = $value"
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
# the two bounded crossings, worst path each
report_checks -path_delay max -from [get_cells fcount*] -to [get_clocks refclk] -digits 3
report_checks -path_delay max -from [get_ports {en ovr}] -to [get_cells {gate_meta* gate_sync* gate_last* fcount*}] -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

figure setup_slack_ns [format %.4f [worst_slack -max]]
figure hold_slack_ns [format %.4f [worst_slack -min]]
figure max_slew_violations [sta::max_slew_violation_count]
figure max_cap_violations [sta::max_capacitance_violation_count]

# check_setup: missing input or output delays, unclocked registers,
# unconstrained endpoints, combinational loops, unplaced generated clocks
set warnings [sta::check_timing_cmd 1 1 1 1 1 1 1]
foreach warning $warnings { puts [join $warning "\n  "] }
figure check_setup_warnings [llength $warnings]

# logic cells: neither fill nor well taps
set block [ord::get_db_block]
set units [[$block getDataBase] getDbuPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
set die [$block getDieArea]
figure cells $cells
figure cell_area_um2 [format %.1f $area]
figure die_area_um2 [format %.1f [expr {double([$die dx]) * [$die dy] / $units / $units}]]
figure done 1
