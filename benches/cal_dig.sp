cal_dig: the calibration logic in d_cosim, with latch, level shifters and a stand-in amplifier
* vref_cal_dig (rtl/vref_cal.sv in Icarus behind kit sg13g2 buffers) drives the real chain:
*   OS[5:0], CAL, STROBE -> ls_up -> (OS at VDD level to the amplifier stand-in; STROBE to the
*   latch CLK); latch Q -> ls_down -> CMP.
* Only the amplifier is a stand-in (bench only): in CAL its output is
*   VGR + 3000 * (vos + (code - 32) * lsb - lsb/2), clipped to about +-1 V (tanh),
* through 1k into 100 fF, with lsb = 0.5 mV and the half-LSB shift that makes the keep-or-clear
* search round. A gain of 3000 (70 dB) stands below a two-stage amplifier's open-loop gain; the
* latch's own offset (a few mV, plus about 7 mV from kickback into unequal source capacitances,
* 100 fF against none) divides by it. With a gain of 100 the kickback offset alone (0.07 mV at
* the amplifier input) moved the code by one.
* cmp = 1 means the output is above VGR: the search clears the bit. With vos = -5.3 mV the
* search must end at code 43 (residual vos + 11 lsb = +0.2 mV, inside +-0.25 mV).
* Time line: supplies ramp 0-10 us; GOOD at 11 us, OK and RST_N at 12 us; CLK 1 MHz from the
* start. After READY, CLK stops at 90 us and GOOD falls at 95 us: READY must fall with no clock.
* GOOD returns at 100 us, CLK at 105 us: the logic calibrates again.
* Figures: code (final, as held), ready_t_us (RST_N rise to READY rise), cal_sat,
* ready_drop_ns (GOOD fall to READY fall, clock stopped), code_again (after the restart),
* ready_again_t_us (CLK restart to READY rise).

.include "$ROOT/spice/vref_cal_dig.spice"
.model vref_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vref_cal.vvp"]
.param vos = -5.3m
.param lsb = 0.5m
.param vgr = 1.6

* ---- supplies, 10 us ramps, 10 ohm ----
vvdd vddsrc 0 pwl(0 0 10u {vdd})
rvdd vddsrc vdd_l 10
vvddd vdddsrc 0 pwl(0 0 10u {vddd})
rvddd vdddsrc vddd_l 10

* ---- logic inputs at VDDD level through 1k, 2 ns edges ----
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

* ---- level shifters up (YB loaded as by the steering switches, 30 fF) ----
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

* ---- amplifier stand-in (bench only), read from the VDD-level OS lines ----
bcode codehv 0 v = (v(h5) > {vdd/2}) * 32 + (v(h4) > {vdd/2}) * 16 + (v(h3) > {vdd/2}) * 8
+ + (v(h2) > {vdd/2}) * 4 + (v(h1) > {vdd/2}) * 2 + (v(h0) > {vdd/2})
bamp ampsrc 0 v = {vgr} + tanh(3000 * ({vos} + (v(codehv) - 32) * {lsb} - {lsb} / 2))
ramp ampsrc amp 1k
camp amp 0 100f
vvgr vgrsrc 0 {vgr}
rvgr vgrsrc vgr_n 1k

* ---- latch and ls_down ----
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
