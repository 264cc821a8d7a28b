* vref_cal_dig
* the deck defines the co-simulation model, with the Icarus image of rtl/vref_cal.sv:
*   .model vref_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vref_cal.vvp"]
* and the parameter vddd for the bridges' levels

.subckt vref_cal_dig VDDD VSS CLK RST_N OK GOOD CMP OS5 OS4 OS3 OS2 OS1 OS0 CAL STROBE READY
+ CAL_SAT

* input buffers
* Each pin meets a kit cell as transistors, so the analog side sees a real gate load and a
* real driver; the XSPICE bridges (1 ns each) sit only between those cells and the RTL.
xbi_clk   clk_b   CLK   VDDD VSS sg13g2_buf_1
xbi_rst   rst_n_b RST_N VDDD VSS sg13g2_buf_1
xbi_ok    ok_b    OK    VDDD VSS sg13g2_buf_1
xbi_good  good_b  GOOD  VDDD VSS sg13g2_buf_1
xbi_cmp   cmp_b   CMP   VDDD VSS sg13g2_buf_1

* One threshold at VDDD / 2 (in_low = in_high): between two thresholds the bridge reads
* UNKNOWN, and Verilog takes both 0->X and X->1 as a posedge, so CLK would count twice an edge.
aadc_in [clk_b rst_n_b ok_b good_b cmp_b] [d_clk d_rst_n d_ok d_good d_cmp] vref_cal_adc
.model vref_cal_adc adc_bridge in_low={vddd/2} in_high={vddd/2}

* rtl in icarus
* d_cosim takes the module's inputs, then its outputs, in declaration order, vectors MSB first
acal [d_clk d_rst_n d_ok d_good d_cmp]
+ [d_os5 d_os4 d_os3 d_os2 d_os1 d_os0 d_cal d_strobe d_ready d_cal_sat] vref_cal_cosim

* output drivers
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
