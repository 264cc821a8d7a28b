* startup: the whole GIRDER-VREF IP (analog transistors, level shifters, latch and the
* calibration logic in d_cosim) from a 10 us ramp of VDDD at t = 0, with RST_N released and CLK
* (1 MHz) started at the end of it, and a ramp of VDD of ramp_us starting at vdd_delay_us (10 us
* from 0 for the locked rows: both supplies together; 1000 us for the review's slow ramp; a
* start 50 us late for its late-VDD case). TRIM at its mid code 32.
* Figures: benches/post/startup.py.
*
* The world around the IP, as a designer would have it on the chip:
* - VDD and VDDD come from regulators through 10 ohm of wiring each (supply source impedance).
* - CLK, RST_N and TRIM come from the chip's logic: 2 ns edges through 1 kOhm (a small driver).
* - VREF drives gates only (architecture, pins): its next stage is taken as the input pair of a
*   reference buffer, one hv PMOS gate of W = 20 um, L = 1 um, plus 1 pF of routing and local
*   decoupling (a cap_cmim of 1 pF).
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_cal_dig.spice
.include $ROOT/spice/girder_vref.spice
.model vref_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vref_cal.vvp"]

.param ramp_us = 10
.param vdd_delay_us = 0
.param tstop_us = 200
* VDD's ramp may start after VDDD's and RST_N's (vdd_delay_us): the review's late-VDD case (F3)
.param tramp = {ramp_us*1u}
.param tramp_d = 10u
.param tvdd0 = {vdd_delay_us*1u}
.csparam tstop = {tstop_us*1u}
.param tstop_mm_us = 112
.csparam tstop_mm = {tstop_mm_us*1u}
* A VDD dip after READY (review F3 and the stopped-clock case): VDD falls to dip_v in 1 us at
* dip_at_us, stays dip_us, and returns in 1 us. The default puts it far after the run's end.
.param dip_at_us = 1e6
.param dip_us = 20
.param dip_v = 2.0
.param tdip = {dip_at_us*1u}
.param tdip1 = {(dip_at_us+dip_us)*1u}
* CLK stopped from clk_stop_us to clk_resume_us (the stopped-clock case); default: never.
.param clk_stop_us = 1e6
.param clk_resume_us = 2e6

* supplies
Vvdd   vdd_src  0 PWL(0 0 {tvdd0+1n} 0 {tvdd0+tramp} {vdd} {tdip} {vdd} {tdip+1u} {dip_v}
+ {tdip1+1u} {dip_v} {tdip1+2u} {vdd})
Rvdd   vdd_src  VDD 10
Vvddd  vddd_src 0 PWL(0 0 {tramp_d} {vddd})
Rvddd  vddd_src VDDD 10

* logic inputs of the IP: RST_N released and CLK started at the end of VDDD's ramp
Vrst   rst_src  0 PWL(0 0 {tramp_d} 0 {tramp_d+2n} {vddd})
Rrst   rst_src  RST_N 1k
Vclk   clk_raw  0 PULSE(0 {vddd} {tramp_d+250n} 2n 2n 498n 1u)
Bclk   clk_src  0 V = (time < {clk_stop_us*1u} || time > {clk_resume_us*1u}) ? v(clk_raw) : 0
Rclk   clk_src  CLK 1k
* TRIM = 32 (100000): each pin tied through 1 kOhm to the logic supply or ground
Rt5 TRIM5 VDDD 1k
Rt4 TRIM4 0 1k
Rt3 TRIM3 0 1k
Rt2 TRIM2 0 1k
Rt1 TRIM1 0 1k
Rt0 TRIM0 0 1k

xdut VDD 0 VDDD CLK RST_N TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF READY CAL_SAT girder_vref

* VREF's next stage: buffer input gate and 1 pF
XMload nl_d VREF nl_s VDD sg13_hv_pmos w=20u l=1u ng=1 m=1
Rload_s VDD nl_s 100k
Rload_d nl_d 0 100k
Xcload VREF 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
* READY and CAL_SAT go to the chip's logic: one gate each, about 5 fF
Cready READY 0 5f
Ccsat  CAL_SAT 0 5f

.control
set num_threads=1
save v(VDD) v(VDDD) v(VREF) v(READY) v(CAL_SAT) v(RST_N) i(Vvdd) i(Vvddd)
+ v(xdut.xana.vbe3) v(xdut.xana.rct) v(xdut.xana.q) v(xdut.xana.strobe) v(xdut.xana.cal)
+ v(xdut.xana.os5) v(xdut.xana.os4) v(xdut.xana.os3) v(xdut.xana.os2) v(xdut.xana.os1)
+ v(xdut.xana.os0) v(xdut.cmp_d) v(xdut.ok_d) v(xdut.good_d)
* a run with the kit's mismatch draw serves only offset_cal, which is read 10 to 15 us after
* READY, so it stops at tstop_mm_us; the bench's load device shows the draw as a nonzero delvto
let trun = tstop
let mm_draw = @n.xmload.nsg13_hv_pmos[delvto]
if mm_draw ne 0
  let trun = tstop_mm
end
* max step 20 ns: on larger steps the kit's npn13G2 stops with "timestep too small" as the core switches on
tran 10n $&trun 0 20n
let vdd = v(VDD)
let vddd = v(VDDD)
let vref = v(VREF)
let ready = v(READY)
let calsat = v(CAL_SAT)
let rstn = v(RST_N)
let vinp = v(xdut.xana.vbe3)
let vinm = v(xdut.xana.rct)
let q = v(xdut.xana.q)
let strobe = v(xdut.xana.strobe)
let cal = v(xdut.xana.cal)
let os5 = v(xdut.xana.os5)
let os4 = v(xdut.xana.os4)
let os3 = v(xdut.xana.os3)
let os2 = v(xdut.xana.os2)
let os1 = v(xdut.xana.os1)
let os0 = v(xdut.xana.os0)
let cmpd = v(xdut.cmp_d)
let okd = v(xdut.ok_d)
let goodd = v(xdut.good_d)
let ivdd = i(Vvdd)
let ivddd = i(Vvddd)
set wr_vecnames
set wr_singlescale
wrdata startup.dat vdd vddd vref ready calsat rstn vinp vinm q strobe cal os5 os4 os3 os2 os1 os0 cmpd okd goodd ivdd ivddd
.endc
.end
