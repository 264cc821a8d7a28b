* vref_analog
* the calibration logic stays outside, so a dc bench can run the sar search in its place
* cmp_d = 1: amplifier output above vgr, the correction must go down

.subckt vref_analog VDD VDDD VSS VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ OS_D5 OS_D4 OS_D3 OS_D2 OS_D1 OS_D0 CAL_D STROBE_D CMP_D OK_D GOOD_D
xblocks VDD VDDD VSS VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ OS_D5 OS_D4 OS_D3 OS_D2 OS_D1 OS_D0 CAL_D STROBE_D CMP_D OK_D GOOD_D
+ VDD VDD VDD VDD amp_out amp_out rct rct rct VREF VREF iflat iflat vgr vref_blocks
.ends vref_analog

* the analog blocks with the benches' test points as ports, each group tied in vref_analog
* vdd_su, vdd_sok, vdd_amp, vdd_fol: supplies of the start-up cell, the supply monitor, the
* amplifier and the follower
* amp_out, fol_g: the loop between the amplifier's output and the follower's gate
* rct, amp_inm, fol_s: R_CTAT in the core, the amplifier's inm, the follower's source
* ictat, trim_out: the follower's copy and the trim's ptat current, both into vref
* iflat, amp_iflat: the follower's iflat current and the amplifier's dac bias input
* vgr: the follower's replica, the latch's reference
.subckt vref_blocks VDD VDDD VSS VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ OS_D5 OS_D4 OS_D3 OS_D2 OS_D1 OS_D0 CAL_D STROBE_D CMP_D OK_D GOOD_D
+ vdd_su vdd_sok vdd_amp vdd_fol amp_out fol_g rct amp_inm fol_s ictat trim_out iflat amp_iflat vgr

* bias, ptat core, start-up, supply monitor
xcore  VDD VSS vbp vbpc su vbe3 rct VREF vref_core
xsu    vdd_su VSS vbp su ok startup
xsok   vdd_sok VSS vbp good supply_ok

* always-on ptat and trim bits into vref
xtrim  VDD VSS vbp vbpc trim_out t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 ptat_trim

* ctat loop, inp = vbe3 and inm = rct
xamp   vdd_amp VSS vbp vbpc vbe3 amp_inm amp_out amp_iflat cal calb os5 os4 os3 os2 os1 os0
+      osb5 osb4 osb3 osb2 osb1 osb0 ctat_amp
xfol   vdd_fol VSS vbp vbpc fol_g fol_s ictat vgr iflat cal calb ctat_follower

* comparator, amplifier out against vgr
xlat   VDD VSS strobe amp_out vgr q latch

* level shifters down
* Non-inverting, so a missing VDD reads 0 (not ready) on the logic side.
xdn_q    VDDD VSS q    CMP_D  ls_down
xdn_ok   VDDD VSS ok   OK_D   ls_down
xdn_good VDDD VSS good GOOD_D ls_down

* level shifters up
xup_os5 VDD VDDD VSS OS_D5 os5 osb5 ls_up
xup_os4 VDD VDDD VSS OS_D4 os4 osb4 ls_up
xup_os3 VDD VDDD VSS OS_D3 os3 osb3 ls_up
xup_os2 VDD VDDD VSS OS_D2 os2 osb2 ls_up
xup_os1 VDD VDDD VSS OS_D1 os1 osb1 ls_up
xup_os0 VDD VDDD VSS OS_D0 os0 osb0 ls_up
xup_cal VDD VDDD VSS CAL_D cal calb ls_up
xup_stb VDD VDDD VSS STROBE_D strobe strobe_b ls_up
xup_t5  VDD VDDD VSS TRIM5 t5 tb5 ls_up
xup_t4  VDD VDDD VSS TRIM4 t4 tb4 ls_up
xup_t3  VDD VDDD VSS TRIM3 t3 tb3 ls_up
xup_t2  VDD VDDD VSS TRIM2 t2 tb2 ls_up
xup_t1  VDD VDDD VSS TRIM1 t1 tb1 ls_up
xup_t0  VDD VDDD VSS TRIM0 t0 tb0 ls_up

* estimated wire loads
* VREF runs from the core's R_OUT past the trim array and the follower's copy: about 200 um of
* Metal2 at about 0.1 fF/um. The loop nets run across the amplifier and the follower: about 100 um.
xcw_vref    VREF    VSS cparasitic c=20f
xcw_rct     rct     VSS cparasitic c=10f
xcw_vbe3    vbe3    VSS cparasitic c=10f
xcw_ampout  amp_out VSS cparasitic c=10f
xcw_vgr     vgr     VSS cparasitic c=10f
xcw_vbp     vbp     VSS cparasitic c=20f
xcw_vbpc    vbpc    VSS cparasitic c=20f
xcw_iflat   iflat   VSS cparasitic c=5f
.ends vref_blocks
