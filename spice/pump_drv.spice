* ----------------------------------------------------------------------------
* pump_drv.spice    enable flops, level shifters and phase drivers
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Core-rail gates
* ----------------------------------------------------------------------------

.subckt pump_drv_inv VDD VSS IN OUT
* minimum gate, light loads only
Xp         OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn         OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pump_drv_inv

.subckt pump_drv_slow VDD VSS IN OUT
* long channels, about 0.3 ns a stage for the clock delay line
Xp         OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn         OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pump_drv_slow

.subckt pump_drv_nand2 VDD VSS A B OUT
* two in series, 0.84 keeps the fall near the inverter's
Xna        OUT A stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnb        stack B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum pull-up
Xpa        OUT A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpb        OUT B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pump_drv_nand2

.subckt pump_drv_pass VDD VSS A B CK CKB
* transmission gate, on while CK is high
Xn         A CK B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp         A CKB B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pump_drv_pass

* ----------------------------------------------------------------------------
* Enable flop, rising edge
* ----------------------------------------------------------------------------

* Master is open while CLK is low, slave while CLK is high.
.subckt pump_drv_flop VDD VSS D CKB CK Q

* master
Xin        VDD VSS D master CKB CK pump_drv_pass
Xm1        VDD VSS master master_n pump_drv_inv
Xm2        VDD VSS master_n master_hold pump_drv_inv
Xmfb       VDD VSS master_hold master CK CKB pump_drv_pass

* slave
Xthru      VDD VSS master_n slave CK CKB pump_drv_pass
Xs1        VDD VSS slave Q pump_drv_inv
Xs2        VDD VSS Q slave_hold pump_drv_inv
Xsfb       VDD VSS slave_hold slave CKB CK pump_drv_pass

.ends pump_drv_flop

* ----------------------------------------------------------------------------
* VDD3 gates
* ----------------------------------------------------------------------------

* Cross-coupled shifter. The pull-downs are wide and the loads long, so it
* still flips at VDD 1.62 V and -20 C.
.subckt pump_drv_shift VDD3 VSS IN IN_N OUT OUT_N
* long load, weaker than the pull-down at 1.62 V of gate drive
Xpa        OUT_N OUT VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpb        OUT OUT_N VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2 um gives about 60 uA at 1.62 V of gate drive, ss
Xna        OUT_N IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnb        OUT IN_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pump_drv_shift

* Low threshold, so a phase rises only once the other is near ground
.subckt pump_drv_nor2 VDD3 VSS A B OUT
* series pull-up, 1.5 um each for a rise near 0.5 ns
Xpa        stack A VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xpb        OUT B stack VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* pull-downs 2 um, the trip sits near 1.2 V
Xna        OUT A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnb        OUT B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pump_drv_nor2

* NAND on VDD3 for the gate phases
.subckt pump_drv_nand2_hv VDD3 VSS A B OUT
* pull-ups, 0.84 um each
Xpa        OUT A VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpb        OUT B VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* two in series, 1 um each
Xna        OUT A stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnb        stack B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pump_drv_nand2_hv

* Gate-phase buffer, about 1 ns into the boost capacitors
.subckt pump_drv_gate_buffer VDD3 VSS IN OUT weight=1
* pre-driver
Xp1        mid IN VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w={1.5*weight} l=0.5 ad={0.435*weight} as={0.435*weight} pd={3*weight+0.58} ps={3*weight+0.58}
Xn1        mid IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={0.75*weight} l=0.5 ad={0.2175*weight} as={0.2175*weight} pd={1.5*weight+0.58} ps={1.5*weight+0.58}
* 0.55 pF a unit in about 1 ns
Xp2        OUT mid VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w={6*weight} l=0.5 ad={1.74*weight} as={1.74*weight} pd={12*weight+0.58} ps={12*weight+0.58}
Xn2        OUT mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={3*weight} l=0.5 ad={0.87*weight} as={0.87*weight} pd={6*weight+0.58} ps={6*weight+0.58}
.ends pump_drv_gate_buffer

* Two inverters into the chain's capacitors
.subckt pump_drv_buffer VDD3 VSS IN OUT weight=1
* Long pre-driver pull-up, so the line falls about 1 ns after its gate phase
* has turned the switches off
Xp1        mid IN VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w={0.84*weight} l=1 ad={0.2436*weight} as={0.2436*weight} pd={1.68*weight+0.58} ps={1.68*weight+0.58}
Xn1        mid IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={0.84*weight} l=0.5 ad={0.2436*weight} as={0.2436*weight} pd={1.68*weight+0.58} ps={1.68*weight+0.58}
* edges near 2 ns into 1.2 pF a unit, and a low that holds against the kick of the other phase
Xp2        OUT mid VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w={10*weight} l=0.5 ad={2.9*weight} as={2.9*weight} pd={20*weight+0.58} ps={20*weight+0.58}
Xn2        OUT mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={2*weight} l=0.5 ad={0.58*weight} as={0.58*weight} pd={4*weight+0.58} ps={4*weight+0.58}
.ends pump_drv_buffer

* ----------------------------------------------------------------------------
* One chain's phases
* ----------------------------------------------------------------------------

* PH1 follows CLK while the held enable is high. PH2 is its non-overlapped
* complement, so a chain at rest holds PH1 low and PH2 high.
.subckt pump_drv_chain VDD VDD3 VSS CKB CK CKD EN PH1 PH2 PG1 PG2 weight=1

* enable held from rising edge to rising edge
Xflop      VDD VSS EN CKB CK enable pump_drv_flop

* CKD lags CK by more than the flop's delay, so a falling enable cannot
* leave a sliver of PH1 at the rising edge.
Xgate      VDD VSS CKD enable run_n pump_drv_nand2
Xgate_inv  VDD VSS run_n run pump_drv_inv

* level shift
Xshift     VDD3 VSS run run_n run_hv run_hv_n pump_drv_shift

* non-overlap, each phase waits for the other to fall
Xnor1      VDD3 VSS run_hv_n PH2 ph1_in pump_drv_nor2
Xnor2      VDD3 VSS run_hv PH1 ph2_in pump_drv_nor2

* drivers
Xbuf1      VDD3 VSS ph1_in PH1 pump_drv_buffer weight={weight}
Xbuf2      VDD3 VSS ph2_in PH2 pump_drv_buffer weight={weight}

* Gate phases, a cross-coupled pair so the two sets of switches are never
* on together. Each rises straight from the shifter, ahead of the slower
* fall of its phase line, and falls only once the other gate phase is up.
Xpg1_nand  VDD3 VSS run_hv PG2 pg1_pre pump_drv_nand2_hv
Xpg1_buf   VDD3 VSS pg1_pre PG1 pump_drv_gate_buffer weight={weight}
Xpg2_nand  VDD3 VSS run_hv_n PG1 pg2_pre pump_drv_nand2_hv
Xpg2_buf   VDD3 VSS pg2_pre PG2 pump_drv_gate_buffer weight={weight}

.ends pump_drv_chain

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------

.subckt pump_drv VDD VDD3 VSS CLK PUMP_EN0 PUMP_EN1 PUMP_EN2 PH1_0 PH2_0
+ PG1_0 PG2_0 PH1_1 PH2_1 PG1_1 PG2_1 PH1_2 PH2_2 PG1_2 PG2_2

* clock buffer
Xclk1      VDD VSS CLK clk_b pump_drv_inv
Xclk2      VDD VSS clk_b clk_buf pump_drv_inv

* delay line, about 1 ns
Xdelay1    VDD VSS clk_buf delay1 pump_drv_slow
Xdelay2    VDD VSS delay1 delay2 pump_drv_slow
Xdelay3    VDD VSS delay2 delay3 pump_drv_slow
Xdelay4    VDD VSS delay3 clk_delayed pump_drv_slow

* chains, weights 1, 2 and 4
Xchain0    VDD VDD3 VSS clk_b clk_buf clk_delayed PUMP_EN0 PH1_0 PH2_0 PG1_0 PG2_0 pump_drv_chain weight=1
Xchain1    VDD VDD3 VSS clk_b clk_buf clk_delayed PUMP_EN1 PH1_1 PH2_1 PG1_1 PG2_1 pump_drv_chain weight=2
Xchain2    VDD VDD3 VSS clk_b clk_buf clk_delayed PUMP_EN2 PH1_2 PH2_2 PG1_2 PG2_2 pump_drv_chain weight=4

* wire loads, phase lines run to the pump
Cwire_ph10 PH1_0 VSS 10f
Cwire_ph20 PH2_0 VSS 10f
Cwire_ph11 PH1_1 VSS 10f
Cwire_ph21 PH2_1 VSS 10f
Cwire_ph12 PH1_2 VSS 10f
Cwire_ph22 PH2_2 VSS 10f
Cwire_pg10 PG1_0 VSS 10f
Cwire_pg20 PG2_0 VSS 10f
Cwire_pg11 PG1_1 VSS 10f
Cwire_pg21 PG2_1 VSS 10f
Cwire_pg12 PG1_2 VSS 10f
Cwire_pg22 PG2_2 VSS 10f
Cwire_clk  clk_buf VSS 10f

.ends pump_drv
