core_start: ptat core start-up from a vdd ramp of {ramp_us} us

.include $ROOT/spice/vref_analog.spice

* supplies, vddd present before vdd
vsup vsrc 0 pwl(0 0 {ramp_us*1u} {vdd})
rsup vsrc vdd 100
vsupd vdsrc 0 {vddd}
rsupd vdsrc vddd 10
vsu vdd vdd_su 0

* the analog part, the start-up cell's supply through an ammeter
xa vdd vddd 0 vref trim5 trim4 trim3 trim2 trim1 trim0
+ os_d5 os_d4 os_d3 os_d2 os_d1 os_d0 cal_d strobe_d cmp_d ok_d good_d
+ vdd_su vdd vdd vdd amp_out amp_out rct rct rct vref vref iflat iflat vgr vref_blocks

* logic side as the logic holds it in reset: cal high, offset and trim at code 32, strobe low,
* a gate on each output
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
rcal cal_d vddd 1k
rstb strobe_d 0 1k
ccmp cmp_d 0 5f
cok ok_d 0 5f
cgood good_d 0 5f

* unit copy of the bias into an ammeter
xmu nu xa.vbp vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=1
xmuc iu xa.vbpc nu vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
viu iu 0 0

* ramp time as a node
vramp rampref 0 {ramp_us}
* 60 us after the ramp: the core current's mean over the last 20 us equals that of a run to
* 120 us to five digits at every corner and temperature of the 10 us ramp (scratch runs of this
* deck at commit d82e035), and t_settle_us is equal within 0.04 us
.param t_end={ramp_us*1u + 60u}
* Keep the 20 ns step limit on the fast ramp: at 50 ns and above the npn13G2 units stall
* ("timestep too small").
* trtol 1 (default 7): with trtol 7 the npn13G2 units stalled as GOOD switched.
* gmin 1e-15: with the default the 1 ms ramp at tt, 27 C stalled as VDD passed 0.5 V (T24)
* cshunt 1e-17 and a step limit of 0.2 us on the 1 ms ramp: with supply_ok's 3u/6u mirror the
* 1 ms ramp stalled there at fast_hot, -40 C with 0.3 us, and at slow_cold, 27 C with cshunt alone
.option trtol=1 method=gear gmin=1e-15 cshunt=1e-17
.tran 20n {t_end} 0 {min(0.2u, ramp_us*1u/500)}

.control
* Gear integration: with trapezoidal integration the core of 16:128 units stalled at fast_hot,
* 27 C ("timestep too small" at a Q2 unit, 1.8 us); gear gives every case, t_settle_us within
* 0.2 us of the trapezoidal runs that pass (design notes, T23). An older core had stalled with gear.
run
let t_ramp = v(rampref)[0] * 1e-6
let t_stop = time[length(time) - 1]
let t0 = t_stop - 20e-6
meas tran iu_fin avg i(viu) from=$&t0 to=$&t_stop
meas tran isu_fin avg i(vsu) from=$&t0 to=$&t_stop
meas tran ivdd_fin avg i(vsup) from=$&t0 to=$&t_stop
let out = abs(i(viu) - iu_fin) gt (0.01 * abs(iu_fin))
let t_last = vecmax(time * out)
let t_settle_us = (t_last - t_ramp) * 1e6
if t_settle_us lt 0
  let t_settle_us = 0
end
let i_core_ua = iu_fin * 1e6
let i_startup_ua = isu_fin * 1e6
let i_vdd_ua = -ivdd_fin * 1e6
print t_settle_us i_core_ua i_startup_ua i_vdd_ua
.endc
.end
