* ----------------------------------------------------------------------------
* bleed.spice    switched 20 uA thick-oxide sink on BIAS
* ----------------------------------------------------------------------------

.subckt bleed VDD VDD3 VSS BIAS BLEED_EN IBB

* ----------------------------------------------------------------------------
* Mirror
* ----------------------------------------------------------------------------

* Reference diode for the 2 uA that bias_gen sinks from IBB
* 2/1 um sits near 0.75 V below VDD at 2 uA
Xpref      IBB IBB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy of the reference, 2 uA into the thick-oxide diode
Xpcopy     ndiode IBB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/2 um at 2 uA puts the gate near 1 V
Xndiode    ndiode ndiode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Cascode switch
* ----------------------------------------------------------------------------

* The sink gate stays on the mirror and BLEED_EN drives the cascode gate, so
* the sink carries its current as soon as the cascode turns on. Switching the
* sink gate instead cost two to four cycles while 2 uA recharged it.
Xenp       en_n BLEED_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xenn       en_n BLEED_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cascode gate driver, 40 fF of thick-oxide gate in about 0.2 ns
Xcasp      cascode_gate en_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.26 ps=3.26
Xcasn      cascode_gate en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Sink
* ----------------------------------------------------------------------------

* ten copies of the diode's width, 20 uA
Xsink      sink ndiode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* cascode, holds the sink drain near the diode's 1 V while on, 4 um keeps its
* gate-drain overlap small against the drop node
Xcascode   drop cascode_gate sink VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* About 300 kohm drops 6 V at 20 uA. With the whole bias across one
* thick-oxide drain the model's impact-ionisation current adds 50 uA to the
* sink, and this leaves 2 to 4.5 V on the cascode for BIAS 8 to 10.5 V.
Xdrop      BIAS drop VSS sky130_fd_pr__res_high_po_0p35 l=300

* The rising cascode gate kicks the resting drop node above BIAS through the
* gate-drain overlap, by 0.5 V with a bare node, past the 10.5 V drain rating
* near the trip. A 24 fF stack on the node holds the kick near 60 mV.
Xhold_a    drop hold1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xhold_b    hold1 hold2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xhold_c    hold2 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Rhold_a    drop hold1 1T
Rhold_b    hold1 hold2 1T
Rhold_c    hold2 VSS 1T

* Wire loads, mirror line to the sink
Cwire_gate ndiode VSS 5f

.ends bleed
