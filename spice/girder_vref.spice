* girder_vref
* the deck defines the d_cosim model vref_cal_cosim and includes vref_analog and vref_cal_dig

.subckt girder_vref VDD VSS VDDD CLK RST_N TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF READY CAL_SAT

* analog part
xana VDD VDDD VSS VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    os_d5 os_d4 os_d3 os_d2 os_d1 os_d0 cal_d strobe_d cmp_d ok_d good_d vref_analog

* calibration logic
xdig VDDD VSS CLK RST_N ok_d good_d cmp_d os_d5 os_d4 os_d3 os_d2 os_d1 os_d0 cal_d strobe_d
+    READY CAL_SAT vref_cal_dig

.ends girder_vref
