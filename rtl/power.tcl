# logic power at the typical liberty, clk 1 MHz
# d_cosim draws no supply current, so this is the logic core's share of idd

if {[info exists ::env(TYP_LIB)]} {
    set lib_file $::env(TYP_LIB)
} else {
    if {[info exists ::env(PDK_ROOT)]} { set pdk $::env(PDK_ROOT) } else { set pdk /opt/pdk }
    set lib_file $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
}
if {[info exists ::env(NETLIST)]} { set netlist $::env(NETLIST) } else { set netlist build/rtl/vref_cal_syn.v }
set vddd_lib 1.2 ;# nominal voltage of the typical Liberty (its name: typ_1p20V)

read_liberty $lib_file
read_verilog $netlist
link_design vref_cal

create_clock -name clk -period 1000 [get_ports clk]   ;# ns: 1 MHz
set_input_delay 0 -clock clk [get_ports {rst_n ok good cmp}]

# Activity (toggles per clock period). rst_n, ok and good change once per power-up: 0.
# cmp follows the latch: at most one change per strobe, one strobe in five cycles: 0.2.
# The flops' own activity is propagated from these.
set_power_activity -input_port rst_n -activity 0
set_power_activity -input_port ok    -activity 0
set_power_activity -input_port good  -activity 0
set_power_activity -input_port cmp   -activity 0.2

report_power
set total_w [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "logic_ua = %.4f" [expr {$total_w / $vddd_lib * 1e6}]]
