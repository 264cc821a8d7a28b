latch_offset: strongarm latch input offset from differential ramps under a fast strobe

.param cm = 1.6
.param period = 100n

* supply: 10 Ohm of wiring and 10 pF of the rail's own decoupling
vvdd vddsrc 0 {vdd}
rvdd vddsrc vdd_l 10
cvdd vdd_l 0 10p
vvddd vdddsrc 0 {vddd}
rvddd vdddsrc vddd_l 10

* strobe: 2 ns edges, mid-rise of strobe k near 21 ns + k period; a decision near the flip can
* take over 20 ns at slow_cold, so CLK stays high for 60 ns
vclk clksrc 0 pulse(0 {vdd} 20n 2n 2n 60n {period})
rclk clksrc clk 1k

* differential input, set by each ramp below
vdif vd 0 pwl(0 0 1u 0)

* inputs about the common mode, 1 kOhm each
vcm cmn 0 {cm}
ep inps cmn vd 0 0.5
em inms cmn vd 0 -0.5
rp inps inp 1k
rm inms inm 1k

xlat vdd_l 0 clk inp inm q latch
xload vddd_l 0 q y ls_down

.csparam vdd_c = {vdd}
.csparam period_c = {period}

* gear: with trapezoidal integration, or with no capacitance on vdd_l, some samples stop with
* "timestep too small" at vdd_l
.option method=gear

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(clk) v(vd) v(q) v(xlat.sp) v(xlat.rp) v(inp) v(inps) v(inm) v(inms)
let t0 = 21n
let tstep = period_c / 20
let half = vdd_c / 2

* coarse ramp: 4 mV a strobe, -40 to +40 mV
let vlow = -40m
let vstep = 4m
let nstrobe = 21
let tend = t0 + nstrobe * period_c
let tstop = tend - 3n
let v0 = vlow - vstep * t0 / period_c
let v1 = vlow + vstep * nstrobe
alter @vdif[pwl] = [ 0 $&v0 $&tend $&v1 ]
tran $&tstep $&tstop

* kickback: largest glitch at an input pin, and across the pair, against the sources
let kick_mv = 1e3 * max(vecmax(abs(v(inp) - v(inps))), vecmax(abs(v(inm) - v(inms))))
let kick_diff_mv = 1e3 * vecmax(abs(v(inp) - v(inm) - v(inps) + v(inms)))
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"

let vd = v(vd)
let q = v(q)
let sp = v(xlat.sp)
let rp = v(xlat.rp)
wrdata latch_offset_coarse.dat clk vd q sp rp

* middle ramp: 0.5 mV a strobe over the coarse step where Q first rose, 1 mV beyond each end
meas tran tcoarse when v(q)=half rise=1 from=50n
let vhigh = vlow + floor((tcoarse - t0) / period_c) * vstep
let vlow = vhigh - vstep - 1m
let vstep = 0.5m
let nstrobe = 13
let tend = t0 + nstrobe * period_c
let tstop = tend - 3n
let v0 = vlow - vstep * t0 / period_c
let v1 = vlow + vstep * nstrobe
alter @vdif[pwl] = [ 0 $&v0 $&tend $&v1 ]
tran $&tstep $&tstop

let vd = v(vd)
let q = v(q)
let sp = v(xlat.sp)
let rp = v(xlat.rp)
wrdata latch_offset_middle.dat clk vd q sp rp

* fine ramp: 0.1 mV a strobe over the middle step, 0.3 mV beyond each end
meas tran tmiddle when v(q)=half rise=1 from=50n
let vhigh = vlow + floor((tmiddle - t0) / period_c) * vstep
let vlow = vhigh - vstep - 0.3m
let vstep = 0.1m
let nstrobe = 12
let tend = t0 + nstrobe * period_c
let tstop = tend - 3n
let v0 = vlow - vstep * t0 / period_c
let v1 = vlow + vstep * nstrobe
alter @vdif[pwl] = [ 0 $&v0 $&tend $&v1 ]
tran $&tstep $&tstop

let vd = v(vd)
let q = v(q)
let sp = v(xlat.sp)
let rp = v(xlat.rp)
wrdata latch_offset_fine.dat clk vd q sp rp
.endc
.end
