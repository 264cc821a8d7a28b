sign: sign of the calibration through the transistors

.include $ROOT/spice/vref_cal_dig.spice
.model vref_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vref_cal.vvp"]

.param offset_mv = 5
.csparam offset_v = {offset_mv*1m}
.param tramp = 10u
.csparam tstop = 105u

* klu: the same figures as the default solver, about 8 % sooner
.option klu

* supplies and logic inputs
Vvdd   vdd_src  0 PWL(0 0 {tramp} {vdd})
Rvdd   vdd_src  VDD 10
Vvddd  vddd_src 0 PWL(0 0 {tramp} {vddd})
Rvddd  vddd_src VDDD 10
Vrst   rst_src  0 PWL(0 0 {tramp} 0 {tramp+2n} {vddd})
Rrst   rst_src  RST_N 1k
Vclk   clk_src  0 PULSE(0 {vddd} {tramp+250n} 2n 2n 498n 1u)
Rclk   clk_src  CLK 1k

* the analog blocks (as in vref_analog), trim at mid code through its level shifters
xcore  VDD 0 vbp vbpc su vbe3 rct VREF vref_core
xsu    VDD 0 vbp su ok startup
xsok   VDD 0 vbp good supply_ok
xtrim  VDD 0 vbp vbpc VREF t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 ptat_trim
xamp   VDD 0 vbp vbpc vbe3 rct amp_out iflat cal calb os5 os4 os3 os2 os1 os0
+      osb5 osb4 osb3 osb2 osb1 osb0 ctat_amp
xfol   VDD 0 vbp vbpc amp_out rct VREF vgr iflat cal calb ctat_follower
xlat   VDD 0 strobe amp_out vgr q latch
xdn_q    VDDD 0 q    cmp_d  ls_down
xdn_ok   VDDD 0 ok   ok_d   ls_down
xdn_good VDDD 0 good good_d ls_down
xup_os5 VDD VDDD 0 os_d5 os5 osb5 ls_up
xup_os4 VDD VDDD 0 os_d4 os4 osb4 ls_up
xup_os3 VDD VDDD 0 os_d3 os3 osb3 ls_up
xup_os2 VDD VDDD 0 os_d2 os2 osb2 ls_up
xup_os1 VDD VDDD 0 os_d1 os1 osb1 ls_up
xup_os0 VDD VDDD 0 os_d0 os0 osb0 ls_up
xup_cal VDD VDDD 0 cal_d cal calb ls_up
xup_stb VDD VDDD 0 strobe_d strobe strobe_b ls_up
Rt5 TRIM5 VDDD 1k
Rt4 TRIM4 0 1k
Rt3 TRIM3 0 1k
Rt2 TRIM2 0 1k
Rt1 TRIM1 0 1k
Rt0 TRIM0 0 1k
xup_t5  VDD VDDD 0 TRIM5 t5 tb5 ls_up
xup_t4  VDD VDDD 0 TRIM4 t4 tb4 ls_up
xup_t3  VDD VDDD 0 TRIM3 t3 tb3 ls_up
xup_t2  VDD VDDD 0 TRIM2 t2 tb2 ls_up
xup_t1  VDD VDDD 0 TRIM1 t1 tb1 ls_up
xup_t0  VDD VDDD 0 TRIM0 t0 tb0 ls_up

* logic
xdig VDDD 0 CLK RST_N ok_d good_d cmp_d os_d5 os_d4 os_d3 os_d2 os_d1 os_d0 cal_d strobe_d
+    READY CAL_SAT vref_cal_dig

* loads
XMload nl_d VREF nl_s VDD sg13_hv_pmos w=20u l=1u ng=1 m=1
Rload_s VDD nl_s 100k
Rload_d nl_d 0 100k
Xcload VREF 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
Cready READY 0 5f
Ccsat  CAL_SAT 0 5f

.control
set num_threads=1
* The offset is put in as a threshold shift of the non-inverting input transistor: during CAL
* both input gates sit on INP inside the cell, so a source at the pin would be common to both.
alter @n.xamp.xm1.nsg13_hv_pmos[delvto] = $&offset_v
save v(VDD) v(VDDD) v(VREF) v(READY) v(CAL_SAT) v(RST_N) i(Vvdd) i(Vvddd) v(vbe3) v(rct)
+ v(q) v(strobe) v(cal) v(os5) v(os4) v(os3) v(os2) v(os1) v(os0) v(cmp_d) v(ok_d) v(good_d)
* tolerances as in the start-up bench: trtol 1 and a 20 ns step limit until READY, then
* trtol 7 and a step limit of a fiftieth of the run
stop when v(READY) > 0.5
tran 20n $&tstop
let tnow = time[length(time)-1]
if tnow lt tstop - 1n
  delete all
  set xtrtol=7
  set nostepsizelimit
  resume
end
let vdd = v(VDD)
let vddd = v(VDDD)
let vref = v(VREF)
let ready = v(READY)
let calsat = v(CAL_SAT)
let rstn = v(RST_N)
let vinp = v(vbe3)
let vinm = v(rct)
let boff = offset_v + 0 * v(VDD)
let cmpd = v(cmp_d)
let okd = v(ok_d)
let goodd = v(good_d)
let ivdd = i(Vvdd)
let ivddd = i(Vvddd)
set wr_vecnames
set wr_singlescale
wrdata sign.dat vdd vddd vref ready calsat rstn vinp vinm boff q strobe cal os5 os4 os3 os2 os1 os0 cmpd okd goodd ivdd ivddd
.endc
.end
