levels: ls_up and ls_down across the supplies

* supplies
vvddd vdddsrc 0 pwl(0 0 1u {vddd})
rvddd vdddsrc vddd_l 10
vvdd  vddsrc 0 pwl(0 0 2u 0 12u {vdd})
rvdd  vddsrc vdd_l 10
vup_a  vdd_l   vdd_up  0
vup_d  vddd_l  vddd_up 0
vdn_d  vddd_l  vddd_dn 0

* ls_up input
vau1 au1 0 pulse(0 {vddd} 20u 2n 2n 498n 1u 10)
vau2 au2 au1 pwl(0 0 30u 0 30.002u {vddd} 40u {vddd} 40.002u 0)
rau au2 a_up 1k
xup vdd_up vddd_up 0 a_up y_up yb_up ls_up
xload_y vdd_l 0 y_up lp lm q_load latch
* the load latch decides 2% of VDD as in use: equal inputs left it to resolve a perfect balance at
* every strobe, and ngspice stopped there ("timestep too small") at sf_cold
rl1 vdd_l lp 490k
rl2 lp lm 20k
rl3 lm 0 490k
cyb yb_up 0 30f

* ls_down input, following vdd while high
vpd1 pd1 0 pwl(0 1 20u 1 20.002u 0 30u 0 30.002u 1 40u 1 40.002u 0)
vpd2 pd2 pd1 pulse(0 1 20.5u 2n 2n 498n 1u 10)
bad ad_src 0 v = v(vdd_l) * v(pd2)
rad ad_src a_dn 1k
xdn vddd_dn 0 a_dn y_dn ls_down
xload_d yd_buf y_dn vddd_l 0 sg13g2_buf_1

.csparam vdd_c = {vdd}
.csparam vddd_c = {vddd}

.control
set num_threads=1
save v(a_up) v(y_up) v(yb_up) v(a_dn) v(y_dn) i(vup_a) i(vup_d) i(vdn_d)
tran 2n 50u
* levels of ls_up, held high and held low
meas tran y_high_v avg v(y_up) from=35u to=39u
meas tran y_low_v avg v(y_up) from=45u to=49u
meas tran yb_high_v avg v(yb_up) from=45u to=49u
meas tran yb_low_v avg v(yb_up) from=35u to=39u
meas tran yd_high_v avg v(y_dn) from=35u to=39u
meas tran yd_low_v avg v(y_dn) from=45u to=49u
* delays at the 10 toggles: the 4th pulse, rising and falling edges, worst of Y and YB
let hu = vddd_c/2
let hd = vdd_c/2
meas tran tur when v(a_up)=hu rise=1 from=23u
meas tran tuf when v(a_up)=hu fall=1 from=23u
meas tran tyr when v(y_up)=hd rise=1 from=23u
meas tran tyf when v(y_up)=hd fall=1 from=23u
meas tran tybf when v(yb_up)=hd fall=1 from=23u
meas tran tybr when v(yb_up)=hd rise=1 from=23u
* max(a, b) = (a + b + |a - b|) / 2
let d1 = tyr - tur
let d2 = tyf - tuf
let d3 = tybf - tur
let d4 = tybr - tuf
let m12 = (d1 + d2 + abs(d1 - d2)) / 2
let m34 = (d3 + d4 + abs(d3 - d4)) / 2
let tpd_up_ns = 1e9 * (m12 + m34 + abs(m12 - m34)) / 2
meas tran tdr when v(a_dn)=hd rise=1 from=23u
meas tran tdf when v(a_dn)=hd fall=1 from=23u
meas tran tydr when v(y_dn)=hu rise=1 from=23u
meas tran tydf when v(y_dn)=hu fall=1 from=23u
let d5 = tydr - tdr
let d6 = tydf - tdf
let tpd_down_ns = 1e9 * (d5 + d6 + abs(d5 - d6)) / 2
* the highest voltage at the logic's input, over the whole run including the VDD ramp
meas tran vmax_logic_in_v max v(y_dn) from=0 to=50u
* static current of one ls_up (VDD and VDDD) and one ls_down, inputs held high, then low
meas tran iu_a_h avg i(vup_a) from=36u to=39u
meas tran iu_d_h avg i(vup_d) from=36u to=39u
meas tran id_d_h avg i(vdn_d) from=36u to=39u
meas tran iu_a_l avg i(vup_a) from=46u to=49u
meas tran iu_d_l avg i(vup_d) from=46u to=49u
meas tran id_d_l avg i(vdn_d) from=46u to=49u
let iq_h = abs(iu_a_h) + abs(iu_d_h) + abs(id_d_h)
let iq_l = abs(iu_a_l) + abs(iu_d_l) + abs(id_d_l)
let iq_ls_na = 1e9 * (iq_h + iq_l + abs(iq_h - iq_l)) / 2
echo "tpd_up_ns = $&tpd_up_ns"
echo "tpd_down_ns = $&tpd_down_ns"
echo "iq_ls_na = $&iq_ls_na"
.endc
.end
