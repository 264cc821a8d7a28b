core_start: ptat core start-up from a vdd ramp of {ramp_us} us

* supply
vsup vsrc 0 pwl(0 0 {ramp_us*1u} {vdd})
rsup vsrc vdd 100
vsu vdd vdd_su 0

* blocks
xcore vdd 0 vbp vbpc su vbe3 rct vref vref_core
xsu vdd_su 0 vbp su ok startup
xtrim vdd 0 vbp vbpc vref t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 ptat_trim

* trim at code 32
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

* unit copy of the bias into an ammeter
xmu nu vbp vdd vdd sg13_hv_pmos w=4u l=20u ng=1 m=1
xmuc iu vbpc nu vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
viu iu 0 0

* ok into an ls_down input
cok ok 0 5f

* ramp time as a node
vramp rampref 0 {ramp_us}
.param t_end={ramp_us*1u + 120u}
* Keep the 20 ns step limit on the fast ramp: at 50 ns and above the npn13G2 units stall
* ("timestep too small").
.tran 20n {t_end} 0 {min(0.2u, ramp_us*1u/500)}

.control
* Trapezoidal integration: gear stalled at Q1 ("timestep too small") while the core switched on.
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
