# davgate design failures

Each note gives what failed, its cause and the fix, in the order met.

## 1 Pump

1. Charge-transfer switches gated only from the neighbouring nodes (pull-up to node k, NMOS pull-down to node k-2, both driven by node k-1) deadlocked. The switch stayed on while node k-1 fell, so node k followed it down. Fix: boost capacitors on separate gate phases PG1 and PG2, which rise before the input node falls.
2. Gate phases taken from the non-overlap gates opened switch 1 only after PH1 fell, so node 1 dropped 1 V below VDD3 and the substrate PNPs took 58 % of the charge. Fix: cross-coupled NAND gate phases driven from the level shifter, and a slower fall of the phase lines.
3. A 6 um switch against 1 to 2 ns phase edges left 0.85 V across it, with the input junction forward-biased. Fix: 20 um per unit, with the boost capacitor scaled to 180 fF per unit.
4. A 1.5 um per unit phase pull-down let the line bounce when the other phase rose, and the non-overlap pair oscillated. Fix: 2 um per unit and a slow pre-driver.
5. A rising-first overlap sequence left the switch gates floating after the kick, giving 21 uA or -30 uA depending on the start. Fix: reverted, and a faster phase-line rise cut the substrate share at ss_cold from 10.1 % to 5.3 %.
6. The bleed drew 73 uA at 9 V, because the impact-ionisation current of nfet_g5v0d10v5 at a full-bias drain added 50 uA. Fix: a cascode and a 300 kohm res_high_po drop in series with the sink, giving 20.3 uA, flat from 8 to 10.5 V.
7. The stage-5 capacitor pair reached 5.05 V a half at BIAS = 10.5 V. Fix: a stack of three capacitors, each three times the unit.
8. A chain whose nodes start out of order under a forced BIAS locks into a weak mode (-8 uA at 9.0 V), because the gate boost is relative to its own nodes. pump_unit therefore starts every chain node on an even ramp from VDD3 to BIAS with .ic. The whole-circuit benches start from the operating point at BIAS = 8.0 V on 100 pF and pump normally. Open: the weak mode is not excluded by design.

