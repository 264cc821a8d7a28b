* vref_cal_dig: the calibration logic rtl/vref_cal.sv in ngspice, hand-written SPICE.
*
* The RTL runs in Icarus Verilog through the XSPICE d_cosim model (simulation="ivlng").
* Every pin meets a kit sg13g2 standard cell as transistors on VDDD, so the pins see real gate
* loads and real drivers; the XSPICE bridges sit only between those cells and the RTL.
*   inputs : pin -> sg13g2_buf_1 (VDDD) -> adc_bridge -> d_cosim
*   outputs: d_cosim -> dac_bridge (0 / VDDD) -> sg13g2_buf_2 (VDDD) -> pin
* The bridges add 1 ns each (XSPICE default); the RTL sees CLK through its input buffer.
*
* The deck that uses this subcircuit defines the co-simulation model, with the Icarus image
* built from rtl/vref_cal.sv (iverilog -g2012 -o build/rtl/vref_cal.vvp rtl/vref_cal.sv):
*   .model vref_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vref_cal.vvp"]
* and needs the global parameter vddd (the logic supply) for the bridges' levels.
*
* d_cosim port order with Icarus: the module's inputs in declaration order, then its outputs
* in declaration order, vectors MSB first:
*   inputs  clk rst_n ok good cmp
*   outputs os[5] .. os[0] cal strobe ready cal_sat
*
* Kit standard cells used: sg13g2_buf_1 (5 input buffers), sg13g2_buf_2 (10 output drivers).

.subckt vref_cal_dig VDDD VSS CLK RST_N OK GOOD CMP OS5 OS4 OS3 OS2 OS1 OS0 CAL STROBE READY
+ CAL_SAT

* ---- input buffers (X A VDD VSS): the pins' load is one buf_1 input each ----
xbi_clk   clk_b   CLK   VDDD VSS sg13g2_buf_1
xbi_rst   rst_n_b RST_N VDDD VSS sg13g2_buf_1
xbi_ok    ok_b    OK    VDDD VSS sg13g2_buf_1
xbi_good  good_b  GOOD  VDDD VSS sg13g2_buf_1
xbi_cmp   cmp_b   CMP   VDDD VSS sg13g2_buf_1

* One threshold (in_low = in_high): an adc_bridge reads UNKNOWN between two thresholds, and
* Verilog takes both 0->X and X->1 as a posedge, so a band would clock the RTL twice per edge.
* The buffer outputs swing rail to rail on VDDD with ns edges: the threshold is VDDD / 2.
aadc_in [clk_b rst_n_b ok_b good_b cmp_b] [d_clk d_rst_n d_ok d_good d_cmp] vref_cal_adc
.model vref_cal_adc adc_bridge in_low={vddd/2} in_high={vddd/2}

* ---- the RTL ----
acal [d_clk d_rst_n d_ok d_good d_cmp]
+ [d_os5 d_os4 d_os3 d_os2 d_os1 d_os0 d_cal d_strobe d_ready d_cal_sat] vref_cal_cosim

* ---- output drivers: 0 / VDDD into a buf_2 each (X A VDD VSS) ----
adac_out [d_os5 d_os4 d_os3 d_os2 d_os1 d_os0 d_cal d_strobe d_ready d_cal_sat]
+ [os5_a os4_a os3_a os2_a os1_a os0_a cal_a strobe_a ready_a cal_sat_a] vref_cal_dac
.model vref_cal_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=1n t_fall=1n

xbo_os5    OS5     os5_a     VDDD VSS sg13g2_buf_2
xbo_os4    OS4     os4_a     VDDD VSS sg13g2_buf_2
xbo_os3    OS3     os3_a     VDDD VSS sg13g2_buf_2
xbo_os2    OS2     os2_a     VDDD VSS sg13g2_buf_2
xbo_os1    OS1     os1_a     VDDD VSS sg13g2_buf_2
xbo_os0    OS0     os0_a     VDDD VSS sg13g2_buf_2
xbo_cal    CAL     cal_a     VDDD VSS sg13g2_buf_2
xbo_strobe STROBE  strobe_a  VDDD VSS sg13g2_buf_2
xbo_ready  READY   ready_a   VDDD VSS sg13g2_buf_2
xbo_calsat CAL_SAT cal_sat_a VDDD VSS sg13g2_buf_2

.ends vref_cal_dig
