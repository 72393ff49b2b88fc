* ----------------------------------------------------------------------------
* cmp_core.spice    trimmed clocked comparator with test mux
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Logic gates
* ----------------------------------------------------------------------------

.subckt cmp_core_inv VDD VSS IN OUT
* minimum gate, static or lightly loaded nets
Xp           OUT         IN        VDD         VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn           OUT         IN        VSS         VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cmp_core_inv

.subckt cmp_core_inv_x3 VDD VSS IN OUT
* three times minimum, clock and DOUT chain
Xp           OUT         IN        VDD         VDD   sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xn           OUT         IN        VSS         VSS   sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends cmp_core_inv_x3

.subckt cmp_core_inv_x10 VDD VSS IN OUT
* taper of 3.3 from the x3 stage
Xp           OUT         IN        VDD         VDD   sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
Xn           OUT         IN        VSS         VSS   sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
.ends cmp_core_inv_x10

.subckt cmp_core_inv_x33 VDD VSS IN OUT
* about 0.7 kohm into the 5 pF pin, so DOUT settles in one CLK half
Xp           OUT         IN        VDD         VDD   sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
Xn           OUT         IN        VSS         VSS   sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
.ends cmp_core_inv_x33

.subckt cmp_core_nand2 VDD VSS A B OUT
* two in series, 0.84 keeps the fall near the inverter's
Xna          OUT         A         stack       VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnb          stack       B         VSS         VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum pull-up
Xpa          OUT         A         VDD         VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpb          OUT         B         VDD         VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends cmp_core_nand2

.subckt cmp_core_inv_cas VDD VSS CAS IN OUT
* minimum gate whose low level is the cascode bias, not VSS
Xp           OUT         IN        VDD         VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The pull-down's source sits at the cascode bias with its body at VSS, so a
* standard device at 1.62 V, -20 C took over 40 ns to pull the 65 fF of a
* drawn gate net down. lvt at 0.84 um falls from 1.2 to 0.75 V in about 2 ns.
Xn           OUT         IN        CAS         VSS   sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends cmp_core_inv_cas

* ----------------------------------------------------------------------------
* Comparator core
* ----------------------------------------------------------------------------

.subckt cmp_core VDD VSS CLK V1 V2 TP TN TEST SEARCH TRIM0 TRIM1 TRIM2 TRIM3
+ TRIM4 TRIM5 IBP IBT DEC DOUT

* Control inputs, true and complement
Xtest_n    VDD VSS TEST      test_n    cmp_core_inv
Xtest_b    VDD VSS test_n    test_b    cmp_core_inv
Xsearch_n  VDD VSS SEARCH    search_n  cmp_core_inv
Xsearch_b  VDD VSS search_n  search_b  cmp_core_inv
Xtrim_n0   VDD VSS TRIM0     trim_n0   cmp_core_inv
Xtrim_b0   VDD VSS trim_n0   trim_b0   cmp_core_inv
Xtrim_n1   VDD VSS TRIM1     trim_n1   cmp_core_inv
Xtrim_b1   VDD VSS trim_n1   trim_b1   cmp_core_inv
Xtrim_n2   VDD VSS TRIM2     trim_n2   cmp_core_inv
Xtrim_b2   VDD VSS trim_n2   trim_b2   cmp_core_inv
Xtrim_n3   VDD VSS TRIM3     trim_n3   cmp_core_inv
Xtrim_b3   VDD VSS trim_n3   trim_b3   cmp_core_inv
Xtrim_n4   VDD VSS TRIM4     trim_n4   cmp_core_inv
Xtrim_b4   VDD VSS trim_n4   trim_b4   cmp_core_inv
Xtrim_n5   VDD VSS TRIM5     trim_n5   cmp_core_inv
Xtrim_b5   VDD VSS trim_n5   trim_b5   cmp_core_inv

* Test mux, the same switch on all four paths
* 1 um like the ladder's sense switch, so both inputs see one RC
Xmux_v1      V1          test_n    inp         VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmux_tp      TP          test_b    inp         VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmux_v2      V2          test_n    inn         VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmux_tn      TN          test_b    inn         VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bias mirrors
* Both pins are sunk by bias_gen. The lvt diodes hold each pin 0.3 to 0.8 V
* below VDD over the corners. A pfet_01v8 diode would sit 1.1 V below VDD at
* 1.62 V, -20 C and leave the sinks about 0.5 V.
* W/L 5 sets 4 uA at 0.65 V source-gate at tt, 0.8 V at 1.62 V, -20 C
Xtail_ref    IBP         IBP       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* three units of the reference, 12 uA of tail
Xtail1       tail        IBP       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xtail2       tail        IBP       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xtail3       tail        IBP       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 19 trim units in parallel, so one unit carries IBT/19 (53 nA)
Xunit_ref01  IBT         IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit_ref02  IBT         IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit_ref03  IBT         IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit_ref04  IBT         IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit_ref05  IBT         IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit_ref06  IBT         IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit_ref07  IBT         IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit_ref08  IBT         IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit_ref09  IBT         IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit_ref10  IBT         IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit_ref11  IBT         IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit_ref12  IBT         IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit_ref13  IBT         IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit_ref14  IBT         IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit_ref15  IBT         IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit_ref16  IBT         IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit_ref17  IBT         IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit_ref18  IBT         IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit_ref19  IBT         IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Preamplifier pair, four fingers a side, wells on the common source
* 4 x 10/0.5 gives 1.9 mV sigma of pair offset and keeps the tail in
* saturation at 1.62 V, -20 C
Xin_p1       outn        inp       tail        tail  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xin_p2       outn        inp       tail        tail  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xin_p3       outn        inp       tail        tail  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xin_p4       outn        inp       tail        tail  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xin_n1       outp        inn       tail        tail  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xin_n2       outp        inn       tail        tail  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xin_n3       outp        inn       tail        tail  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xin_n4       outp        inn       tail        tail  sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Preamplifier loads, four segments a side
* 4 x 0.69/43 um is about 80 kohm, which sets the outputs near 0.65 V
XRload_n1  outn     load_n1  VSS sky130_fd_pr__res_high_po_0p69 l=43
XRload_n2  load_n1  load_n2  VSS sky130_fd_pr__res_high_po_0p69 l=43
XRload_n3  load_n2  load_n3  VSS sky130_fd_pr__res_high_po_0p69 l=43
XRload_n4  load_n3  VSS      VSS sky130_fd_pr__res_high_po_0p69 l=43
XRload_p1  outp     load_p1  VSS sky130_fd_pr__res_high_po_0p69 l=43
XRload_p2  load_p1  load_p2  VSS sky130_fd_pr__res_high_po_0p69 l=43
XRload_p3  load_p2  load_p3  VSS sky130_fd_pr__res_high_po_0p69 l=43
XRload_p4  load_p3  VSS      VSS sky130_fd_pr__res_high_po_0p69 l=43

* ----------------------------------------------------------------------------
* Trim DAC
* ----------------------------------------------------------------------------

* A set bit steers its group into outn and raises the trip point. TRIM5 is
* the sign, so its 32 units go to outn while TRIM5 is low. Code c then puts
* 32 + c units on outn and 32 - c on outp.
* Unit sources, W/L 0.25 and 4 um long for matching at 53 nA
* bit 0
Xunit0_01    group0      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 1
Xunit1_01    group1      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit1_02    group1      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 2
Xunit2_01    group2      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit2_02    group2      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit2_03    group2      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit2_04    group2      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 3
Xunit3_01    group3      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit3_02    group3      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit3_03    group3      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit3_04    group3      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit3_05    group3      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit3_06    group3      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit3_07    group3      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit3_08    group3      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4
Xunit4_01    group4      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit4_02    group4      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit4_03    group4      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit4_04    group4      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit4_05    group4      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit4_06    group4      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit4_07    group4      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit4_08    group4      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit4_09    group4      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit4_10    group4      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit4_11    group4      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit4_12    group4      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit4_13    group4      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit4_14    group4      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit4_15    group4      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit4_16    group4      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 5
Xunit5_01    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_02    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_03    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_04    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_05    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_06    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_07    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_08    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_09    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_10    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_11    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_12    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_13    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_14    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_15    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_16    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_17    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_18    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_19    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_20    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_21    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_22    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_23    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_24    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_25    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_26    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_27    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_28    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_29    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_30    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_31    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit5_32    group5      IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fixed unit, always on outp
Xunit_fixed  group_fixed IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half unit, two units in series
Xunit_half1  half_mid    IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit_half2  group_half  IBT       half_mid    VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cascode bias for the steering switches
* Each closed switch is held in saturation, so a group's drain capacitance
* stays off the preamp outputs whichever side it is steered to. Without it
* the 32-unit group's 20 fF moves between the outputs with the code, and the
* latch's kickback made code steps of 0.4 to 3.2 mV.
* Every driver that goes low empties its gate net into this node, about
* 70 fC on the drawn core. On the two trim units alone (106 nA) the bias
* climbed 0.12 V over one on-chip search at ss_cold and the 16 and 32 unit
* groups left saturation. Two tail units on IBP add 8 uA, so at each
* decision, 30 ns after the code changes, the bias is within 7 mV of its
* static value.
Xcas_src1    cas         IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcas_src2    cas         IBT       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcas_mirror1 cas         IBP       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcas_mirror2 cas         IBP       VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 32/4 in all keeps the old diode's 0.25 uA/um at 8.1 uA. Two halves, so
* that no diffusion lies more than 15 um from its tap.
Xcas_diode1  cas         cas       VSS         VSS   sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcas_diode2  cas         cas       VSS         VSS   sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 15 x 15 um holds the bias against the drivers' edges
Xcas_cap     cas         VSS       sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Switch drivers, low at the cascode bias
Xdrive_n0    VDD VSS cas trim_b0   gate_n0   cmp_core_inv_cas
Xdrive_p0    VDD VSS cas trim_n0   gate_p0   cmp_core_inv_cas
Xdrive_n1    VDD VSS cas trim_b1   gate_n1   cmp_core_inv_cas
Xdrive_p1    VDD VSS cas trim_n1   gate_p1   cmp_core_inv_cas
Xdrive_n2    VDD VSS cas trim_b2   gate_n2   cmp_core_inv_cas
Xdrive_p2    VDD VSS cas trim_n2   gate_p2   cmp_core_inv_cas
Xdrive_n3    VDD VSS cas trim_b3   gate_n3   cmp_core_inv_cas
Xdrive_p3    VDD VSS cas trim_n3   gate_p3   cmp_core_inv_cas
Xdrive_n4    VDD VSS cas trim_b4   gate_n4   cmp_core_inv_cas
Xdrive_p4    VDD VSS cas trim_n4   gate_p4   cmp_core_inv_cas
* sign bit inverted, its group is on outn while TRIM5 is low
Xdrive_n5    VDD VSS cas trim_n5   gate_n5   cmp_core_inv_cas
Xdrive_p5    VDD VSS cas trim_b5   gate_p5   cmp_core_inv_cas
Xdrive_nh    VDD VSS cas search_n  gate_nh   cmp_core_inv_cas
Xdrive_ph    VDD VSS cas search_b  gate_ph   cmp_core_inv_cas

* Steering switches
* lvt at 1/0.35 stays in saturation from 53 nA to 1.7 uA with its gate at
* the cascode bias
Xsteer_n0    outn        gate_n0   group0      VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteer_p0    outp        gate_p0   group0      VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteer_n1    outn        gate_n1   group1      VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteer_p1    outp        gate_p1   group1      VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteer_n2    outn        gate_n2   group2      VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteer_p2    outp        gate_p2   group2      VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteer_n3    outn        gate_n3   group3      VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteer_p3    outp        gate_p3   group3      VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteer_n4    outn        gate_n4   group4      VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteer_p4    outp        gate_p4   group4      VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteer_n5    outn        gate_n5   group5      VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteer_p5    outp        gate_p5   group5      VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fixed unit switch, always closed, and an open twin on outn for balance
* The twin's source is tied to its drain. An lvt device at zero gate-source
* voltage leaks about 0.3 uA at ff_hot.
Xsteer_fixed outp        cas       group_fixed VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteer_dummy outn        VDD       outn        VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The half unit sits on outn in normal operation and moves to outp while
* SEARCH is high. The move lowers the trip point by half an LSB, so a search
* that rounds down lands on the nearest code.
Xsteer_nh    outn        gate_nh   group_half  VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteer_ph    outp        gate_ph   group_half  VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* CLK low resets every internal node to VSS, CLK high fires the latch.
Xclk_n     VDD VSS CLK       clk_n     cmp_core_inv_x3
* The inputs' sources sit on VDD and each drain is clocked by its own switch.
* A shared clocked tail would float near 1 V while CLK is low and kick both
* preamp outputs up by about 0.3 V when it fires, which pushes the trim
* cascodes out of saturation and leaves a code-dependent offset.
* lvt inputs, 8/0.5 keeps their share of the latch offset near 8 mV sigma,
* under 1 mV at the input, with 0.9 V of gate drive at 1.62 V, -20 C
Xlatch_inp   top_p       outn      VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xlatch_inn   top_n       outp      VDD         VDD   sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* clock switches, full gate drive, 4/0.15 drops under 0.1 V
Xfire_p      drain_p     clk_n     top_p       VDD   sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfire_n      drain_n     clk_n     top_n       VDD   sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled pair, lvt for regeneration at 1.62 V, -20 C
* PMOS pair 16/0.5. Its share of the offset moves with temperature, and at
* 4/0.5 a code fused at 25 C left up to 1.9 mV at ff_hot.
Xlatch_pp    latch_p     latch_n   drain_p     VDD   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xlatch_pn    latch_n     latch_p   drain_n     VDD   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* NMOS pair 4/1. At ff_hot the charge shared from top_p and top_n at firing
* lifts both latch nodes near the NMOS threshold, so this pair decides before
* the input currents have integrated. At 2/0.5 the raw offset there spread
* 7 mV sigma, mostly from this pair.
Xlatch_np    latch_p     latch_n   VSS         VSS   sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlatch_nn    latch_n     latch_p   VSS         VSS   sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reset switches, 0.5 um clears each node well inside the low phase
Xreset_dp    drain_p     clk_n     VSS         VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xreset_dn    drain_n     clk_n     VSS         VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xreset_lp    latch_p     clk_n     VSS         VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xreset_ln    latch_n     clk_n     VSS         VSS   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Output latch and buffers
* ----------------------------------------------------------------------------

* Latch outputs buffered alike, so the SR latch's state never loads them
Xset_n       VDD VSS latch_p   set_n     cmp_core_inv
Xreset_n     VDD VSS latch_n   reset_n   cmp_core_inv

* SR latch, holds the decision while both latch outputs are reset low
Xsr_q        VDD VSS set_n     q_n       q         cmp_core_nand2
Xsr_qn       VDD VSS reset_n   q         q_n       cmp_core_nand2

* DEC to loop_ctrl
Xdec_n     VDD VSS q         dec_n     cmp_core_inv
Xdec       VDD VSS dec_n     DEC       cmp_core_inv_x3

* DOUT, decisions in test mode only, held low otherwise
Xdout_gate VDD VSS q         test_b    dout_n1   cmp_core_nand2
Xdout_1    VDD VSS dout_n1   dout_2    cmp_core_inv_x3
Xdout_2    VDD VSS dout_2    dout_n3   cmp_core_inv_x10
Xdout_3    VDD VSS dout_n3   DOUT      cmp_core_inv_x33

.ends cmp_core
