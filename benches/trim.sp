trim: ptat part of vref against the trim code

.include $ROOT/spice/vref_analog.spice

* supplies, vddd present before vdd
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 100
vsupd vdsrc 0 {vddd}
rsupd vdsrc vddd 10

* the analog part, the follower's copy to ground so that vref carries the ptat part alone
xa vdd vddd 0 vref trim5 trim4 trim3 trim2 trim1 trim0
+ os_d5 os_d4 os_d3 os_d2 os_d1 os_d0 cal_d strobe_d cmp_d ok_d good_d
+ vdd vdd vdd vdd amp_out amp_out rct rct rct 0 vref iflat iflat vgr vref_blocks
cvref vref 0 0.2p

* code sequence: 32 (to 60 us), 0 (60-80 us), 63 (80-100 us), 31 (100-120 us)
* Code 32 is held longest: with the CTAT side's bias loads on vbp the core's current was still
* 0.1 mV of V_REF away from its final value 25 us after the ramp.
vb5 b5 0 pwl(0 {vddd} 60u {vddd} 60.01u 0 80u 0 80.01u {vddd} 100u {vddd} 100.01u 0)
vbl bl 0 pwl(0 0 60u 0 80u 0 80.01u {vddd} 120u {vddd})
rt5 b5 trim5 1k
rt4 bl trim4 1k
rt3 bl trim3 1k
rt2 bl trim2 1k
rt1 bl trim1 1k
rt0 bl trim0 1k

* logic side: offset at code 32, cal and strobe low, a gate on each output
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

* max step 20 ns while the core starts (the kit's VBIC npn stalls on larger steps)
* gear: with trapezoidal integration the run at fast_hot, 27 C stopped with "timestep too small"
* as the code stepped from 0 to 63 (design notes, T21)
* gmin 1e-15: with the default the runs at tt and fast_hot stopped there at a code step (T24)
* cshunt 1e-17: with supply_ok's 3u/6u mirror the run at tt under trim_bit5_shunt stopped at 1.9 us
.option method=gear gmin=1e-15 cshunt=1e-17
.tran 10n 120u 0 20n

.control
run
meas tran v32 avg v(vref) from=55u to=60u
meas tran v0 avg v(vref) from=75u to=80u
meas tran v63 avg v(vref) from=95u to=100u
meas tran v31 avg v(vref) from=115u to=120u
let vptat_mid = v32
let trim_lsb_mv = (v63 - v0) / 63 * 1000
let trim_span_lo_mv = (v0 - v32) * 1000
let trim_span_hi_mv = (v63 - v32) * 1000
let trim_step_mid_mv = (v32 - v31) * 1000
print vptat_mid trim_lsb_mv trim_span_lo_mv trim_span_hi_mv trim_step_mid_mv
.endc
.end
