dac: offset dac of ctat_amp referred to its input

.include $ROOT/spice/vref_analog.spice

* supplies
vsup vsrc 0 {vdd}
rsup vsrc vdd 10
vsupd vdsrc 0 {vddd}
rsupd vdsrc vddd 10

* the analog part, loop closed as in use, with the follower's iflat into the amplifier through
* an ammeter
xa vdd vddd 0 vref trim5 trim4 trim3 trim2 trim1 trim0
+ os_d5 os_d4 os_d3 os_d2 os_d1 os_d0 cal_d strobe_d cmp_d ok_d good_d
+ vdd vdd vdd vdd amp_out amp_out rct rct rct vref vref iflat_f iflat vgr vref_blocks
vif   iflat_f iflat 0

* vref load, a buffer gate and 1 pF
xmload 0 vref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
xcload vref 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* logic side: cal and code set in .control, strobe low, trim 32, a gate on each output
vcal  cal_s 0 0
rcal  cal_s cal_d 1k
rstb  strobe_d 0 1k
vos5  os5_s 0 {vddd}
vos4  os4_s 0 0
vos3  os3_s 0 0
vos2  os2_s 0 0
vos1  os1_s 0 0
vos0  os0_s 0 0
ros5  os5_s os_d5 1k
ros4  os4_s os_d4 1k
ros3  os3_s os_d3 1k
ros2  os2_s os_d2 1k
ros1  os1_s os_d1 1k
ros0  os0_s os_d0 1k
rt5   trim5 vddd 1k
rt4   trim4 0 1k
rt3   trim3 0 1k
rt2   trim2 0 1k
rt1   trim1 0 1k
rt0   trim0 0 1k
ccmp  cmp_d 0 5f
cok   ok_d 0 5f
cgood good_d 0 5f

* 1 TOhm from every node to ground: without it the whole loop's operating point fails to
* converge at tt, -40 C, in gmin and source stepping alike.
.option rshunt=1e12

.control
op
let vv = v(vdsrc)
set vvs = "$&vv"
let iflat_ua = i(vif)*1e6
print iflat_ua

* closed-loop input offset at five codes
* The loop settles where V(INP) - V(INM) nulls the code's correction, so each code needs one
* operating point.
foreach code 0 31 33 63 32
  let cv = $code
  foreach b 5 4 3 2 1 0
    let bit = floor(cv / 2^$b) - 2*floor(cv / 2^($b + 1))
    if bit > 0.5
      alter vos$b dc = $vvs
    else
      alter vos$b dc = 0
    end
  end
  op
  let vnmv = (v(xa.vbe3) - v(rct)) * 1e3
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

.endc
.end
