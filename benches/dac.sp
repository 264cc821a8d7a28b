dac: the offset DAC of ctat_amp, input-referred: step, range, and the half-LSB shift during CAL
* The amplifier runs open loop at the CTAT loop's common mode: INP = VBE3 of vref_core (Q3 at
* its real current), INM = VBE3 - vd from a bench source (no current: INM is a gate). Its IFLAT
* comes from a ctat_follower that is held in CAL (gate at VGR), so I_CTAT flows through R_CTAT,
* IFLAT is the real one and VGR the real latch threshold. OUT drives the latch's INP (its next
* stage, strobe low) and the follower's G (transmission gate open); VGR the latch's INM.
* vref_core + startup give the bias, ptat_trim at code 32 feeds VREF, loaded as in the loop
* bench (buffer gate and 1 pF).
*
* Step and range (CAL = 0): for the codes 0, 31, 32, 33, 63, the null vd_n(code) is the vd at
* which OUT crosses VGR (the latch's decision point): a 20 uV sweep over +-20 mV, then 0.2 uV
* around the crossing. Raising the code raises OUT, so vd_n falls by one LSB a code.
*   dac_lsb_mv       = (vd_n(0) - vd_n(63)) / 63
*   dac_range_neg_mv = vd_n(0) - vd_n(32)     correction reached below code 32 (32 LSB)
*   dac_range_pos_mv = vd_n(32) - vd_n(63)    correction reached above code 32 (31 LSB)
*   dac_zero_mv      = vd_n(32)               the input offset at code 32 (systematic; raw in a sample)
*   dac_step_mid_lsb = (vd_n(31) - vd_n(32)) / LSB, the MSB transition (1 = ideal)
*   dac_step_33_lsb  = (vd_n(32) - vd_n(33)) / LSB
* Half-LSB shift, at cal_code, the code nearest the null (32 + vd_n(32) / LSB): OUT is put on a
* 10 kOhm measurement load to VGR so the amplifier's gain is finite and OUT stays off the rails;
* OUT is taken with CAL = 1 (M2's gate on INP inside the cell), then vd is found that gives the
* same OUT with CAL = 0. The two states differ only by the half cell (the raw offset and the
* code are the same), so that vd is the shift referred to the input, and cal_shift_lsb =
* vd / LSB, -0.5 by design (the DAC lowered). Prints cal_code too.
* VDD through 10 ohm; CAL, CALB, OS and TRIM from bench sources through 1 kOhm.
* Also prints iflat_ua, the follower's IFLAT current into the DAC.

vsup vsrc 0 {vdd}
rsup vsrc vdd 10

xcore vdd 0 vbp vbpc su vbe3 rct vref vref_core
xsu   vdd 0 vbp su ok startup
xtrim vdd 0 vbp vbpc vref t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 ptat_trim
xfol  vdd 0 vbp vbpc amp_out rct vref vgr iflat_f calf calbf ctat_follower
vif   iflat_f iflat 0
xamp  vdd 0 vbp vbpc vbe3 inm amp_out iflat cal calb os5 os4 os3 os2 os1 os0
+     osb5 osb4 osb3 osb2 osb1 osb0 ctat_amp
xlat  vdd 0 strobe amp_out vgr q latch

* the differential input: INM = VBE3 - vd
vdm   vbe3 inm_s dc 0
rinm  inm_s inm 1k

* measurement load for the half-LSB shift: open (1 Tohm) until the shift is measured
rml   amp_out vml 1e12
eml   vml 0 vgr 0 1

* next stage of VREF: a buffer's input gate and 1 pF of routing and decoupling
xmload 0 vref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
xcload vref 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* bench controls through 1 kOhm: the amplifier's CAL and code (set in .control), the
* follower's CAL held at 1, TRIM 32, strobe low
vcal  cal_s 0 0
rcal  cal_s cal 1k
vcalb calb_s 0 {vdd}
rcalb calb_s calb 1k
rcalf calf vdd 1k
rcalbf calbf 0 1k
rstb  strobe 0 1k
vos5  os5_s 0 {vdd}
vos4  os4_s 0 0
vos3  os3_s 0 0
vos2  os2_s 0 0
vos1  os1_s 0 0
vos0  os0_s 0 0
vosb5 osb5_s 0 0
vosb4 osb4_s 0 {vdd}
vosb3 osb3_s 0 {vdd}
vosb2 osb2_s 0 {vdd}
vosb1 osb1_s 0 {vdd}
vosb0 osb0_s 0 {vdd}
ros5  os5_s os5 1k
ros4  os4_s os4 1k
ros3  os3_s os3 1k
ros2  os2_s os2 1k
ros1  os1_s os1 1k
ros0  os0_s os0 1k
rosb5 osb5_s osb5 1k
rosb4 osb4_s osb4 1k
rosb3 osb3_s osb3 1k
rosb2 osb2_s osb2 1k
rosb1 osb1_s osb1 1k
rosb0 osb0_s osb0 1k
rt5  t5 vdd 1k
rt4  t4 0 1k
rt3  t3 0 1k
rt2  t2 0 1k
rt1  t1 0 1k
rt0  t0 0 1k
rtb5 tb5 0 1k
rtb4 tb4 vdd 1k
rtb3 tb3 vdd 1k
rtb2 tb2 vdd 1k
rtb1 tb1 vdd 1k
rtb0 tb0 vdd 1k

* 1 Tohm from every node to ground: without it the operating point of the CTAT loop with the
* kit's rppd and npn models failed to converge at tt, -40 C (gmin and source stepping both).
.option rshunt=1e12

.control
op
let vv = v(vsrc)
set vvs = "$&vv"
let iflat_ua = i(vif)*1e6
print iflat_ua

* ---- nulls at five codes, CAL = 0; code 32 last, so it stays set for the shift ----
foreach code 0 31 33 63 32
  let cv = $code
  foreach b 5 4 3 2 1 0
    let bit = floor(cv / 2^$b) - 2*floor(cv / 2^($b + 1))
    if bit > 0.5
      alter vos$b dc = $vvs
      alter vosb$b dc = 0
    else
      alter vos$b dc = 0
      alter vosb$b dc = $vvs
    end
  end
  dc vdm -20m 20m 20u
  meas dc vn when v(amp_out)=v(vgr)
  let lo = vn - 40u
  let hi = vn + 40u
  dc vdm $&lo $&hi 0.2u
  meas dc vn when v(amp_out)=v(vgr)
  let vnmv = vn*1e3
  set vn$code = "$&vnmv"
end

let dac_lsb_mv = ($vn0 - $vn63) / 63
let dac_range_neg_mv = $vn0 - $vn32
let dac_range_pos_mv = $vn32 - $vn63
let dac_zero_mv = $vn32
let dac_step_mid_lsb = ($vn31 - $vn32) / dac_lsb_mv
let dac_step_33_lsb = ($vn32 - $vn33) / dac_lsb_mv
set lsbs = "$&dac_lsb_mv"
print dac_lsb_mv dac_range_neg_mv dac_range_pos_mv dac_zero_mv dac_step_mid_lsb dac_step_33_lsb

* ---- half-LSB shift at the code nearest the null (cal_code), OUT on 10 kOhm to VGR ----
* At that code the input is within half an LSB of the null, so OUT stays off the rails with
* CAL = 1 and CAL = 0 (at code 32 a sample with a 1.6 mV raw offset clipped OUT and read -0.71).
let cal_code = floor(32 + $vn32 / dac_lsb_mv + 0.5)
if cal_code < 0
  let cal_code = 0
end
if cal_code > 63
  let cal_code = 63
end
foreach b 5 4 3 2 1 0
  let bit = floor(cal_code / 2^$b) - 2*floor(cal_code / 2^($b + 1))
  if bit > 0.5
    alter vos$b dc = $vvs
    alter vosb$b dc = 0
  else
    alter vos$b dc = 0
    alter vosb$b dc = $vvs
  end
end
set ccs = "$&cal_code"
alter rml = 10k
alter vdm dc = 0
alter vcal dc = $vvs
alter vcalb dc = 0
op
let oc = v(amp_out)
set ocs = "$&oc"
alter vcal dc = 0
alter vcalb dc = $vvs
dc vdm -2m 2m 2u
meas dc vs when v(amp_out)=$ocs
let lo = vs - 10u
let hi = vs + 10u
dc vdm $&lo $&hi 0.05u
meas dc vs when v(amp_out)=$ocs
let cal_shift_lsb = vs*1e3 / $lsbs
let cal_code = $ccs
print cal_code cal_shift_lsb
.endc
.end
