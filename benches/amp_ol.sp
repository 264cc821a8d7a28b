amp_ol: ctat amplifier open loop in the closed ctat loop

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 10

* blocks
xcore vdd 0 vbp vbpc su vbe3 rct vref vref_core
xsu   vdd 0 vbp su ok startup
xtrim vdd 0 vbp vbpc vref t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 ptat_trim
vamp vdd vdd_amp 0
xamp  vdd_amp 0 vbp vbpc vbe3 rct amp_out iflat cal calb os5 os4 os3 os2 os1 os0
+     osb5 osb4 osb3 osb2 osb1 osb0 ctat_amp
vinj  g amp_out dc 0 ac 1
vfol vdd vdd_fol 0
xfol  vdd_fol 0 vbp vbpc g rct_f ictat_f vgr iflat cal calb ctat_follower
vfs   rct_f rct 0
vfi   ictat_f vref 0
xlat  vdd 0 strobe amp_out vgr q latch

* vref load, a buffer gate and 1 pF
xmload 0 vref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
xcload vref 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* controls: cal low, offset and trim at code 32, strobe low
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

* 1 TOhm from every node to ground: without it the whole loop's operating point fails to
* converge at tt, -40 C, in gmin and source stepping alike.
.option rshunt=1e12

.control
op
let ictat_ua = i(vfi)*1e6
let copy_err_pct = (i(vfi)/i(vfs) - 1)*100
print ictat_ua copy_err_pct
ac dec 40 1 1e9
let a = v(amp_out)/(v(vbe3) - v(rct))
let adb = db(a)
let aph = 180*cph(a)/pi
meas ac dc_gain_db find adb at=1
meas ac gbw when adb=0 fall=1
meas ac ph_gbw_deg find aph at=gbw
let gbw_khz = gbw/1e3
print dc_gain_db gbw_khz ph_gbw_deg
tran 20n 20u
meas tran iamp avg i(vamp) from=10u to=20u
meas tran ifol avg i(vfol) from=10u to=20u
let idd_amp_ua = iamp*1e6
let idd_fol_ua = ifol*1e6
print idd_amp_ua idd_fol_ua
.endc
.end
