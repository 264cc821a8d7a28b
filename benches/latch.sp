latch: strongarm latch at 1 MHz, +-1 mV at three common modes

* supply
vvdd vddsrc 0 pwl(0 0 1u {vdd})
rvdd vddsrc vdd_l 10
vvddd vdddsrc 0 pwl(0 0 1u {vddd})
rvddd vdddsrc vddd_l 10

vclk clksrc 0 pulse(0 {vdd} 2u 2n 2n 498n 1u)
rclk clksrc clk 1k

* +-0.5 mV about each common mode; the sign flips at 10.5 us, while CLK is low (CLK rises at whole us)
vsgn sgn 0 pwl(0 0.5m 10.5u 0.5m 10.502u -0.5m)

.subckt latch_pair vdd_l vddd_l clk sgn qa qb cm=1.6
vcm cmn 0 {cm}
ep inps cmn sgn 0 1
em inms cmn sgn 0 -1
rap inps ina_p 1k
ram inms ina_m 1k
rbp inms inb_p 1k
rbm inps inb_m 1k
va vdd_l vdda 0
vb vdd_l vddb 0
xa vdda 0 clk ina_p ina_m qa latch
xb vddb 0 clk inb_p inb_m qb latch
xda vddd_l 0 qa qda ls_down
xdb vddd_l 0 qb qdb ls_down
.ends

xp13 vdd_l vddd_l clk sgn qa13 qb13 latch_pair cm=1.3
xp16 vdd_l vddd_l clk sgn qa16 qb16 latch_pair cm=1.6
xp22 vdd_l vddd_l clk sgn qa22 qb22 latch_pair cm=2.2

.csparam vdd_c = {vdd}

.control
set num_threads=1
save v(clk) v(qa13) v(qb13) v(qa16) v(qb16) v(qa22) v(qb22)
+ i(v.xp13.va) i(v.xp13.vb) i(v.xp16.va) i(v.xp16.vb) i(v.xp22.va) i(v.xp22.vb)
tran 1n 20u
let h = vdd_c/2
* decisions: at 9.9 us (last strobe of the first half) and 19.9 us (of the second)
meas tran a13_1 find v(qa13) at=9.9u
meas tran b13_1 find v(qb13) at=9.9u
meas tran a13_2 find v(qa13) at=19.9u
meas tran b13_2 find v(qb13) at=19.9u
meas tran a16_1 find v(qa16) at=9.9u
meas tran b16_1 find v(qb16) at=9.9u
meas tran a16_2 find v(qa16) at=19.9u
meas tran b16_2 find v(qb16) at=19.9u
meas tran a22_1 find v(qa22) at=9.9u
meas tran b22_1 find v(qb22) at=9.9u
meas tran a22_2 find v(qa22) at=19.9u
meas tran b22_2 find v(qb22) at=19.9u
* +1 mV: xa before the flip, xb after
let pos = (a13_1 gt h) * (b13_2 gt h) * (a16_1 gt h) * (b16_2 gt h) * (a22_1 gt h) * (b22_2 gt h)
* -1 mV: xb before the flip, xa after
let neg = (b13_1 gt h) + (a13_2 gt h) + (b16_1 gt h) + (a16_2 gt h) + (b22_1 gt h) + (a22_2 gt h)
let q_pos = pos
let q_neg = (neg gt 0)
* decision time at the first strobe after the flip (CLK rises at 11 us): xa falls, xb rises
meas tran tclk when v(clk)=h rise=1 from=10.6u
meas tran ta13 when v(qa13)=h fall=1 from=10.6u
meas tran tb13 when v(qb13)=h rise=1 from=10.6u
meas tran ta16 when v(qa16)=h fall=1 from=10.6u
meas tran tb16 when v(qb16)=h rise=1 from=10.6u
meas tran ta22 when v(qa22)=h fall=1 from=10.6u
meas tran tb22 when v(qb22)=h rise=1 from=10.6u
let tq = vector(6)
let tq[0] = ta13
let tq[1] = tb13
let tq[2] = ta16
let tq[3] = tb16
let tq[4] = ta22
let tq[5] = tb22
let t_dec_ns = 1e9 * (vecmax(tq) - tclk)
* mean current of one latch over 8 strobes (11 to 19 us)
meas tran ia13 avg i(v.xp13.va) from=11u to=19u
meas tran ib13 avg i(v.xp13.vb) from=11u to=19u
meas tran ia16 avg i(v.xp16.va) from=11u to=19u
meas tran ib16 avg i(v.xp16.vb) from=11u to=19u
meas tran ia22 avg i(v.xp22.va) from=11u to=19u
meas tran ib22 avg i(v.xp22.vb) from=11u to=19u
let il = vector(6)
let il[0] = abs(ia13)
let il[1] = abs(ib13)
let il[2] = abs(ia16)
let il[3] = abs(ib16)
let il[4] = abs(ia22)
let il[5] = abs(ib22)
let iavg_latch_ua = 1e6 * vecmax(il)
echo "q_pos = $&q_pos"
echo "q_neg = $&q_neg"
echo "t_dec_ns = $&t_dec_ns"
echo "iavg_latch_ua = $&iavg_latch_ua"
.endc
.end
