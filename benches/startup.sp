startup: the whole ip from its supply ramps

.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_cal_dig.spice
.include $ROOT/spice/girder_vref.spice
.model vref_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vref_cal.vvp"]

.param ramp_us = 10
.csparam ramp_len_us = {ramp_us}
.param vdd_delay_us = 0
* the locked start-up rows take V_REF's final value over the last 5 us of a run of 200 us or more
.param tstop_us = 200
.param tramp = {ramp_us*1u}
.param tramp_d = 10u
.param tvdd0 = {vdd_delay_us*1u}
.csparam tstop = {tstop_us*1u}
.param tstop_mm_us = 66
.csparam tstop_mm = {tstop_mm_us*1u}
* vdd dip, by default after the run
.param dip_at_us = 1e6
.param dip_us = 20
.param dip_v = 2.0
.param tdip = {dip_at_us*1u}
.param tdip1 = {(dip_at_us+dip_us)*1u}
.csparam tdip_pre = {(dip_at_us-2)*1u}
* clock stop, by default never
.param clk_stop_us = 1e6
.param clk_resume_us = 2e6

* klu: the same figures as the default solver, about 8 % sooner
.option klu

* supplies
Vvdd   vdd_src  0 PWL(0 0 {tvdd0+1n} 0 {tvdd0+tramp} {vdd} {tdip} {vdd} {tdip+1u} {dip_v}
+ {tdip1+1u} {dip_v} {tdip1+2u} {vdd})
Rvdd   vdd_src  VDD 10
Vvddd  vddd_src 0 PWL(0 0 {tramp_d} {vddd})
Rvddd  vddd_src VDDD 10

* logic inputs
Vrst   rst_src  0 PWL(0 0 {tramp_d} 0 {tramp_d+2n} {vddd})
Rrst   rst_src  RST_N 1k
Vclk   clk_raw  0 PULSE(0 {vddd} {tramp_d+250n} 2n 2n 498n 1u)
Bclk   clk_src  0 V = (time < {clk_stop_us*1u} || time > {clk_resume_us*1u}) ? v(clk_raw) : 0
Rclk   clk_src  CLK 1k
* trim at code 32
Rt5 TRIM5 VDDD 1k
Rt4 TRIM4 0 1k
Rt3 TRIM3 0 1k
Rt2 TRIM2 0 1k
Rt1 TRIM1 0 1k
Rt0 TRIM0 0 1k

xdut VDD 0 VDDD CLK RST_N TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF READY CAL_SAT girder_vref

* vref load, a buffer gate and 1 pF
XMload nl_d VREF nl_s VDD sg13_hv_pmos w=20u l=1u ng=1 m=1
Rload_s VDD nl_s 100k
Rload_d nl_d 0 100k
Xcload VREF 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
* logic gates on ready and cal_sat
Cready READY 0 5f
Ccsat  CAL_SAT 0 5f

.control
set num_threads=1
save v(VDD) v(VDDD) v(VREF) v(READY) v(CAL_SAT) v(RST_N) i(Vvdd) i(Vvddd)
+ v(xdut.xana.xblocks.vbe3) v(xdut.xana.rct) v(xdut.xana.xblocks.q)
+ v(xdut.xana.xblocks.strobe) v(xdut.xana.xblocks.cal) v(xdut.xana.xblocks.os5)
+ v(xdut.xana.xblocks.os4) v(xdut.xana.xblocks.os3) v(xdut.xana.xblocks.os2)
+ v(xdut.xana.xblocks.os1) v(xdut.xana.xblocks.os0) v(xdut.cmp_d) v(xdut.ok_d) v(xdut.good_d)
* A mismatch sample serves only offset_cal, read 10 to 15 us after READY, so it stops 16 us
* after READY, or at tstop_mm_us. The load device's nonzero delvto shows the draw.
let trun = tstop
let mm_draw = @n.xmload.nsg13_hv_pmos[delvto]
if mm_draw ne 0
  let trun = tstop_mm
end

* tolerances by phase
* With XSPICE devices ngspice tightens trtol from 7 to 1, and the npn13G2 units stop with
* "timestep too small" as the core switches on unless the step stays under 20 ns (tran's print
* step, its step limit while nostepsizelimit is unset). Both hold from the supply ramp until
* READY rises, over every edge of the logic, the latch and the level shifters, and again from
* 2 us before a VDD dip until READY is back. After READY only the clock moves: trtol 7 and a
* step limit of a fiftieth of the run. A mismatch sample's figure is a mean of static nodes
* after READY. It takes trtol 1 until READY as a nominal run does, keeps the 20 ns step limit to
* its end, 16 us after READY, and takes gmin 1e-15: with trtol 7 from the start, with a 10 ns
* limit, with gear, with the limit dropped after READY, or with the default gmin, some of CI's
* 30 samples stopped at the npn13G2 units (design notes, T23). ngspice prints the first pause
* with the message its operating point left ("Too many iterations without convergence"); the run
* goes on. A run that stopped on an error makes no progress on resume, so the loop ends there.
* A slow ramp's figures are the final V_REF and code alone (no logic input row), and trtol 7
* from the start gave them to every digit in 78 % of the CPU time.
if ramp_len_us gt 100
  set xtrtol=7
end
if mm_draw ne 0
  option gmin=1e-15
end
let phase = 0
stop when v(READY) > 0.5
tran 20n $&trun
let tnow = time[length(time)-1]
let tprev = -1
while tnow lt trun - 1n
  if tnow le tprev
    break
  end
  let tprev = tnow
  delete all
  if phase eq 0 | phase eq 3
    let phase = 1
    set xtrtol=7
    if mm_draw eq 0
      set nostepsizelimit
    end
    if mm_draw ne 0 & tnow + 16u lt trun
      let trun = tnow + 16u
      stop when time > $&trun
    end
    if tdip_pre gt tnow & tdip_pre lt trun
      stop when time > $&tdip_pre
    end
  else
    if phase eq 1
      let phase = 2
      unset nostepsizelimit
      if mm_draw eq 0
        unset xtrtol
      end
      stop when v(READY) < 0.5
    else
      let phase = 3
      stop when v(READY) > 0.5
    end
  end
  resume
  let tnow = time[length(time)-1]
end
let vdd = v(VDD)
let vddd = v(VDDD)
let vref = v(VREF)
let ready = v(READY)
let calsat = v(CAL_SAT)
let rstn = v(RST_N)
let vinp = v(xdut.xana.xblocks.vbe3)
let vinm = v(xdut.xana.rct)
let q = v(xdut.xana.xblocks.q)
let strobe = v(xdut.xana.xblocks.strobe)
let cal = v(xdut.xana.xblocks.cal)
let os5 = v(xdut.xana.xblocks.os5)
let os4 = v(xdut.xana.xblocks.os4)
let os3 = v(xdut.xana.xblocks.os3)
let os2 = v(xdut.xana.xblocks.os2)
let os1 = v(xdut.xana.xblocks.os1)
let os0 = v(xdut.xana.xblocks.os0)
let cmpd = v(xdut.cmp_d)
let okd = v(xdut.ok_d)
let goodd = v(xdut.good_d)
let ivdd = i(Vvdd)
let ivddd = i(Vvddd)
set wr_vecnames
set wr_singlescale
wrdata startup.dat vdd vddd vref ready calsat rstn vinp vinm q strobe cal os5 os4 os3 os2 os1 os0 cmpd okd goodd ivdd ivddd
.endc
.end
