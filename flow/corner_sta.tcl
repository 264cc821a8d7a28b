# LIBERTY (one or more files), NETLIST, SDC and SPEF come from the environment (flow/flow.py)

foreach lib $::env(LIBERTY) {
    read_liberty $lib
}
read_verilog $::env(NETLIST)
link_design vref_cal
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

check_setup -verbose
report_parasitic_annotation -report_unannotated
# an output on no net (the clock tree's dummy loads) has no parasitics to read
foreach pin [get_pins -hierarchical * -filter "direction == output"] {
    set nets [get_nets -quiet -of_objects $pin]
    if {$nets eq "" || $nets eq "NULL"} {
        puts "dangling output [get_full_name $pin]"
    }
}
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
