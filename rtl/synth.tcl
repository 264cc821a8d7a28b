# synthesis to the kit's sg13g2 cells, typical liberty

if {[info exists ::env(TYP_LIB)]} {
    set lib $::env(TYP_LIB)
} else {
    if {[info exists ::env(PDK_ROOT)]} { set pdk $::env(PDK_ROOT) } else { set pdk /opt/pdk }
    set lib $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
}
file mkdir build/rtl

# the cells as black boxes with port directions, so check sees their outputs drive
yosys read_liberty -lib $lib
yosys read_slang rtl/vref_cal.sv
yosys hierarchy -check -top vref_cal
yosys synth -top vref_cal -flatten
# flops with asynchronous reset or set onto the kit's flops; the set ones become reset flops
# with inverters (dfflegalize inside dfflibmap)
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
yosys opt_clean -purge
# constants from tie cells, no undriven nets
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys setundef -zero
yosys opt_clean -purge
yosys check -assert
yosys tee -o build/rtl/vref_cal_syn.stat stat -liberty $lib
yosys write_verilog -noattr -noexpr build/rtl/vref_cal_syn.v
