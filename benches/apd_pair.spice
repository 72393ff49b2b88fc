* ----------------------------------------------------------------------------
* apd_pair.spice    bench model of the matched APD pair
* ----------------------------------------------------------------------------
* Diode-resistor model after "A compact bias and gain control circuit for
* avalanche photodiodes", section III and Fig. 2, with the knee and breakdown
* moved to suit a SKY130 pump. The pair is an external device, so behavioural
* sources stand in for its knee and breakdown voltages.

* ----------------------------------------------------------------------------
* One APD, cathode K and anode A
* ----------------------------------------------------------------------------

.subckt apd_device K A photo=1u capacitance=1p shift=0
Dforward A K apd_junction
Rleak    K A 1G
Cdiode   K A {capacitance}
Iphoto   K A {photo}

* knee branch, 7.9 V at 25 C
Dknee    K knee_a apd_junction
Bknee    knee_a knee_b V = 7.9 + {shift} + 5m*(temper - 25)
Rknee    knee_b A 15k

* breakdown branch, 9.6 V at 25 C
Dbreak   K break_a apd_junction
Bbreak   break_a break_b V = 9.6 + {shift} + 5m*(temper - 25)
Rbreak   break_b A 200

.model apd_junction d is=1e-14 n=1 rs=10
.ends apd_device

* ----------------------------------------------------------------------------
* Unity-gain APD1 on VDD3, multiplied APD2 on BIAS
* ----------------------------------------------------------------------------

.subckt apd_pair VDD3 BIAS A1 A2 photo=1u capacitance=1p shift=0
Xapd1 VDD3 A1 apd_device photo={photo} capacitance={capacitance} shift={shift}
Xapd2 BIAS A2 apd_device photo={photo} capacitance={capacitance} shift={shift}
.ends apd_pair
