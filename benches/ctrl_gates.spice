* ----------------------------------------------------------------------------
* ctrl_gates.spice    davgate_ctrl as XSPICE gates
* ----------------------------------------------------------------------------

.include ../build/spice/davgate_ctrl_gates.spice

* KLU took 160 s against 215 s of the default solver on a 40-cycle cut of
* loop_m10 at tt, with the same mean BIAS over its last 10 cycles (8.80377 V)
.option klu

.subckt davgate_ctrl VDD VSS CLK EN TEST DEC OVP SAR_GO TRIM0 TRIM1 TRIM2 TRIM3
+ TRIM4 TRIM5 PUMP_EN0 PUMP_EN1 PUMP_EN2 BLEED_EN SEARCH SAR_DONE SAR_CODE0
+ SAR_CODE1 SAR_CODE2 SAR_CODE3 SAR_CODE4 SAR_CODE5 TRIM_CODE0 TRIM_CODE1
+ TRIM_CODE2 TRIM_CODE3 TRIM_CODE4 TRIM_CODE5
xgates VDD VSS CLK EN TEST DEC OVP SAR_GO TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ PUMP_EN0 PUMP_EN1 PUMP_EN2 BLEED_EN SEARCH SAR_DONE SAR_CODE0 SAR_CODE1
+ SAR_CODE2 SAR_CODE3 SAR_CODE4 SAR_CODE5 TRIM_CODE0 TRIM_CODE1 TRIM_CODE2
+ TRIM_CODE3 TRIM_CODE4 TRIM_CODE5 davgate_ctrl_gates
.ends davgate_ctrl
