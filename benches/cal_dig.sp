cal_dig: calibration logic with latch, level shifters and a stand-in amplifier

.include "$ROOT/spice/vref_cal_dig.spice"
.model vref_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vref_cal.vvp"]
.param vos = -5.3m
.param lsb = 0.5m
.param vgr = 1.6

* supplies
vvdd vddsrc 0 pwl(0 0 10u {vdd})
rvdd vddsrc vdd_l 10
vvddd vdddsrc 0 pwl(0 0 10u {vddd})
rvddd vdddsrc vddd_l 10

* logic inputs
vclkr clkr 0 pulse(0 1 0.5u 2n 2n 498n 1u)
vclke clke 0 pwl(0 1 90u 1 90.002u 0 105u 0 105.002u 1)
bclk clksrc 0 v = {vddd} * v(clkr) * v(clke)
rclk clksrc clk 1k
vrst rstsrc 0 pwl(0 0 12u 0 12.002u {vddd})
rrst rstsrc rst_n 1k
vgood goodsrc 0 pwl(0 0 11u 0 11.002u {vddd} 95u {vddd} 95.002u 0 100u 0 100.002u {vddd})
rgood goodsrc good 1k
vok oksrc 0 pwl(0 0 12u 0 12.002u {vddd})
rok oksrc ok 1k

xdig vddd_l 0 clk rst_n ok good cmp os5 os4 os3 os2 os1 os0 cal strobe ready cal_sat vref_cal_dig
cready ready 0 10f
ccalsat cal_sat 0 10f

* level shifters up
xu5 vdd_l vddd_l 0 os5 h5 hb5 ls_up
xu4 vdd_l vddd_l 0 os4 h4 hb4 ls_up
xu3 vdd_l vddd_l 0 os3 h3 hb3 ls_up
xu2 vdd_l vddd_l 0 os2 h2 hb2 ls_up
xu1 vdd_l vddd_l 0 os1 h1 hb1 ls_up
xu0 vdd_l vddd_l 0 os0 h0 hb0 ls_up
xuc vdd_l vddd_l 0 cal hcal hbcal ls_up
xus vdd_l vddd_l 0 strobe hstr hbstr ls_up
c5 h5 0 30f
c4 h4 0 30f
c3 h3 0 30f
c2 h2 0 30f
c1 h1 0 30f
c0 h0 0 30f
cb5 hb5 0 30f
cb4 hb4 0 30f
cb3 hb3 0 30f
cb2 hb2 0 30f
cb1 hb1 0 30f
cb0 hb0 0 30f
ccal hcal 0 30f
cbcal hbcal 0 30f
cbstr hbstr 0 30f

* amplifier stand-in, bench only
bcode codehv 0 v = (v(h5) > {vdd/2}) * 32 + (v(h4) > {vdd/2}) * 16 + (v(h3) > {vdd/2}) * 8
+ + (v(h2) > {vdd/2}) * 4 + (v(h1) > {vdd/2}) * 2 + (v(h0) > {vdd/2})
bamp ampsrc 0 v = {vgr} + tanh(3000 * ({vos} + (v(codehv) - 32) * {lsb} - {lsb} / 2))
ramp ampsrc amp 1k
camp amp 0 100f
vvgr vgrsrc 0 {vgr}
rvgr vgrsrc vgr_n 1k

* latch and ls_down
xlat vdd_l 0 hstr amp vgr_n q latch
xdn vddd_l 0 q cmp ls_down

* code held at the VDDD pins, for the figures
bcoded coded 0 v = (v(os5) > {vddd/2}) * 32 + (v(os4) > {vddd/2}) * 16 + (v(os3) > {vddd/2}) * 8
+ + (v(os2) > {vddd/2}) * 4 + (v(os1) > {vddd/2}) * 2 + (v(os0) > {vddd/2})

.csparam vddd_c = {vddd}

.control
set num_threads=1
save v(clk) v(rst_n) v(good) v(ready) v(cal_sat) v(coded) v(cal) v(strobe) v(cmp) v(amp)
tran 5n 190u
let h = vddd_c/2
meas tran t_rst when v(rst_n)=h rise=1
meas tran t_rdy when v(ready)=h rise=1
meas tran code find v(coded) at=88u
meas tran satv find v(cal_sat) at=88u
meas tran t_gfall when v(good)=h fall=1
meas tran t_rfall when v(ready)=h fall=1
meas tran rdy_99 find v(ready) at=99u
meas tran t_clk2 when v(clk)=h rise=1 from=104u
meas tran t_rdy2 when v(ready)=h rise=1 from=100u
meas tran code_again find v(coded) at=189u
let ready_t_us = 1e6 * (t_rdy - t_rst)
let cal_sat = (satv gt h)
let ready_drop_ns = 1e9 * (t_rfall - t_gfall)
let ready_low_clkstop = (rdy_99 lt h)
let ready_again_t_us = 1e6 * (t_rdy2 - t_clk2)
echo "ready_t_us = $&ready_t_us"
echo "cal_sat = $&cal_sat"
echo "ready_drop_ns = $&ready_drop_ns"
echo "ready_low_clkstop = $&ready_low_clkstop"
echo "ready_again_t_us = $&ready_again_t_us"
.endc
.end
