* girder_vref: the whole GIRDER-VREF IP (hand-written SPICE above the leaf cells).
* Pins (architecture, "Pins of girder_vref"):
*   VDD VSS   analog supply 2.7-3.6 V and ground (VSS shared by the logic)
*   VDDD      logic supply 1.08-1.32 V
*   CLK       1 MHz calibration clock, VDDD level
*   RST_N     power-on reset of the chip, VDDD level; each release starts a calibration
*   TRIM5..0  PTAT trim code, static, VDDD level; 32 = untrimmed
*   VREF      1.0 V output, source resistance about R_OUT: drives gates only
*   READY     high once the offset code is held and the loop has settled (VDDD level)
*   CAL_SAT   high if the calibration ended at code 0 or 63 (VDDD level)
* The logic (spice/vref_cal_dig.spice) runs rtl/vref_cal.sv through ngspice's d_cosim; a deck
* that uses this file defines the d_cosim model vref_cal_cosim (with $ROOT), and includes
* spice/vref_analog.spice and spice/vref_cal_dig.spice.
.subckt girder_vref VDD VSS VDDD CLK RST_N TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF READY CAL_SAT
xana VDD VDDD VSS VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    os_d5 os_d4 os_d3 os_d2 os_d1 os_d0 cal_d strobe_d cmp_d ok_d good_d vref_analog
xdig VDDD VSS CLK RST_N ok_d good_d cmp_d os_d5 os_d4 os_d3 os_d2 os_d1 os_d0 cal_d strobe_d
+    READY CAL_SAT vref_cal_dig
.ends girder_vref
