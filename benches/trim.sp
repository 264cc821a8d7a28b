trim: ptat part of vref against the trim code

* supply
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 100

* blocks
xcore vdd 0 vbp vbpc su vbe3 rct vref vref_core
xsu vdd 0 vbp su ok startup
xtrim vdd 0 vbp vbpc vref t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 ptat_trim
cvref vref 0 0.2p

* code sequence: 32 (to 40 us), 0 (40-60 us), 63 (60-80 us), 31 (80-100 us); pins follow VDD
vb5 b5 0 pwl(0 1 40u 1 40.01u 0 60u 0 60.01u 1 80u 1 80.01u 0)
vbl bl 0 pwl(0 0 40u 0 60u 0 60.01u 1 100u 1)
bt5 t5s 0 v=v(vdd)*v(b5)
btb5 tb5s 0 v=v(vdd)*(1-v(b5))
btl tls 0 v=v(vdd)*v(bl)
btbl tbls 0 v=v(vdd)*(1-v(bl))
rt5 t5s t5 1k
rtb5 tb5s tb5 1k
rt4 tls t4 1k
rt3 tls t3 1k
rt2 tls t2 1k
rt1 tls t1 1k
rt0 tls t0 1k
rtb4 tbls tb4 1k
rtb3 tbls tb3 1k
rtb2 tbls tb2 1k
rtb1 tbls tb1 1k
rtb0 tbls tb0 1k

* max step 20 ns while the core starts (the kit's VBIC npn stalls on larger steps), 0.2 us after
.tran 10n 100u 0 20n

.control
run
meas tran v32 avg v(vref) from=35u to=40u
meas tran v0 avg v(vref) from=55u to=60u
meas tran v63 avg v(vref) from=75u to=80u
meas tran v31 avg v(vref) from=95u to=100u
let vptat_mid = v32
let trim_lsb_mv = (v63 - v0) / 63 * 1000
let trim_span_lo_mv = (v0 - v32) * 1000
let trim_span_hi_mv = (v63 - v32) * 1000
let trim_step_mid_mv = (v32 - v31) * 1000
print vptat_mid trim_lsb_mv trim_span_lo_mv trim_span_hi_mv trim_step_mid_mv
.endc
.end
