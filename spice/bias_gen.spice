* ----------------------------------------------------------------------------
* bias_gen.spice    constant-gm reference and bandgap
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Amplifiers
* ----------------------------------------------------------------------------

.subckt bias_gen_ota VDD VSS INP INN NBIAS OUT
* regular devices match twice as well as lvt, 160 um2 for about 0.4 mV sigma
Xin_p      load INP tail VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_n      OUT INN tail VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Each load is two cells of the output device with 0.2 V of degeneration,
* so the loads add about 0.3 mV behind the pair.
Xload_p1   load load degen_p1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRdegen_p1_01 VDD dp1_1 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_p1_02 dp1_1 dp1_2 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_p1_03 dp1_2 dp1_3 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_p1_04 dp1_3 dp1_4 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_p1_05 dp1_4 dp1_5 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_p1_06 dp1_5 dp1_6 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_p1_07 dp1_6 dp1_7 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_p1_08 dp1_7 dp1_8 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_p1_09 dp1_8 dp1_9 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_p1_10 dp1_9 degen_p1 VSS sky130_fd_pr__res_high_po_0p69 l=40
Xload_p2   load load degen_p2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRdegen_p2_01 VDD dp2_1 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_p2_02 dp2_1 dp2_2 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_p2_03 dp2_2 dp2_3 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_p2_04 dp2_3 dp2_4 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_p2_05 dp2_4 dp2_5 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_p2_06 dp2_5 dp2_6 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_p2_07 dp2_6 dp2_7 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_p2_08 dp2_7 dp2_8 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_p2_09 dp2_8 dp2_9 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_p2_10 dp2_9 degen_p2 VSS sky130_fd_pr__res_high_po_0p69 l=40
Xload_n1   OUT load degen_n1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRdegen_n1_01 VDD dn1_1 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_n1_02 dn1_1 dn1_2 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_n1_03 dn1_2 dn1_3 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_n1_04 dn1_3 dn1_4 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_n1_05 dn1_4 dn1_5 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_n1_06 dn1_5 dn1_6 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_n1_07 dn1_6 dn1_7 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_n1_08 dn1_7 dn1_8 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_n1_09 dn1_8 dn1_9 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_n1_10 dn1_9 degen_n1 VSS sky130_fd_pr__res_high_po_0p69 l=40
Xload_n2   OUT load degen_n2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRdegen_n2_01 VDD dn2_1 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_n2_02 dn2_1 dn2_2 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_n2_03 dn2_2 dn2_3 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_n2_04 dn2_3 dn2_4 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_n2_05 dn2_4 dn2_5 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_n2_06 dn2_5 dn2_6 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_n2_07 dn2_6 dn2_7 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_n2_08 dn2_7 dn2_8 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_n2_09 dn2_8 dn2_9 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen_n2_10 dn2_9 degen_n2 VSS sky130_fd_pr__res_high_po_0p69 l=40
* two repeats of the 2 uA reference diode
Xtail1     tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xtail2     tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends bias_gen_ota

.subckt bias_gen_ota_lvt VDD VSS INP INN NBIAS OUT
* lvt pair for inputs near 0.58 V, its offset moves IBT by well under 1 %
Xin_p      load INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_n      OUT INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* lvt loads leave the output room to drive Xforce at ss_cold
Xload_p    load load VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_n    OUT load VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half the reference diode
Xtail      tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bias_gen_ota_lvt

* ----------------------------------------------------------------------------
* Constant-gm reference
* ----------------------------------------------------------------------------

.subckt bias_gen_ptat VDD VSS NBIAS PBIAS
* 2 uA in weak inversion, ratio 8 over R_B
Xn1        NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xn2_1      PBIAS NBIAS source VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xn2_2      PBIAS NBIAS source VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xn2_3      PBIAS NBIAS source VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xn2_4      PBIAS NBIAS source VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xn2_5      PBIAS NBIAS source VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xn2_6      PBIAS NBIAS source VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xn2_7      PBIAS NBIAS source VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xn2_8      PBIAS NBIAS source VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* R_B, two units matched to R_U
XRB_01 source rb1 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRB_02 rb1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=40
* W/L 5 keeps the diode near 1.2 V at ss_cold
Xp1        NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xp2        PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Start-up
* weak pull-up, two long devices in series (a single l=20 falls in a bad ss bin)
Xstart_up1 start VSS pullup VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstart_up2 pullup VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* overrides the pull-up once NBIAS is up
Xstart_dn  start NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pulls the PMOS gates down while the reference is off
Xstart     PBIAS start VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_n NBIAS VSS 5f
Cwire_p PBIAS VSS 5f
.ends bias_gen_ptat

* ----------------------------------------------------------------------------
* Bandgap core
* ----------------------------------------------------------------------------

.subckt bias_gen_core VDD VSS GATE VREF VA VB PBIAS
* five cells of the amplifier load for 5 uA (two branches and the IBT tap), so no systematic offset
Xout1      VREF GATE degen1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRdegen1_01 VDD d1_1 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen1_02 d1_1 d1_2 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen1_03 d1_2 d1_3 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen1_04 d1_3 d1_4 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen1_05 d1_4 d1_5 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen1_06 d1_5 d1_6 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen1_07 d1_6 d1_7 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen1_08 d1_7 d1_8 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen1_09 d1_8 d1_9 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen1_10 d1_9 degen1 VSS sky130_fd_pr__res_high_po_0p69 l=40
Xout2      VREF GATE degen2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRdegen2_01 VDD d2_1 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen2_02 d2_1 d2_2 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen2_03 d2_2 d2_3 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen2_04 d2_3 d2_4 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen2_05 d2_4 d2_5 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen2_06 d2_5 d2_6 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen2_07 d2_6 d2_7 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen2_08 d2_7 d2_8 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen2_09 d2_8 d2_9 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen2_10 d2_9 degen2 VSS sky130_fd_pr__res_high_po_0p69 l=40
Xout3      VREF GATE degen3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRdegen3_01 VDD d3_1 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen3_02 d3_1 d3_2 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen3_03 d3_2 d3_3 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen3_04 d3_3 d3_4 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen3_05 d3_4 d3_5 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen3_06 d3_5 d3_6 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen3_07 d3_6 d3_7 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen3_08 d3_7 d3_8 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen3_09 d3_8 d3_9 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen3_10 d3_9 degen3 VSS sky130_fd_pr__res_high_po_0p69 l=40
Xout4      VREF GATE degen4 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRdegen4_01 VDD d4_1 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen4_02 d4_1 d4_2 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen4_03 d4_2 d4_3 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen4_04 d4_3 d4_4 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen4_05 d4_4 d4_5 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen4_06 d4_5 d4_6 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen4_07 d4_6 d4_7 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen4_08 d4_7 d4_8 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen4_09 d4_8 d4_9 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen4_10 d4_9 degen4 VSS sky130_fd_pr__res_high_po_0p69 l=40
Xout5      VREF GATE degen5 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRdegen5_01 VDD d5_1 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen5_02 d5_1 d5_2 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen5_03 d5_2 d5_3 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen5_04 d5_3 d5_4 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen5_05 d5_4 d5_5 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen5_06 d5_5 d5_6 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen5_07 d5_6 d5_7 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen5_08 d5_7 d5_8 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen5_09 d5_8 d5_9 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRdegen5_10 d5_9 degen5 VSS sky130_fd_pr__res_high_po_0p69 l=40
* Miller capacitor, 0.3 pF for about 50 deg of margin at 0.6 to 0.8 MHz
Xcomp VREF GATE sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* R1 and R2, equal strings of 26 units, 2 uA each
XR1_01 VREF ra1 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_02 ra1 ra2 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_03 ra2 ra3 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_04 ra3 ra4 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_05 ra4 ra5 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_06 ra5 ra6 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_07 ra6 ra7 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_08 ra7 ra8 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_09 ra8 ra9 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_10 ra9 ra10 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_11 ra10 ra11 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_12 ra11 ra12 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_13 ra12 ra13 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_14 ra13 ra14 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_15 ra14 ra15 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_16 ra15 ra16 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_17 ra16 ra17 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_18 ra17 ra18 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_19 ra18 ra19 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_20 ra19 ra20 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_21 ra20 ra21 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_22 ra21 ra22 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_23 ra22 ra23 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_24 ra23 ra24 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_25 ra24 ra25 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR1_26 ra25 VA VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_01 VREF rb1 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_02 rb1 rb2 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_03 rb2 rb3 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_04 rb3 rb4 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_05 rb4 rb5 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_06 rb5 rb6 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_07 rb6 rb7 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_08 rb7 rb8 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_09 rb8 rb9 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_10 rb9 rb10 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_11 rb10 rb11 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_12 rb11 rb12 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_13 rb12 rb13 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_14 rb13 rb14 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_15 rb14 rb15 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_16 rb15 rb16 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_17 rb16 rb17 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_18 rb17 rb18 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_19 rb18 rb19 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_20 rb19 rb20 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_21 rb20 rb21 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_22 rb21 rb22 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_23 rb22 rb23 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_24 rb23 rb24 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_25 rb24 rb25 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR2_26 rb25 VB VSS sky130_fd_pr__res_high_po_0p69 l=20
* R3, 4 units, sets the branch current from delta VBE
XR3_01 VB rc1 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR3_02 rc1 rc2 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR3_03 rc2 rc3 VSS sky130_fd_pr__res_high_po_0p69 l=20
XR3_04 rc3 emitter VSS sky130_fd_pr__res_high_po_0p69 l=20

* Q1 single, Q2 24 units around it (emitter ratio 24, 82 mV of delta VBE)
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_01 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_02 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_03 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_04 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_05 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_06 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_07 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_08 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_09 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_10 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_11 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_12 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_13 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_14 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_15 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_16 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_17 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_18 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_19 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_20 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_21 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_22 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_23 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_24 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40

* Start-up
* about 0.2 uA from the reference
Xstart_up  start PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W/L 4 overrides the pull-up as soon as VREF passes about 0.7 V
Xstart_dn  start VREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Pulls the output gate down while VREF is low. It is long, so it sinks about
* 1 uA and the amplifier takes over without a large overshoot.
Xstart     GATE start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_ref VREF VSS 5f
.ends bias_gen_core

* ----------------------------------------------------------------------------
* Flat current
* ----------------------------------------------------------------------------

.subckt bias_gen_flat VDD VSS VREF NBIAS IBT
* VREF tap, 0.58 V, about 1 uA
XRT_01 VREF rt1 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_02 rt1 rt2 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_03 rt2 rt3 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_04 rt3 rt4 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_05 rt4 rt5 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_06 rt5 rt6 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_07 rt6 rt7 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_08 rt7 rt8 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_09 rt8 rt9 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_10 rt9 rt10 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_11 rt10 rt11 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_12 rt11 rt12 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_13 rt12 rt13 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_14 rt13 rt14 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_15 rt14 rt15 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_16 rt15 rt16 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_17 rt16 rt17 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_18 rt17 rt18 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_19 rt18 rt19 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_20 rt19 rt20 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_21 rt20 rt21 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_22 rt21 rt22 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_23 rt22 rt23 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_24 rt23 rt24 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_25 rt24 rt25 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_26 rt25 rt26 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_27 rt26 rt27 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_28 rt27 rt28 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_29 rt28 rt29 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_30 rt29 rt30 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_31 rt30 rt31 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRT_32 rt31 tap VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_01 tap rd1 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_02 rd1 rd2 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_03 rd2 rd3 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_04 rd3 rd4 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_05 rd4 rd5 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_06 rd5 rd6 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_07 rd6 rd7 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_08 rd7 rd8 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_09 rd8 rd9 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_10 rd9 rd10 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_11 rd10 rd11 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_12 rd11 rd12 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_13 rd12 rd13 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_14 rd13 rd14 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_15 rd14 rd15 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_16 rd15 rd16 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_17 rd16 rd17 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_18 rd17 rd18 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_19 rd18 rd19 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_20 rd19 rd20 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_21 rd20 rd21 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_22 rd21 rd22 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_23 rd22 rd23 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_24 rd23 rd24 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_25 rd24 rd25 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_26 rd25 rd26 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_27 rd26 rd27 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRD_28 rd27 VSS VSS sky130_fd_pr__res_high_po_0p69 l=40

Xamp VDD VSS tap force NBIAS gate bias_gen_ota_lvt
* 0.2 pF holds the follower loop to one pole
Xcomp gate VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* lvt follower in weak inversion, 0.45 V of gate drive at ss_cold
Xforce     mirror gate force VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Mirror to the sink
* lvt diode leaves Xforce 0.3 V at ss_cold, where IBT itself would have none
Xmirror_in mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmirror_out sink mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* weak inversion, saturated with IBT down to 0.2 V
Xsink_in   sink sink VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsink_out  IBT sink VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* R_U, units matched to R_B
XRU_01 force ru1 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_02 ru1 ru2 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_03 ru2 ru3 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_04 ru3 ru4 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_05 ru4 ru5 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_06 ru5 ru6 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_07 ru6 ru7 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_08 ru7 ru8 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_09 ru8 ru9 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_10 ru9 ru10 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_11 ru10 ru11 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_12 ru11 ru12 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_13 ru12 ru13 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_14 ru13 ru14 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_15 ru14 ru15 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_16 ru15 ru16 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_17 ru16 ru17 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_18 ru17 ru18 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_19 ru18 ru19 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_20 ru19 ru20 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_21 ru20 ru21 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_22 ru21 ru22 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_23 ru22 ru23 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_24 ru23 ru24 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_25 ru24 ru25 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_26 ru25 ru26 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_27 ru26 ru27 VSS sky130_fd_pr__res_high_po_0p69 l=40
XRU_28 ru27 VSS VSS sky130_fd_pr__res_high_po_0p69 l=40
.ends bias_gen_flat

* ----------------------------------------------------------------------------
* Top
* ----------------------------------------------------------------------------

.subckt bias_gen VDD VSS IBP IBT IBB IBO VBG

Xptat VDD VSS nbias pbias bias_gen_ptat
Xamp  VDD VSS vb va nbias gate bias_gen_ota
Xcore VDD VSS gate VBG va vb pbias bias_gen_core
Xflat VDD VSS VBG nbias IBT bias_gen_flat

* Output sinks, repeats of the reference diode
Xibp1      IBP nbias VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xibp2      IBP nbias VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xibb       IBB nbias VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ovp bias, sourced from VDD, half the reference branch (1 uA)
Xibo       IBO pbias VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

Cwire_nbias nbias VSS 10f
Cwire_pbias pbias VSS 5f
.ends bias_gen
