* ----------------------------------------------------------------------------
* davgate.spice    top level of the APD bias and gain-control macro
* ----------------------------------------------------------------------------

.subckt davgate VDD3 VDD VSS CLK EN GAIN0 GAIN1 GAIN2 TRIM0 TRIM1 TRIM2 TRIM3
+ TRIM4 TRIM5 TEST TP TN DOUT BIAS A1 A2 SAR_GO SAR_DONE SAR_CODE0 SAR_CODE1
+ SAR_CODE2 SAR_CODE3 SAR_CODE4 SAR_CODE5

* reference
xbias VDD VSS IBP IBT IBB IBO VBG bias_gen

* sense
xladder VDD VSS A1 A2 V1 V2 GAIN0 GAIN1 GAIN2 gain_ladder

* comparator
xcmp VDD VSS CLK V1 V2 TP TN TEST SEARCH CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ IBP IBT DEC DOUT cmp_core

* loop logic, trim search and code select
xctrl VDD VSS CLK EN TEST DEC OVP SAR_GO TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ PUMP_EN0 PUMP_EN1 PUMP_EN2 BLEED_EN SEARCH SAR_DONE SAR_CODE0 SAR_CODE1
+ SAR_CODE2 SAR_CODE3 SAR_CODE4 SAR_CODE5 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ davgate_ctrl

* high-voltage path
xdrv VDD VDD3 VSS CLK PUMP_EN0 PUMP_EN1 PUMP_EN2 PH1_0 PH2_0 PG1_0 PG2_0
+ PH1_1 PH2_1 PG1_1 PG2_1 PH1_2 PH2_2 PG1_2 PG2_2 pump_drv
xpump VDD3 VSS BIAS PH1_0 PH2_0 PG1_0 PG2_0 PH1_1 PH2_1 PG1_1 PG2_1
+ PH1_2 PH2_2 PG1_2 PG2_2 pump
xbleed VDD VDD3 VSS BIAS BLEED_EN IBB bleed
xovp VDD VSS CLK BIAS VBG IBO OVP ovp

* wire loads
cw_clk   CLK      VSS 40f
cw_dec   DEC      VSS 10f
cw_v1    V1       VSS 15f
cw_v2    V2       VSS 15f
cw_bias  BIAS     VSS 60f
cw_ibp   IBP      VSS 10f
cw_ibt   IBT      VSS 10f
cw_ibb   IBB      VSS 20f
cw_ibo   IBO      VSS 10f
cw_vbg   VBG      VSS 10f
cw_en0   PUMP_EN0 VSS 10f
cw_en1   PUMP_EN1 VSS 10f
cw_en2   PUMP_EN2 VSS 10f
cw_bleed BLEED_EN VSS 10f
cw_ovp   OVP      VSS 10f
cw_search SEARCH  VSS 10f
cw_code0 CODE0    VSS 10f
cw_code1 CODE1    VSS 10f
cw_code2 CODE2    VSS 10f
cw_code3 CODE3    VSS 10f
cw_code4 CODE4    VSS 10f
cw_code5 CODE5    VSS 10f
.ends davgate
