core_start: PTAT core and its start-up branch from a VDD ramp of {ramp_us} us
* vref_core + startup, loaded by their mirrors: a ptat_trim at mid code 32 into the core's own
* R_OUT (VREF), and one unit pair (the bias contract's copy) into a 0 V ammeter: its current is
* the core's unit current I_U, the figure that must settle. The CTAT side (amplifier, follower) is
* absent, so RCT rests at VSS through R_CTAT.
* VDD: 0 -> {vdd} in {ramp_us} us through 100 ohm. Trim pins through 1 kOhm at VDD level.
* Prints t_settle_us (end of ramp until I_U stays within 1% of its final value, the mean of the
* run's last 20 us; 0 if already there), i_core_ua (final I_U), i_startup_ua (start-up cell's
* supply current, mean of the last 20 us), i_vdd_ua (whole deck's supply current, same window).

vsup vsrc 0 pwl(0 0 {ramp_us*1u} {vdd})
rsup vsrc vdd 100
vsu vdd vdd_su 0

xcore vdd 0 vbp vbpc su vbe3 rct vref vref_core
xsu vdd_su 0 vbp su ok startup
xtrim vdd 0 vbp vbpc vref t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 ptat_trim

* code 32: T5 = 1, T4..T0 = 0
rt5 t5 vdd 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
rtb5 tb5 0 1k
rtb4 tb4 vdd 1k
rtb3 tb3 vdd 1k
rtb2 tb2 vdd 1k
rtb1 tb1 vdd 1k
rtb0 tb0 vdd 1k

* the unit copy of the bias contract: W=4u L=20u at VBP, W=4u L=2u cascode at VBPC
xmu nu vbp vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=1
xmuc iu vbpc nu vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
viu iu 0 0

* the OK output loaded by an ls_down input (a few fF)
cok ok 0 5f

* the ramp time as a node, for the .control arithmetic below (no circuit attached)
vramp rampref 0 {ramp_us}
.param t_end={ramp_us*1u + 120u}
* max step 20 ns on the fast ramp: at 0.05 us and above the kit's VBIC npn stalled ('timestep too small')
.tran 20n {t_end} 0 {min(0.2u, ramp_us*1u/500)}

.control
* trap integration: gear stalled ("timestep too small" at Q1) while the core switched on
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
