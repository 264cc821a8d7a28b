supply_trip: supply_ok against a slow vdd triangle

.include $ROOT/spice/vref_analog.spice

* supplies, vddd present throughout
vsup vsrc 0 pwl(0 0 2m {vdd} 2.9m 2.0 3m 2.0)
.csparam vtop = {vdd-0.01}
rsup vsrc vdd 100
vsupd vdsrc 0 {vddd}
rsupd vdsrc vddd 10
vgd vdd vdd_gd 0

* the analog part, the supply monitor's supply through an ammeter
xa vdd vddd 0 vref trim5 trim4 trim3 trim2 trim1 trim0
+ os_d5 os_d4 os_d3 os_d2 os_d1 os_d0 cal_d strobe_d cmp_d ok_d good_d
+ vdd vdd_gd vdd vdd amp_out amp_out rct rct rct vref vref iflat iflat vgr vref_blocks

* logic side: trim and offset at code 32, cal and strobe low, a gate on each output
rt5 trim5 vddd 1k
rt4 trim4 0 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
ros5 os_d5 vddd 1k
ros4 os_d4 0 1k
ros3 os_d3 0 1k
ros2 os_d2 0 1k
ros1 os_d1 0 1k
ros0 os_d0 0 1k
rcal cal_d 0 1k
rstb strobe_d 0 1k
ccmp cmp_d 0 5f
cok ok_d 0 5f
cgood good_d 0 5f

* good against half of vdd
bdg dg 0 v=v(xa.good)-0.5*v(vdd)

* max step 0.4 us: at 1 us the kit's VBIC npn stalled ("timestep too small") as GOOD switched.
* trtol 1 (default 7): with trapezoidal steps of 0.2 to 0.4 us taken into GOOD's switching, the npn
* units stalled there at some corners whatever gmin, cshunt or gear.
* gmin 1e-15: without it the core's npn units stalled at tt, -40 C, as VDD passed 0.54 V
* cshunt 1e-17: with the 3u/6u mirror in supply_ok they stalled there again
.option trtol=1 gmin=1e-15 cshunt=1e-17
.tran 100n 3m 0 0.4u

.control
run
meas tran t_1v when v(vdd)=1.0 rise=1
meas tran t_top when v(vdd)=$&vtop rise=1
meas tran t_22 when v(vdd)=2.2 rise=1
meas tran good_rise_v find v(vdd) when v(dg)=0 rise=1 from=$&t_1v
meas tran good_fall_v find v(vdd) when v(dg)=0 fall=1 from=$&t_top
meas tran good_low_max_v max v(xa.good) from=0 to=$&t_22
meas tran igd avg i(vgd) from=1.9m to=2.0m
let i_supply_ok_ua = igd * 1e6
print i_supply_ok_ua
.endc
.end
