loop: the closed CTAT loop, broken at the amplifier output for its loop gain
* vref_core + startup give the bias (VBP, VBPC), Q3 (VBE3) and R_CTAT (RCT); ptat_trim at its
* mid code 32 feeds VREF; ctat_amp drives ctat_follower, whose source is RCT. CAL = 0, offset
* code 32. The loop is broken between the amplifier's OUT and the follower's G by a series AC
* voltage source (Middlebrook; DC-closed, so the operating point is the closed loop's). The
* follower's gate is a high impedance, the amplifier's output a low one above the loop's
* unity-gain frequency, so T = -v(amp side) / v(follower side).
* Loads: amp OUT also drives the latch's INP (its real next stage, strobe held low); VGR the
* latch's INM; VREF a reference buffer's input gate (hv PMOS 20u/1u) and 1 pF of routing and
* decoupling (cap_cmim), as in the whole-IP bench.
* VDD through 10 ohm. CAL, CALB, OS and TRIM from bench sources through 1 kOhm.
* Prints pm_deg (180 + phase of T where |T| = 1), ugf_khz (that frequency) and dc_gain_db
* (|T| at 1 Hz).

vsup vsrc 0 {vdd}
rsup vsrc vdd 10

xcore vdd 0 vbp vbpc su vbe3 rct vref vref_core
xsu   vdd 0 vbp su ok startup
xtrim vdd 0 vbp vbpc vref t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 ptat_trim
xamp  vdd 0 vbp vbpc vbe3 rct amp_out iflat cal calb os5 os4 os3 os2 os1 os0
+     osb5 osb4 osb3 osb2 osb1 osb0 ctat_amp
vinj  g amp_out dc 0 ac 1
xfol  vdd 0 vbp vbpc g rct vref vgr iflat cal calb ctat_follower
xlat  vdd 0 strobe amp_out vgr q latch

* next stage of VREF: a buffer's input gate and 1 pF of routing and decoupling
xmload 0 vref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
xcload vref 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* bench controls: CAL = 0, offset code 32 (100000), TRIM 32, strobe low
rcal  cal 0 1k
rcalb calb vdd 1k
rstb  strobe 0 1k
ros5  os5 vdd 1k
ros4  os4 0 1k
ros3  os3 0 1k
ros2  os2 0 1k
ros1  os1 0 1k
ros0  os0 0 1k
rosb5 osb5 0 1k
rosb4 osb4 vdd 1k
rosb3 osb3 vdd 1k
rosb2 osb2 vdd 1k
rosb1 osb1 vdd 1k
rosb0 osb0 vdd 1k
rt5  t5 vdd 1k
rt4  t4 0 1k
rt3  t3 0 1k
rt2  t2 0 1k
rt1  t1 0 1k
rt0  t0 0 1k
rtb5 tb5 0 1k
rtb4 tb4 vdd 1k
rtb3 tb3 vdd 1k
rtb2 tb2 vdd 1k
rtb1 tb1 vdd 1k
rtb0 tb0 vdd 1k

* 1 Tohm from every node to ground: without it the operating point of the whole loop with the
* kit's rppd and npn models failed to converge at tt, -40 C (gmin and source stepping both).
.option rshunt=1e12

.control
op
print v(vbe3) v(rct) v(amp_out) v(vgr) v(vref)
ac dec 40 1 1e9
let t = -v(amp_out)/v(g)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac dc_gain_db find tdb at=1
meas ac ugf when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf
let pm_deg = 180 + ph_ugf
let ugf_khz = ugf/1e3
print pm_deg ugf_khz dc_gain_db
.endc
.end
