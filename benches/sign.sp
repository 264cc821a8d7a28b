sign: sign of the calibration through the transistors

.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_cal_dig.spice
.include $ROOT/spice/girder_vref.spice
.model vref_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vref_cal.vvp"]

.param offset_mv = 5
.csparam offset_v = {offset_mv*1m}
.param tramp = 10u
* the residual is read 10 to 15 us after READY (41 to 45 us at every corner): 66 us as the
* start-up bench's mismatch samples
.csparam tstop = 66u

* klu: the same figures as the default solver, about 8 % sooner
.option klu

* supplies and logic inputs
Vvdd   vdd_src  0 PWL(0 0 {tramp} {vdd})
Rvdd   vdd_src  VDD 10
Vvddd  vddd_src 0 PWL(0 0 {tramp} {vddd})
Rvddd  vddd_src VDDD 10
Vrst   rst_src  0 PWL(0 0 {tramp} 0 {tramp+2n} {vddd})
Rrst   rst_src  RST_N 1k
Vclk   clk_src  0 PULSE(0 {vddd} {tramp+250n} 2n 2n 498n 1u)
Rclk   clk_src  CLK 1k

* trim at code 32
Rt5 TRIM5 VDDD 1k
Rt4 TRIM4 0 1k
Rt3 TRIM3 0 1k
Rt2 TRIM2 0 1k
Rt1 TRIM1 0 1k
Rt0 TRIM0 0 1k

xdut VDD 0 VDDD CLK RST_N TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF READY CAL_SAT girder_vref

* loads
XMload nl_d VREF nl_s VDD sg13_hv_pmos w=20u l=1u ng=1 m=1
Rload_s VDD nl_s 100k
Rload_d nl_d 0 100k
Xcload VREF 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
Cready READY 0 5f
Ccsat  CAL_SAT 0 5f

.control
set num_threads=1
* The offset is put in as a threshold shift of the non-inverting input transistor: during CAL
* both input gates sit on INP inside the cell, so a source at the pin would be common to both.
alter @n.xdut.xana.xblocks.xamp.xm1.nsg13_hv_pmos[delvto] = $&offset_v
save v(VDD) v(VDDD) v(VREF) v(READY) v(CAL_SAT) v(RST_N) i(Vvdd) i(Vvddd)
+ v(xdut.xana.xblocks.vbe3) v(xdut.xana.rct) v(xdut.xana.xblocks.q)
+ v(xdut.xana.xblocks.strobe) v(xdut.xana.xblocks.cal) v(xdut.xana.xblocks.os5)
+ v(xdut.xana.xblocks.os4) v(xdut.xana.xblocks.os3) v(xdut.xana.xblocks.os2)
+ v(xdut.xana.xblocks.os1) v(xdut.xana.xblocks.os0) v(xdut.cmp_d) v(xdut.ok_d) v(xdut.good_d)
* tolerances as in the start-up bench: trtol 1 and a 20 ns step limit until READY, then
* trtol 7 and a step limit of a fiftieth of the run
stop when v(READY) > 0.5
tran 20n $&tstop
let tnow = time[length(time)-1]
if tnow lt tstop - 1n
  delete all
  set xtrtol=7
  set nostepsizelimit
  resume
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
let boff = offset_v + 0 * v(VDD)
let cmpd = v(xdut.cmp_d)
let okd = v(xdut.ok_d)
let goodd = v(xdut.good_d)
let ivdd = i(Vvdd)
let ivddd = i(Vvddd)
set wr_vecnames
set wr_singlescale
wrdata sign.dat vdd vddd vref ready calsat rstn vinp vinm boff q strobe cal os5 os4 os3 os2 os1 os0 cmpd okd goodd ivdd ivddd
.endc
.end
