* ----------------------------------------------------------------------------
* ctrl_cosim.spice    davgate_ctrl run in Icarus through d_cosim
* ----------------------------------------------------------------------------

.subckt davgate_ctrl_cosim VDD VSS CLK EN TEST DEC OVP SAR_GO TRIM0 TRIM1 TRIM2
+ TRIM3 TRIM4 TRIM5 PUMP_EN0 PUMP_EN1 PUMP_EN2 BLEED_EN SEARCH SAR_DONE SAR_CODE0
+ SAR_CODE1 SAR_CODE2 SAR_CODE3 SAR_CODE4 SAR_CODE5 TRIM_CODE0 TRIM_CODE1
+ TRIM_CODE2 TRIM_CODE3 TRIM_CODE4 TRIM_CODE5

* input threshold, half of the block's own supply
bhalf      half  VSS  v = v(VDD, VSS) / 2

* inputs, each pin against the threshold
ainputs [
+ %vd(CLK half)
+ %vd(EN half)
+ %vd(TEST half)
+ %vd(DEC half)
+ %vd(OVP half)
+ %vd(SAR_GO half)
+ %vd(TRIM0 half)
+ %vd(TRIM1 half)
+ %vd(TRIM2 half)
+ %vd(TRIM3 half)
+ %vd(TRIM4 half)
+ %vd(TRIM5 half)
+ ] [
+ d_clk d_en d_test d_dec d_ovp d_sar_go d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5
+ ] threshold
.model threshold adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p

* The image is built from benches/ctrl_cosim.sv and the RTL (make cosim).
* ngspice lowers the case of a path in sim_args, and Icarus then hangs on a
* missing file, so a deck bench gets the image linked into its run folder
* by signoff, and a command bench must link it there itself and run ngspice
* in that folder. Icarus runs one transient in an ngspice process.
* The 300 ps output delay stands for the flops' clock-to-output.
actrl [
+ d_clk d_en d_test d_dec d_ovp d_sar_go d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5
+ ] [
+ d_pump_en0 d_pump_en1 d_pump_en2 d_bleed_en d_search d_sar_done d_sar_code0 d_sar_code1 d_sar_code2
+ d_sar_code3 d_sar_code4 d_sar_code5 d_trim_code0 d_trim_code1 d_trim_code2 d_trim_code3 d_trim_code4 d_trim_code5
+ ] rtl
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/davgate_ctrl_cosim.vvp"] delay=300p

* outputs as fractions of the supply, edges of 100 ps like the cells'
aoutputs [
+ d_pump_en0 d_pump_en1 d_pump_en2 d_bleed_en d_search d_sar_done d_sar_code0 d_sar_code1 d_sar_code2
+ d_sar_code3 d_sar_code4 d_sar_code5 d_trim_code0 d_trim_code1 d_trim_code2 d_trim_code3 d_trim_code4 d_trim_code5
+ ] [
+ f_pump_en0 f_pump_en1 f_pump_en2 f_bleed_en f_search f_sar_done f_sar_code0 f_sar_code1 f_sar_code2
+ f_sar_code3 f_sar_code4 f_sar_code5 f_trim_code0 f_trim_code1 f_trim_code2 f_trim_code3 f_trim_code4 f_trim_code5
+ ] level
.model level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p

* output stages on the supply, 2 kohm like a _1 cell's output
bpump_en0    s_pump_en0    VSS  v = v(f_pump_en0) * v(VDD, VSS)
bpump_en1    s_pump_en1    VSS  v = v(f_pump_en1) * v(VDD, VSS)
bpump_en2    s_pump_en2    VSS  v = v(f_pump_en2) * v(VDD, VSS)
bbleed_en    s_bleed_en    VSS  v = v(f_bleed_en) * v(VDD, VSS)
bsearch      s_search      VSS  v = v(f_search) * v(VDD, VSS)
bsar_done    s_sar_done    VSS  v = v(f_sar_done) * v(VDD, VSS)
bsar_code0   s_sar_code0   VSS  v = v(f_sar_code0) * v(VDD, VSS)
bsar_code1   s_sar_code1   VSS  v = v(f_sar_code1) * v(VDD, VSS)
bsar_code2   s_sar_code2   VSS  v = v(f_sar_code2) * v(VDD, VSS)
bsar_code3   s_sar_code3   VSS  v = v(f_sar_code3) * v(VDD, VSS)
bsar_code4   s_sar_code4   VSS  v = v(f_sar_code4) * v(VDD, VSS)
bsar_code5   s_sar_code5   VSS  v = v(f_sar_code5) * v(VDD, VSS)
btrim_code0  s_trim_code0  VSS  v = v(f_trim_code0) * v(VDD, VSS)
btrim_code1  s_trim_code1  VSS  v = v(f_trim_code1) * v(VDD, VSS)
btrim_code2  s_trim_code2  VSS  v = v(f_trim_code2) * v(VDD, VSS)
btrim_code3  s_trim_code3  VSS  v = v(f_trim_code3) * v(VDD, VSS)
btrim_code4  s_trim_code4  VSS  v = v(f_trim_code4) * v(VDD, VSS)
btrim_code5  s_trim_code5  VSS  v = v(f_trim_code5) * v(VDD, VSS)
rpump_en0    s_pump_en0    PUMP_EN0    2k
rpump_en1    s_pump_en1    PUMP_EN1    2k
rpump_en2    s_pump_en2    PUMP_EN2    2k
rbleed_en    s_bleed_en    BLEED_EN    2k
rsearch      s_search      SEARCH      2k
rsar_done    s_sar_done    SAR_DONE    2k
rsar_code0   s_sar_code0   SAR_CODE0   2k
rsar_code1   s_sar_code1   SAR_CODE1   2k
rsar_code2   s_sar_code2   SAR_CODE2   2k
rsar_code3   s_sar_code3   SAR_CODE3   2k
rsar_code4   s_sar_code4   SAR_CODE4   2k
rsar_code5   s_sar_code5   SAR_CODE5   2k
rtrim_code0  s_trim_code0  TRIM_CODE0  2k
rtrim_code1  s_trim_code1  TRIM_CODE1  2k
rtrim_code2  s_trim_code2  TRIM_CODE2  2k
rtrim_code3  s_trim_code3  TRIM_CODE3  2k
rtrim_code4  s_trim_code4  TRIM_CODE4  2k
rtrim_code5  s_trim_code5  TRIM_CODE5  2k

.ends davgate_ctrl_cosim
