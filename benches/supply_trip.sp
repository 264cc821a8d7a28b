supply_trip: supply_ok against a slow vdd triangle

* supply
vsup vsrc 0 pwl(0 0 2m {vdd} 2.9m 2.0 3m 2.0)
.csparam vtop = {vdd-0.01}
rsup vsrc vdd 100

* blocks
xcore vdd 0 vbp vbpc su vbe3 rct vref vref_core
xsu vdd 0 vbp su ok startup
vgd vdd vdd_gd 0
xgood vdd_gd 0 vbp good supply_ok
cgood good 0 5f
cok ok 0 5f

* good against half of vdd
bdg dg 0 v=v(good)-0.5*v(vdd)

* max step 0.4 us: at 1 us the kit's VBIC npn stalled ("timestep too small") as GOOD switched.
* trtol 1 (default 7): with trapezoidal steps of 0.2 to 0.4 us taken into GOOD's switching, the npn
* units stalled there at some corners whatever gmin, cshunt or gear
.option trtol=1
.tran 100n 3m 0 0.4u

.control
run
meas tran t_1v when v(vdd)=1.0 rise=1
meas tran t_top when v(vdd)=$&vtop rise=1
meas tran t_22 when v(vdd)=2.2 rise=1
meas tran good_rise_v find v(vdd) when v(dg)=0 rise=1 from=$&t_1v
meas tran good_fall_v find v(vdd) when v(dg)=0 fall=1 from=$&t_top
meas tran good_low_max_v max v(good) from=0 to=$&t_22
meas tran igd avg i(vgd) from=1.9m to=2.0m
let i_supply_ok_ua = igd * 1e6
print i_supply_ok_ua
.endc
.end
