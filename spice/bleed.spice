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
* Gate switch
* ----------------------------------------------------------------------------

* enable buffer, minimum gates
Xenp       en_n BLEED_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xenn       en_n BLEED_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pass gate, mirror voltage to the sink gate while BLEED_EN is high
Xpassn     ndiode BLEED_EN gate VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpassp     ndiode en_n gate VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clamp, sink gate to ground while BLEED_EN is low
Xclamp     gate en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Sink
* ----------------------------------------------------------------------------

* ten copies of the diode's width, 20 uA
Xsink      sink gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Cascode on VDD, holds the sink drain near the diode's 1 V
Xcascode   drop VDD sink VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* About 300 kohm drops 6 V at 20 uA. With the whole bias across one
* thick-oxide drain the model's impact-ionisation current adds 50 uA to the
* sink, and this leaves 2 to 4.5 V on the cascode for BIAS 8 to 10.5 V.
Xdrop      BIAS drop VSS sky130_fd_pr__res_high_po_0p35 l=300

* Wire loads, mirror line to the sink
Cwire_gate gate VSS 5f

.ends bleed
