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
* and the stage stays shorted. Each gate therefore has a second restore,
* driven from an auxiliary node a_k that the other gate phase boosts below
* node k while the switch must be off, and which is held at node k while the
* switch is on. This resets the gate every cycle whatever the order of the
* nodes. Two diodes keep a_k within reach of node k, so the pair cannot latch
* with a_k far below after node k has jumped.
*
* No gate sits on a neighbouring node. The first restore takes its gate b_k
* from node k-1 through 200 kohm, and three diodes from node k hold b_k
* within about 5 V below it, so a chain that rests with any spacing between
* its nodes puts no more than the stack on that gate. Three more diodes hold
* each switch gate within about 3.5 V below its node at rest.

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
Xr1        g1 b1 n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w={1*weight} l=0.5 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
* restore gate from node k-1, 200 kohm keeps the clamp current near 10 uA
* from the widest rest spacing and lags node k-1 by about 2 ns
Xrb1       VDD3 b1 VSS sky130_fd_pr__res_high_po_0p35 l=200
* three diodes, hold b1 within about 5 V below the output node
Xh1a       h1a h1a n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh1b       h1b h1b h1a n1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh1c       b1 b1 h1b n1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second restore, driven from a1; 2 um long so it steals little boost
Xe1        g1 a1 n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w={0.5*weight} l=2 ad={0.145*weight} as={0.145*weight} pd={1*weight+0.58} ps={1*weight+0.58}
* auxiliary restore, holds a1 at the output node while the switch is on
Xa1        a1 g1 n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* auxiliary boost from PG1, 16 fF a unit against about 4 fF on a1
Xba1a      a1 mba1 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Xba1b      mba1 PG1 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Rleaka1a   a1 mba1 1T
Rleaka1b   mba1 PG1 1T
* two diodes in series keep a1 within about 2.5 V below the output node,
* 1 um so a1 follows a phase edge of that node
Xk1a       c1 c1 n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xk1b       a1 a1 c1 n1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three diodes in series, keep g1 within about 3.5 V below the output node
* at rest, and stay off under the 3 V boost
Xj1a       j1a j1a n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xj1b       j1b j1b j1a n1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xj1c       g1 g1 j1b n1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
Xr2        g2 b2 n2 n2 sky130_fd_pr__pfet_g5v0d10v5 w={1*weight} l=0.5 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
* restore gate from node k-1, 200 kohm keeps the clamp current near 10 uA
* from the widest rest spacing and lags node k-1 by about 2 ns
Xrb2       n1 b2 VSS sky130_fd_pr__res_high_po_0p35 l=200
* three diodes, hold b2 within about 5 V below the output node
Xh2a       h2a h2a n2 n2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh2b       h2b h2b h2a n2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh2c       b2 b2 h2b n2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second restore, driven from a2; 2 um long so it steals little boost
Xe2        g2 a2 n2 n2 sky130_fd_pr__pfet_g5v0d10v5 w={0.5*weight} l=2 ad={0.145*weight} as={0.145*weight} pd={1*weight+0.58} ps={1*weight+0.58}
* auxiliary restore, holds a2 at the output node while the switch is on
Xa2        a2 g2 n2 n2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* auxiliary boost from PG2, 16 fF a unit against about 4 fF on a2
Xba2a      a2 mba2 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Xba2b      mba2 PG2 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Rleaka2a   a2 mba2 1T
Rleaka2b   mba2 PG2 1T
* two diodes in series keep a2 within about 2.5 V below the output node,
* 1 um so a2 follows a phase edge of that node
Xk2a       c2 c2 n2 n2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xk2b       a2 a2 c2 n2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three diodes in series, keep g2 within about 3.5 V below the output node
* at rest, and stay off under the 3 V boost
Xj2a       j2a j2a n2 n2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xj2b       j2b j2b j2a n2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xj2c       g2 g2 j2b n2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
Xr3        g3 b3 n3 n3 sky130_fd_pr__pfet_g5v0d10v5 w={1*weight} l=0.5 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
* restore gate from node k-1, 200 kohm keeps the clamp current near 10 uA
* from the widest rest spacing and lags node k-1 by about 2 ns
Xrb3       n2 b3 VSS sky130_fd_pr__res_high_po_0p35 l=200
* three diodes, hold b3 within about 5 V below the output node
Xh3a       h3a h3a n3 n3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh3b       h3b h3b h3a n3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh3c       b3 b3 h3b n3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second restore, driven from a3; 2 um long so it steals little boost
Xe3        g3 a3 n3 n3 sky130_fd_pr__pfet_g5v0d10v5 w={0.5*weight} l=2 ad={0.145*weight} as={0.145*weight} pd={1*weight+0.58} ps={1*weight+0.58}
* auxiliary restore, holds a3 at the output node while the switch is on
Xa3        a3 g3 n3 n3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* auxiliary boost from PG1, 16 fF a unit against about 4 fF on a3
Xba3a      a3 mba3 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Xba3b      mba3 PG1 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Rleaka3a   a3 mba3 1T
Rleaka3b   mba3 PG1 1T
* two diodes in series keep a3 within about 2.5 V below the output node,
* 1 um so a3 follows a phase edge of that node
Xk3a       c3 c3 n3 n3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xk3b       a3 a3 c3 n3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three diodes in series, keep g3 within about 3.5 V below the output node
* at rest, and stay off under the 3 V boost
Xj3a       j3a j3a n3 n3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xj3b       j3b j3b j3a n3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xj3c       g3 g3 j3b n3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
Xr4        g4 b4 n4 n4 sky130_fd_pr__pfet_g5v0d10v5 w={1*weight} l=0.5 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
* restore gate from node k-1, 200 kohm keeps the clamp current near 10 uA
* from the widest rest spacing and lags node k-1 by about 2 ns
Xrb4       n3 b4 VSS sky130_fd_pr__res_high_po_0p35 l=200
* three diodes, hold b4 within about 5 V below the output node
Xh4a       h4a h4a n4 n4 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh4b       h4b h4b h4a n4 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh4c       b4 b4 h4b n4 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second restore, driven from a4; 2 um long so it steals little boost
Xe4        g4 a4 n4 n4 sky130_fd_pr__pfet_g5v0d10v5 w={0.5*weight} l=2 ad={0.145*weight} as={0.145*weight} pd={1*weight+0.58} ps={1*weight+0.58}
* auxiliary restore, holds a4 at the output node while the switch is on
Xa4        a4 g4 n4 n4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* auxiliary boost from PG2, 16 fF a unit against about 4 fF on a4
Xba4a      a4 mba4 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Xba4b      mba4 PG2 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Rleaka4a   a4 mba4 1T
Rleaka4b   mba4 PG2 1T
* two diodes in series keep a4 within about 2.5 V below the output node,
* 1 um so a4 follows a phase edge of that node
Xk4a       c4 c4 n4 n4 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xk4b       a4 a4 c4 n4 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three diodes in series, keep g4 within about 3.5 V below the output node
* at rest, and stay off under the 3 V boost
Xj4a       j4a j4a n4 n4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xj4b       j4b j4b j4a n4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xj4c       g4 g4 j4b n4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
Xr5        g5 b5 n5 n5 sky130_fd_pr__pfet_g5v0d10v5 w={1*weight} l=0.5 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
* restore gate from node k-1, 200 kohm keeps the clamp current near 10 uA
* from the widest rest spacing and lags node k-1 by about 2 ns
Xrb5       n4 b5 VSS sky130_fd_pr__res_high_po_0p35 l=200
* three diodes, hold b5 within about 5 V below the output node
Xh5a       h5a h5a n5 n5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh5b       h5b h5b h5a n5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh5c       b5 b5 h5b n5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second restore, driven from a5; 2 um long so it steals little boost
Xe5        g5 a5 n5 n5 sky130_fd_pr__pfet_g5v0d10v5 w={0.5*weight} l=2 ad={0.145*weight} as={0.145*weight} pd={1*weight+0.58} ps={1*weight+0.58}
* auxiliary restore, holds a5 at the output node while the switch is on
Xa5        a5 g5 n5 n5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* auxiliary boost from PG1, 16 fF a unit against about 4 fF on a5
Xba5a      a5 mba5 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Xba5b      mba5 PG1 sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(weight)} l={4*sqrt(weight)}
Rleaka5a   a5 mba5 1T
Rleaka5b   mba5 PG1 1T
* two diodes in series keep a5 within about 2.5 V below the output node,
* 1 um so a5 follows a phase edge of that node
Xk5a       c5 c5 n5 n5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xk5b       a5 a5 c5 n5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three diodes in series, keep g5 within about 3.5 V below the output node
* at rest, and stay off under the 3 V boost
Xj5a       j5a j5a n5 n5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xj5b       j5b j5b j5a n5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xj5c       g5 g5 j5b n5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate boost from PG2, a stack of three because the gate can rest near
* BIAS while PG2 rests low
Xb5a       g5 mb5 sky130_fd_pr__cap_mim_m3_1 w={16.4*sqrt(weight)} l={16.4*sqrt(weight)}
Xb5b       mb5 mb5b sky130_fd_pr__cap_mim_m3_1 w={16.4*sqrt(weight)} l={16.4*sqrt(weight)}
Xb5c       mb5b PG2 sky130_fd_pr__cap_mim_m3_1 w={16.4*sqrt(weight)} l={16.4*sqrt(weight)}
Rleakb5a   g5 mb5 1T
Rleakb5b   mb5 mb5b 1T
Rleakb5c   mb5b PG2 1T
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
Xr6        g6 b6 BIAS BIAS sky130_fd_pr__pfet_g5v0d10v5 w={1*weight} l=0.5 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
* restore gate from node k-1, 200 kohm keeps the clamp current near 10 uA
* from the widest rest spacing and lags node k-1 by about 2 ns
Xrb6       n5 b6 VSS sky130_fd_pr__res_high_po_0p35 l=200
* three diodes, hold b6 within about 5 V below the output node
Xh6a       h6a h6a BIAS BIAS sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh6b       h6b h6b h6a BIAS sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh6c       b6 b6 h6b BIAS sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second restore, driven from a6; 2 um long so it steals little boost
Xe6        g6 a6 BIAS BIAS sky130_fd_pr__pfet_g5v0d10v5 w={0.5*weight} l=2 ad={0.145*weight} as={0.145*weight} pd={1*weight+0.58} ps={1*weight+0.58}
* auxiliary restore, holds a6 at the output node while the switch is on
Xa6        a6 g6 BIAS BIAS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* auxiliary boost from PG2, 16 fF a unit against about 4 fF on a6, a stack
* of three because a6 rests near BIAS while PG2 rests low
Xba6a      a6 mba6 sky130_fd_pr__cap_mim_m3_1 w={4.9*sqrt(weight)} l={4.9*sqrt(weight)}
Xba6b      mba6 mba6b sky130_fd_pr__cap_mim_m3_1 w={4.9*sqrt(weight)} l={4.9*sqrt(weight)}
Xba6c      mba6b PG2 sky130_fd_pr__cap_mim_m3_1 w={4.9*sqrt(weight)} l={4.9*sqrt(weight)}
Rleaka6a   a6 mba6 1T
Rleaka6b   mba6 mba6b 1T
Rleaka6c   mba6b PG2 1T
* two diodes in series keep a6 within about 2.5 V below the output node,
* 1 um so a6 follows a phase edge of that node
Xk6a       c6 c6 BIAS BIAS sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xk6b       a6 a6 c6 BIAS sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three diodes in series, keep g6 within about 3.5 V below the output node
* at rest, and stay off under the 3 V boost
Xj6a       j6a j6a BIAS BIAS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xj6b       j6b j6b j6a BIAS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xj6c       g6 g6 j6b BIAS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate boost from PG1, a stack of three because the gate can rest near
* BIAS while PG1 rests low
Xb6a       g6 mb6 sky130_fd_pr__cap_mim_m3_1 w={16.4*sqrt(weight)} l={16.4*sqrt(weight)}
Xb6b       mb6 mb6b sky130_fd_pr__cap_mim_m3_1 w={16.4*sqrt(weight)} l={16.4*sqrt(weight)}
Xb6c       mb6b PG1 sky130_fd_pr__cap_mim_m3_1 w={16.4*sqrt(weight)} l={16.4*sqrt(weight)}
Rleakb6a   g6 mb6 1T
Rleakb6b   mb6 mb6b 1T
Rleakb6c   mb6b PG1 1T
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
