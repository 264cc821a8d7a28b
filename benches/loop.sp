loop: closed ctat loop broken at the amplifier output

.include $ROOT/spice/vref_analog.spice

* supplies
vsup vsrc 0 {vdd}
rsup vsrc vdd 10
vsupd vdsrc 0 {vddd}
rsupd vdsrc vddd 10

* the analog part, broken between the amplifier's output and the follower's gate
xa vdd vddd 0 vref trim5 trim4 trim3 trim2 trim1 trim0
+ os_d5 os_d4 os_d3 os_d2 os_d1 os_d0 cal_d strobe_d cmp_d ok_d good_d
+ vdd vdd vdd vdd amp_out g rct rct rct vref vref iflat iflat vgr vref_blocks
vinj  g amp_out dc 0 ac 1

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
print v(xa.vbe3) v(rct) v(amp_out) v(vgr) v(vref)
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
