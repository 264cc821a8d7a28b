amp_ol: ctat amplifier open loop in the closed ctat loop

.include $ROOT/spice/vref_analog.spice

* supplies
vsup vsrc 0 {vdd}
rsup vsrc vdd 10
vsupd vdsrc 0 {vddd}
rsupd vdsrc vddd 10

* the analog part: the amplifier's and the follower's supplies through ammeters, the loop
* broken at the amplifier's output for AC, and the follower's source and copy through ammeters
xa vdd vddd 0 vref trim5 trim4 trim3 trim2 trim1 trim0
+ os_d5 os_d4 os_d3 os_d2 os_d1 os_d0 cal_d strobe_d cmp_d ok_d good_d
+ vdd vdd vdd_amp vdd_fol amp_out g rct rct rct_f ictat_f vref iflat iflat vgr vref_blocks
vamp vdd vdd_amp 0
vfol vdd vdd_fol 0
vinj  g amp_out dc 0 ac 1
vfs   rct_f rct 0
vfi   ictat_f vref 0

* vref load, a buffer gate and 1 pF
xmload 0 vref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
xcload vref 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* logic side: cal low, strobe low, offset and trim at code 32, a gate on each output
rcal  cal_d 0 1k
rstb  strobe_d 0 1k
ros5  os_d5 vddd 1k
ros4  os_d4 0 1k
ros3  os_d3 0 1k
ros2  os_d2 0 1k
ros1  os_d1 0 1k
ros0  os_d0 0 1k
rt5   trim5 vddd 1k
rt4   trim4 0 1k
rt3   trim3 0 1k
rt2   trim2 0 1k
rt1   trim1 0 1k
rt0   trim0 0 1k
ccmp  cmp_d 0 5f
cok   ok_d 0 5f
cgood good_d 0 5f

* 1 TOhm from every node to ground: without it the whole loop's operating point fails to
* converge at tt, -40 C, in gmin and source stepping alike.
.option rshunt=1e12

.control
op
let ictat_ua = i(vfi)*1e6
let copy_err_pct = (i(vfi)/i(vfs) - 1)*100
print ictat_ua copy_err_pct
ac dec 40 1 1e9
let a = v(amp_out)/(v(xa.vbe3) - v(rct))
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
