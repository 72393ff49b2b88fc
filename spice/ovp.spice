* ----------------------------------------------------------------------------
* ovp.spice    overvoltage stop on the bias pin
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

.subckt ovp_latch VDD VSS CLK INP INN OUTP OUTN
* outputs reset high while CLK is low, OUTP falls when INP is higher
Xtail        common CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* l=0.5 keeps the latch offset near 5 mV, about an eighth of that at the input
Xin_p        drain_p INP common VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xin_n        drain_n INN common VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcross_np    OUTP OUTN drain_p VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcross_nn    OUTN OUTP drain_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcross_pp    OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcross_pn    OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset, minimum size
Xreset_op    OUTP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_on    OUTN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_dp    drain_p CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_dn    drain_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ovp_latch

.subckt ovp_nand VDD VSS A B OUT
* minimum gate, 20 fF load
Xna          OUT A stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnb          stack B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpa          OUT A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpb          OUT B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ovp_nand

* ----------------------------------------------------------------------------
* Overvoltage stop
* ----------------------------------------------------------------------------

.subckt ovp VDD VSS CLK BIAS VBG IBO OVP

* Divider, top leg at minimum width
* 0.35 x 100 um units of 100 kohm, top 18 units, bottom 10 x 4 units for matching
XRtop_01 BIAS top1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRtop_02 top1 top2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRtop_03 top2 top3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRtop_04 top3 top4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRtop_05 top4 top5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRtop_06 top5 top6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRtop_07 top6 top7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRtop_08 top7 top8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRtop_09 top8 top9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRtop_10 top9 top10 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRtop_11 top10 top11 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRtop_12 top11 top12 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRtop_13 top12 top13 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRtop_14 top13 top14 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRtop_15 top14 top15 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRtop_16 top15 top16 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRtop_17 top16 top17 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRtop_18 top17 tap VSS sky130_fd_pr__res_high_po_0p35 l=100

* bottom leg, four strings in parallel
XRbot_1_01 tap bottom1_1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_1_02 bottom1_1 bottom1_2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_1_03 bottom1_2 bottom1_3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_1_04 bottom1_3 bottom1_4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_1_05 bottom1_4 bottom1_5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_1_06 bottom1_5 bottom1_6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_1_07 bottom1_6 bottom1_7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_1_08 bottom1_7 bottom1_8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_1_09 bottom1_8 bottom1_9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_1_10 bottom1_9 VSS VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_2_01 tap bottom2_1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_2_02 bottom2_1 bottom2_2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_2_03 bottom2_2 bottom2_3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_2_04 bottom2_3 bottom2_4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_2_05 bottom2_4 bottom2_5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_2_06 bottom2_5 bottom2_6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_2_07 bottom2_6 bottom2_7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_2_08 bottom2_7 bottom2_8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_2_09 bottom2_8 bottom2_9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_2_10 bottom2_9 VSS VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_3_01 tap bottom3_1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_3_02 bottom3_1 bottom3_2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_3_03 bottom3_2 bottom3_3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_3_04 bottom3_3 bottom3_4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_3_05 bottom3_4 bottom3_5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_3_06 bottom3_5 bottom3_6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_3_07 bottom3_6 bottom3_7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_3_08 bottom3_7 bottom3_8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_3_09 bottom3_8 bottom3_9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_3_10 bottom3_9 VSS VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_4_01 tap bottom4_1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_4_02 bottom4_1 bottom4_2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_4_03 bottom4_2 bottom4_3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_4_04 bottom4_3 bottom4_4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_4_05 bottom4_4 bottom4_5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_4_06 bottom4_5 bottom4_6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_4_07 bottom4_6 bottom4_7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_4_08 bottom4_7 bottom4_8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_4_09 bottom4_8 bottom4_9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRbot_4_10 bottom4_9 VSS VSS sky130_fd_pr__res_high_po_0p35 l=100

* Compensation
* Two series pairs, so each capacitor holds a quarter of BIAS - tap (2.3 V at 10.5 V).
* The middle plates carry only the dielectric leakage, 1 Tohm across each capacitor.
* 1.6 pF each, 0.4 pF in all, five times the top leg's own capacitance
Xctop1 BIAS stack1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xctop2 stack1 stack2 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xctop3 stack2 stack3 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xctop4 stack3 tap sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Rleak1 BIAS stack1 1T
Rleak2 stack1 stack2 1T
Rleak3 stack2 stack3 1T
Rleak4 stack3 tap 1T
* C_bot R_bot = C_top R_top, less the tap's own load
Xcbot tap VSS sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* Bias, 1 uA sourced by bias_gen into this diode
Xbias        IBO IBO VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* three repeats of the diode, 3 uA, for a gain near 8 into the divider loads
Xtail1       source IBO VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail2       source IBO VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail3       source IBO VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Reference filter
* The latch kicks the preamplifier gates every cycle. The filter keeps that off
* the bandgap, whose loop otherwise rectifies it into a shift of several mV.
* Ten units hide the capacitor from the bandgap loop. Behind one unit, 2 pF
* slowed the start-up of VBG past 2 us at ss_hot.
XRfilter_01 VBG filter_1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRfilter_02 filter_1 filter_2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRfilter_03 filter_2 filter_3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRfilter_04 filter_3 filter_4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRfilter_05 filter_4 filter_5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRfilter_06 filter_5 filter_6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRfilter_07 filter_6 filter_7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRfilter_08 filter_7 filter_8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRfilter_09 filter_8 filter_9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRfilter_10 filter_9 reference VSS sky130_fd_pr__res_high_po_0p35 l=100
* 1 pF, 1.2 us with the gate, holds the latch ripple on reference near 1 mV
Xcfilter reference VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Preamplifier
* 40 um2 per side keeps the offset near 0.7 mV sigma, 0.06 % of VBG
Xpre_tap     pre_n tap source VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xpre_ref     pre_p reference source VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Each load is a divider, 3 units from VDD and 9 to VSS, so a steered-off output idles
* at 3/4 VDD. The latch reset lifts its input by up to 0.4 V, which must stay under
* the 1.98 V thin-oxide rating at ff_hot.
* 225 kohm Thevenin load, with fewer units than a 300 kohm divider, whose poly
* capacitance cost the fast trip a clock cycle at ss_cold
XRload_n1 VDD load_n1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRload_n2 load_n1 load_n2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRload_n3 load_n2 pre_n VSS sky130_fd_pr__res_high_po_0p35 l=100
XRlower_n1 pre_n lower_n1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRlower_n2 lower_n1 lower_n2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRlower_n3 lower_n2 lower_n3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRlower_n4 lower_n3 lower_n4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRlower_n5 lower_n4 lower_n5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRlower_n6 lower_n5 lower_n6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRlower_n7 lower_n6 lower_n7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRlower_n8 lower_n7 lower_n8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRlower_n9 lower_n8 VSS VSS sky130_fd_pr__res_high_po_0p35 l=100
XRload_p1 VDD load_p1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRload_p2 load_p1 load_p2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRload_p3 load_p2 pre_p VSS sky130_fd_pr__res_high_po_0p35 l=100
XRlower_p1 pre_p lower_p1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRlower_p2 lower_p1 lower_p2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRlower_p3 lower_p2 lower_p3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRlower_p4 lower_p3 lower_p4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRlower_p5 lower_p4 lower_p5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRlower_p6 lower_p5 lower_p6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRlower_p7 lower_p6 lower_p7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRlower_p8 lower_p7 lower_p8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRlower_p9 lower_p8 VSS VSS sky130_fd_pr__res_high_po_0p35 l=100

* Decision, tap above VBG pulls decide_n low
Xlatch VDD VSS CLK pre_p pre_n decide_n decide_p ovp_latch
* SR latch holds OVP through the reset half of the cycle
Xset   VDD VSS decide_n OVP_n OVP ovp_nand
Xclear VDD VSS decide_p OVP OVP_n ovp_nand

Cwire_tap tap VSS 5f
Cwire_pre_p pre_p VSS 2f
Cwire_pre_n pre_n VSS 2f
.ends ovp
