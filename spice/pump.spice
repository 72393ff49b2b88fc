* ----------------------------------------------------------------------------
* pump.spice    five-stage Dickson chains of weight 1, 2 and 4
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* One chain
* ----------------------------------------------------------------------------

* Switch k runs from node k-1 to node k (node 0 is VDD3, node 6 is BIAS).
* Its gate is held at node k while node k-1 is low, and its gate phase,
* through a boost capacitor, takes it about 1.5 V below node k-1 for the
* transfer. The gate phase must rise again before node k-1 falls, or node k
* follows it back down. Every PMOS well is tied to its output node, in a
* well of its own.
*
* The first restore needs node k-1 a threshold below node k. A switch whose
* gate is left low keeps the two nodes level, so that restore never fires
* and the stage stays shorted (a chain started from the operating point
* locked this way). Each gate therefore has a second restore, driven from an
* auxiliary node a_k that the other gate phase boosts below node k while the
* switch must be off, and which is held at node k while the switch is on.
* This resets the gate every cycle whatever the order of the nodes. Two
* diodes keep a_k within reach of node k, so the pair cannot latch with a_k
* far below after node k has jumped.

.subckt pump_chain VDD3 VSS BIAS PH1 PH2 PG1 PG2 weight=1

* Stage capacitors
* 14 x 14 um is 0.4 pF a unit, 20 uA at 1 V of droop per stage at 50 MHz
Xc1        n1 PH1 sky130_fd_pr__cap_mim_m3_1 w={14*sqrt(weight)} l={14*sqrt(weight)}

* Series pairs, twice the unit each, so each half sees half the stage voltage
Xc2a       n2 m2 sky130_fd_pr__cap_mim_m3_1 w={20*sqrt(weight)} l={20*sqrt(weight)}
Xc2b       m2 PH2 sky130_fd_pr__cap_mim_m3_1 w={20*sqrt(weight)} l={20*sqrt(weight)}
Xc3a       n3 m3 sky130_fd_pr__cap_mim_m3_1 w={20*sqrt(weight)} l={20*sqrt(weight)}
Xc3b       m3 PH1 sky130_fd_pr__cap_mim_m3_1 w={20*sqrt(weight)} l={20*sqrt(weight)}
Xc4a       n4 m4 sky130_fd_pr__cap_mim_m3_1 w={20*sqrt(weight)} l={20*sqrt(weight)}
Xc4b       m4 PH2 sky130_fd_pr__cap_mim_m3_1 w={20*sqrt(weight)} l={20*sqrt(weight)}

* Stage 5 is a stack of three, three times the unit each, because a pair
* reached 5.05 V a half at BIAS 10.5 V in transients
Xc5a       n5 m5 sky130_fd_pr__cap_mim_m3_1 w={24.2*sqrt(weight)} l={24.2*sqrt(weight)}
Xc5b       m5 m5b sky130_fd_pr__cap_mim_m3_1 w={24.2*sqrt(weight)} l={24.2*sqrt(weight)}
Xc5c       m5b PH1 sky130_fd_pr__cap_mim_m3_1 w={24.2*sqrt(weight)} l={24.2*sqrt(weight)}

* Dielectric leakage of each stack, equal parts so the DC split is even
Rleak2a    n2 m2 1T
Rleak2b    m2 PH2 1T
Rleak3a    n3 m3 1T
Rleak3b    m3 PH1 1T
Rleak4a    n4 m4 1T
Rleak4b    m4 PH2 1T
Rleak5a    n5 m5 1T
Rleak5b    m5 m5b 1T
Rleak5c    m5b PH1 1T

* ----------------------------------------------------------------------------
* Switch 1, VDD3 to node 1
* ----------------------------------------------------------------------------

* diode, 1 um a unit, carries the start-up charge only
Xd1        VDD3 n1 n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w={1*weight} l=0.5 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
* 20 um a unit, 450 ohm, keeps V_SD near 0.2 V against 2 ns driver edges
Xs1        VDD3 g1 n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w={20*weight} l=0.5 ad={5.8*weight} as={5.8*weight} pd={40*weight+0.58} ps={40*weight+0.58}
* gate restore, carries the boost capacitor along with the output node
Xr1        g1 VDD3 n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w={1*weight} l=0.5 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
* second restore, driven from a1; 2 um long so it steals little boost
Xe1        g1 a1 n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w={0.5*weight} l=2 ad={0.145*weight} as={0.145*weight} pd={1*weight+0.58} ps={1*weight+0.58}
* auxiliary restore, holds a1 at the output node while the switch is on
Xa1        a1 g1 n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* auxiliary boost from PG1, 16 fF a unit against about 4 fF on a1
Xba1a      a1 mba1 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Xba1b      mba1 PG1 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Rleaka1a   a1 mba1 1T
Rleaka1b   mba1 PG1 1T
* two diodes in series, keep a1 within about 2.5 V below the output node
* while that node moves with no boost to carry a1 along
Xk1a       c1 c1 n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk1b       a1 a1 c1 n1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate boost from PG2, 180 fF a unit, four times the switch gate
Xb1        g1 PG2 sky130_fd_pr__cap_mim_m3_1 w={9.5*sqrt(weight)} l={9.5*sqrt(weight)}
* input p+ of Xd1 and Xs1 in the output well, about 6 um2 a unit
Xq1        VSS n1 VDD3 sky130_fd_pr__pnp_05v5_W0p68L0p68 m={8*weight}

* ----------------------------------------------------------------------------
* Switch 2, node 1 to node 2
* ----------------------------------------------------------------------------

* diode, 1 um a unit, carries the start-up charge only
Xd2        n1 n2 n2 n2 sky130_fd_pr__pfet_g5v0d10v5 w={1*weight} l=0.5 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
* 20 um a unit, 450 ohm, keeps V_SD near 0.2 V against 2 ns driver edges
Xs2        n1 g2 n2 n2 sky130_fd_pr__pfet_g5v0d10v5 w={20*weight} l=0.5 ad={5.8*weight} as={5.8*weight} pd={40*weight+0.58} ps={40*weight+0.58}
* gate restore, carries the boost capacitor along with the output node
Xr2        g2 n1 n2 n2 sky130_fd_pr__pfet_g5v0d10v5 w={1*weight} l=0.5 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
* second restore, driven from a2; 2 um long so it steals little boost
Xe2        g2 a2 n2 n2 sky130_fd_pr__pfet_g5v0d10v5 w={0.5*weight} l=2 ad={0.145*weight} as={0.145*weight} pd={1*weight+0.58} ps={1*weight+0.58}
* auxiliary restore, holds a2 at the output node while the switch is on
Xa2        a2 g2 n2 n2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* auxiliary boost from PG2, 16 fF a unit against about 4 fF on a2
Xba2a      a2 mba2 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Xba2b      mba2 PG2 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Rleaka2a   a2 mba2 1T
Rleaka2b   mba2 PG2 1T
* two diodes in series, keep a2 within about 2.5 V below the output node
* while that node moves with no boost to carry a2 along
Xk2a       c2 c2 n2 n2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk2b       a2 a2 c2 n2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate boost from PG1, a series pair because the gate rides near node 2
Xb2a       g2 mb2 sky130_fd_pr__cap_mim_m3_1 w={13.4*sqrt(weight)} l={13.4*sqrt(weight)}
Xb2b       mb2 PG1 sky130_fd_pr__cap_mim_m3_1 w={13.4*sqrt(weight)} l={13.4*sqrt(weight)}
Rleakb2a   g2 mb2 1T
Rleakb2b   mb2 PG1 1T
* input p+ of Xd2 and Xs2 in the output well, about 6 um2 a unit
Xq2        VSS n2 n1 sky130_fd_pr__pnp_05v5_W0p68L0p68 m={8*weight}

* ----------------------------------------------------------------------------
* Switch 3, node 2 to node 3
* ----------------------------------------------------------------------------

* diode, 1 um a unit, carries the start-up charge only
Xd3        n2 n3 n3 n3 sky130_fd_pr__pfet_g5v0d10v5 w={1*weight} l=0.5 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
* 20 um a unit, 450 ohm, keeps V_SD near 0.2 V against 2 ns driver edges
Xs3        n2 g3 n3 n3 sky130_fd_pr__pfet_g5v0d10v5 w={20*weight} l=0.5 ad={5.8*weight} as={5.8*weight} pd={40*weight+0.58} ps={40*weight+0.58}
* gate restore, carries the boost capacitor along with the output node
Xr3        g3 n2 n3 n3 sky130_fd_pr__pfet_g5v0d10v5 w={1*weight} l=0.5 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
* second restore, driven from a3; 2 um long so it steals little boost
Xe3        g3 a3 n3 n3 sky130_fd_pr__pfet_g5v0d10v5 w={0.5*weight} l=2 ad={0.145*weight} as={0.145*weight} pd={1*weight+0.58} ps={1*weight+0.58}
* auxiliary restore, holds a3 at the output node while the switch is on
Xa3        a3 g3 n3 n3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* auxiliary boost from PG1, 16 fF a unit against about 4 fF on a3
Xba3a      a3 mba3 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Xba3b      mba3 PG1 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Rleaka3a   a3 mba3 1T
Rleaka3b   mba3 PG1 1T
* two diodes in series, keep a3 within about 2.5 V below the output node
* while that node moves with no boost to carry a3 along
Xk3a       c3 c3 n3 n3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk3b       a3 a3 c3 n3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate boost from PG2, a series pair because the gate rides near node 3
Xb3a       g3 mb3 sky130_fd_pr__cap_mim_m3_1 w={13.4*sqrt(weight)} l={13.4*sqrt(weight)}
Xb3b       mb3 PG2 sky130_fd_pr__cap_mim_m3_1 w={13.4*sqrt(weight)} l={13.4*sqrt(weight)}
Rleakb3a   g3 mb3 1T
Rleakb3b   mb3 PG2 1T
* input p+ of Xd3 and Xs3 in the output well, about 6 um2 a unit
Xq3        VSS n3 n2 sky130_fd_pr__pnp_05v5_W0p68L0p68 m={8*weight}

* ----------------------------------------------------------------------------
* Switch 4, node 3 to node 4
* ----------------------------------------------------------------------------

* diode, 1 um a unit, carries the start-up charge only
Xd4        n3 n4 n4 n4 sky130_fd_pr__pfet_g5v0d10v5 w={1*weight} l=0.5 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
* 20 um a unit, 450 ohm, keeps V_SD near 0.2 V against 2 ns driver edges
Xs4        n3 g4 n4 n4 sky130_fd_pr__pfet_g5v0d10v5 w={20*weight} l=0.5 ad={5.8*weight} as={5.8*weight} pd={40*weight+0.58} ps={40*weight+0.58}
* gate restore, carries the boost capacitor along with the output node
Xr4        g4 n3 n4 n4 sky130_fd_pr__pfet_g5v0d10v5 w={1*weight} l=0.5 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
* second restore, driven from a4; 2 um long so it steals little boost
Xe4        g4 a4 n4 n4 sky130_fd_pr__pfet_g5v0d10v5 w={0.5*weight} l=2 ad={0.145*weight} as={0.145*weight} pd={1*weight+0.58} ps={1*weight+0.58}
* auxiliary restore, holds a4 at the output node while the switch is on
Xa4        a4 g4 n4 n4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* auxiliary boost from PG2, 16 fF a unit against about 4 fF on a4
Xba4a      a4 mba4 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Xba4b      mba4 PG2 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Rleaka4a   a4 mba4 1T
Rleaka4b   mba4 PG2 1T
* two diodes in series, keep a4 within about 2.5 V below the output node
* while that node moves with no boost to carry a4 along
Xk4a       c4 c4 n4 n4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk4b       a4 a4 c4 n4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate boost from PG1, a series pair because the gate rides near node 4
Xb4a       g4 mb4 sky130_fd_pr__cap_mim_m3_1 w={13.4*sqrt(weight)} l={13.4*sqrt(weight)}
Xb4b       mb4 PG1 sky130_fd_pr__cap_mim_m3_1 w={13.4*sqrt(weight)} l={13.4*sqrt(weight)}
Rleakb4a   g4 mb4 1T
Rleakb4b   mb4 PG1 1T
* input p+ of Xd4 and Xs4 in the output well, about 6 um2 a unit
Xq4        VSS n4 n3 sky130_fd_pr__pnp_05v5_W0p68L0p68 m={8*weight}

* ----------------------------------------------------------------------------
* Switch 5, node 4 to node 5
* ----------------------------------------------------------------------------

* diode, 1 um a unit, carries the start-up charge only
Xd5        n4 n5 n5 n5 sky130_fd_pr__pfet_g5v0d10v5 w={1*weight} l=0.5 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
* 20 um a unit, 450 ohm, keeps V_SD near 0.2 V against 2 ns driver edges
Xs5        n4 g5 n5 n5 sky130_fd_pr__pfet_g5v0d10v5 w={20*weight} l=0.5 ad={5.8*weight} as={5.8*weight} pd={40*weight+0.58} ps={40*weight+0.58}
* gate restore, carries the boost capacitor along with the output node
Xr5        g5 n4 n5 n5 sky130_fd_pr__pfet_g5v0d10v5 w={1*weight} l=0.5 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
* second restore, driven from a5; 2 um long so it steals little boost
Xe5        g5 a5 n5 n5 sky130_fd_pr__pfet_g5v0d10v5 w={0.5*weight} l=2 ad={0.145*weight} as={0.145*weight} pd={1*weight+0.58} ps={1*weight+0.58}
* auxiliary restore, holds a5 at the output node while the switch is on
Xa5        a5 g5 n5 n5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* auxiliary boost from PG1, 16 fF a unit against about 4 fF on a5
Xba5a      a5 mba5 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Xba5b      mba5 PG1 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Rleaka5a   a5 mba5 1T
Rleaka5b   mba5 PG1 1T
* two diodes in series, keep a5 within about 2.5 V below the output node
* while that node moves with no boost to carry a5 along
Xk5a       c5 c5 n5 n5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk5b       a5 a5 c5 n5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate boost from PG2, a series pair because the gate rides near node 5
Xb5a       g5 mb5 sky130_fd_pr__cap_mim_m3_1 w={13.4*sqrt(weight)} l={13.4*sqrt(weight)}
Xb5b       mb5 PG2 sky130_fd_pr__cap_mim_m3_1 w={13.4*sqrt(weight)} l={13.4*sqrt(weight)}
Rleakb5a   g5 mb5 1T
Rleakb5b   mb5 PG2 1T
* input p+ of Xd5 and Xs5 in the output well, about 6 um2 a unit
Xq5        VSS n5 n4 sky130_fd_pr__pnp_05v5_W0p68L0p68 m={8*weight}

* ----------------------------------------------------------------------------
* Output switch, node 5 to BIAS
* ----------------------------------------------------------------------------

* diode, 1 um a unit, carries the start-up charge only
Xd6        n5 BIAS BIAS BIAS sky130_fd_pr__pfet_g5v0d10v5 w={1*weight} l=0.5 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
* 20 um a unit, 450 ohm, keeps V_SD near 0.2 V against 2 ns driver edges
Xs6        n5 g6 BIAS BIAS sky130_fd_pr__pfet_g5v0d10v5 w={20*weight} l=0.5 ad={5.8*weight} as={5.8*weight} pd={40*weight+0.58} ps={40*weight+0.58}
* gate restore, carries the boost capacitor along with the output node
Xr6        g6 n5 BIAS BIAS sky130_fd_pr__pfet_g5v0d10v5 w={1*weight} l=0.5 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
* second restore, driven from a6; 2 um long so it steals little boost
Xe6        g6 a6 BIAS BIAS sky130_fd_pr__pfet_g5v0d10v5 w={0.5*weight} l=2 ad={0.145*weight} as={0.145*weight} pd={1*weight+0.58} ps={1*weight+0.58}
* auxiliary restore, holds a6 at the output node while the switch is on
Xa6        a6 g6 BIAS BIAS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* auxiliary boost from PG2, 16 fF a unit against about 4 fF on a6
Xba6a      a6 mba6 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Xba6b      mba6 PG2 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Rleaka6a   a6 mba6 1T
Rleaka6b   mba6 PG2 1T
* two diodes in series, keep a6 within about 2.5 V below the output node
* while that node moves with no boost to carry a6 along
Xk6a       c6 c6 BIAS BIAS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk6b       a6 a6 c6 BIAS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate boost from PG1, a series pair because the gate rides near node 6
Xb6a       g6 mb6 sky130_fd_pr__cap_mim_m3_1 w={13.4*sqrt(weight)} l={13.4*sqrt(weight)}
Xb6b       mb6 PG1 sky130_fd_pr__cap_mim_m3_1 w={13.4*sqrt(weight)} l={13.4*sqrt(weight)}
Rleakb6a   g6 mb6 1T
Rleakb6b   mb6 PG1 1T
* input p+ of Xd6 and Xs6 in the output well, about 6 um2 a unit
Xq6        VSS BIAS n5 sky130_fd_pr__pnp_05v5_W0p68L0p68 m={8*weight}

.ends pump_chain

* ----------------------------------------------------------------------------
* Pump
* ----------------------------------------------------------------------------

.subckt pump VDD3 VSS BIAS PH1_0 PH2_0 PG1_0 PG2_0 PH1_1 PH2_1 PG1_1 PG2_1
+ PH1_2 PH2_2 PG1_2 PG2_2

* Chains, weights 1, 2 and 4
Xchain0    VDD3 VSS BIAS PH1_0 PH2_0 PG1_0 PG2_0 pump_chain weight=1
Xchain1    VDD3 VSS BIAS PH1_1 PH2_1 PG1_1 PG2_1 pump_chain weight=2
Xchain2    VDD3 VSS BIAS PH1_2 PH2_2 PG1_2 PG2_2 pump_chain weight=4

* Wire loads, chain outputs to the BIAS pad
Cwire_bias BIAS VSS 20f

.ends pump
