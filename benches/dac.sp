dac: offset dac of ctat_amp referred to its input

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 10

* blocks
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

* vref load, a buffer gate and 1 pF
xmload 0 vref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
xcload vref 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* controls: amplifier cal and code set in .control, follower held in cal, trim 32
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

* 1 TOhm from every node to ground: without it the whole loop's operating point fails to
* converge at tt, -40 C, in gmin and source stepping alike.
.option rshunt=1e12

.control
op
let vv = v(vsrc)
set vvs = "$&vv"
let iflat_ua = i(vif)*1e6
print iflat_ua

* nulls at five codes
* code 32 comes last, so it stays set for the shift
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

* half-lsb shift at cal_code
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
