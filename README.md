# davgate

davgate is an avalanche-photodiode bias and gain-control macro for SKY130 optical receivers. It holds the multiplication gain M of an APD at a ratio set by a code on pins, within ±2.5 % at every corner, by the matched-reference technique ("A compact bias and gain control circuit for avalanche photodiodes", section II). A unity-gain APD1 on the 3.3 V rail and the multiplied APD2 on the bias pin see the same light. A five-stage Dickson pump makes the APD2 bias, and a trimmed StrongARM comparator, clocked at 50 MHz with the pump, gates the pump and drives a bleed so that the two anode voltages are equal. M is then RL1/RL2.

```
 VDD3 ──APD1──A1──┐                         BIAS ──APD2──A2──┐
                  │ RL1 (120 Ru)              ▲  ▲           │ force switch (GAIN)
                  │                           │  └─ bleed    │ RL2 string (12 Ru)
          V1 ◄────┘ sense                ┌────┴─────┐        │ sense switch (GAIN)
          │                              │ pump      │ V2 ◄──┘
          ▼                              │ chains    │   │
   ┌─ cmp_core ─────────────────┐        │ 1, 2, 4   │   │
   │ test mux ◄── TP, TN, TEST  │        └────▲──────┘   │
   │ PMOS preamp ◄── trim DAC   │      pump_drv (NOC, LS) │      ovp ◄── BIAS divider
   │ StrongARM + SR latch ──────┼─ DEC ─► loop_ctrl ◄─────┼──────┘ (OVP)
   └────────────┬───────────────┘      ▲    │ PUMP_EN[2:0], BLEED_EN
              DOUT                 CLK, EN
```

## 1 Results

@@RESULTS@@

## 2 Blocks

Every block is a hand-written SPICE subcircuit under spice/, except loop_ctrl, which is SystemVerilog (rtl/loop_ctrl.sv) that Yosys maps to sky130_fd_sc_hd cells at build time. cmp_core is also drawn (section 3), and every bench that uses it simulates its extracted netlist. The following table gives each block and its bench.

| Block       | Rail      | Contents                                                                                   | Bench                         |
|-------------|-----------|--------------------------------------------------------------------------------------------|-------------------------------|
| bias_gen    | VDD       | constant-gm reference with start-up, Kuijk bandgap on pnp_05v5 (emitter ratio 24), VBG/R_U trim current | bias_start, bias_loop |
| gain_ladder | VDD       | RL1 of 120 units, RL2 string of 12 units topped by A2, Kelvin force and sense switches, 3-to-8 decoder | loop_m10, loop_m40, loop_m60, power_down |
| cmp_core    | VDD       | test mux, PMOS preamp, 6-bit trim DAC with half-weight search unit, StrongARM, SR latch, DOUT; drawn | trim_dac, trim_search, trim_fused |
| loop_ctrl   | VDD       | decision register, strength register and run counters, EN, TEST and OVP gating             | tests/test_loop_ctrl.py       |
| pump_drv    | VDD, VDD3 | enable flops, non-overlap phases and gate phases, level shifters, thick-oxide drivers      | pump_unit                     |
| pump        | VDD3      | three five-stage Dickson chains of weight 1, 2 and 4, charge-transfer switches with clamped restores, substrate PNPs | pump_unit  |
| bleed       | VDD       | 20 uA nfet_g5v0d10v5 sink on its mirror, switched at its cascode gate by BLEED_EN          | pump_unit                     |
| ovp         | VDD       | compensated res_high_po divider on BIAS, clocked comparator against VBG                    | ovp_trip, loop_open           |
| davgate     | all       | top level, wiring only                                                                     | loop_m10, loop_m40, loop_m60, loop_open, power_down |

The bandgap is a 1.24 V Kuijk cell rather than a sub-1 V one, because it holds its loop at 1.62 V and -20 C with the amplifier inputs on the emitter nodes. IBO is sourced by bias_gen into the ovp comparator, and the other bias pins are sunk.

A2 is the top of the RL2 string, so the anode keeps a return through the ladder while VDD is absent and every force switch is off. All of APD2's current still passes the units below the selected tap, where the sense switch reads, so the ratio is unchanged. Code 0 needs no force switch, because tap 12 is A2.

No pump device takes its gate from a neighbouring chain node. The first restore of each charge-transfer switch takes its gate from node k-1 through 200 kohm, three diodes from node k clamp that gate within about 5 V, and three more hold each switch gate within about 3.5 V of its node at rest. A chain that rests with any spacing between its nodes (BIAS held anywhere from 8.0 to 10.5 V, or every node at VDD3) therefore starts within the 5.5 V gate-source rating. pump_unit starts the chains from the operating point with BIAS at 8.0 and 10.5 V and from the widest rest state.

## 3 Drawn core

cmp_core is drawn by one gdstk script, layout/cmp_core.py, which `make layout` runs into build/gds/cmp_core.gds. The script takes the connections from spice/cmp_core.spice and holds every device size in a table that it checks against the schematic before it draws. The input pair is a common centroid on its own well, the load resistors are a common centroid with both outputs at the centre, and the 63 trim units with the fixed, half and cascode-bias units form a 4 by 22 array whose bits are paired about the centre, with shorted dummies at the row ends. The latch halves are mirrored, and the comparator's nets run between VSS shield tracks, in equal lengths for each pair, on a metal4 spine ordered as a mirror about latch_p and latch_n. Other nets share metal3 tracks in the channels above and below each row. The core measures 196 by 372 um (@@AREA@@ um2), most of it wiring.

![drawn comparator core](doc/cmp_core_layout.png)

signoff/cmp_core.toml, of kind analog, runs Magic and KLayout DRC, netgen LVS and a capacitance-only extraction, and holds trim_lsb on the extracted core at every corner. Its planted fault (tests/faults/mim_plate_via.patch) drops the via on the bottom plate of the cascode-bias MIM, which LVS must catch. In signoff/davgate.toml the core carries its layout with parasitics = "c", so trim_dac, trim_search, trim_fused and the whole-circuit benches all simulate the extracted core. Its wiring adds -0.9 to -3.6 mV of systematic offset at code 0 (trim_dac, extracted), which the trim removes.

## 4 Pins

The macro has the following pins.

| Pin        | Type      | Level       | Function                                                             |
|------------|-----------|-------------|----------------------------------------------------------------------|
| VDD3       | supply    | 3.0-3.6 V   | pump, drivers                                                        |
| VDD        | supply    | 1.62-1.98 V | reference, comparator, trim, mux, ladder switches, logic, bleed      |
| VSS        | ground    |             | common ground                                                        |
| CLK        | input     | VDD         | 50 MHz clock                                                         |
| EN         | input     | VDD         | regulation enable; low resets the logic and stops pump and bleed     |
| GAIN[2:0]  | input     | VDD         | M = 10, 12, 15, 20, 24, 30, 40, 60 for codes 0 to 7                  |
| TRIM[5:0]  | input     | VDD         | fused offset trim, two's complement, 0 is no trim                    |
| TEST       | input     | VDD         | test mode: pump and bleed off, comparator on TP and TN               |
| TP, TN     | analog in | 0-0.5 V     | test inputs of the comparator; DOUT is high when TP is above TN      |
| DOUT       | output    | VDD         | decision of every cycle in test mode, low otherwise                  |
| BIAS       | HV output | 8-10.5 V    | pump output to the APD2 cathode, 100 pF on the bench                 |
| A1, A2     | analog    | about 0.2 V | APD1 and APD2 anodes                                                 |

SEARCH, the control of the half-weight trim unit, is tied low inside the macro until the on-chip trim search drives it. A search through TP, TN and DOUT alone then rounds down by up to one LSB (DR23 of the design review).

## 5 Use

The project needs the `signoff` command, installed on the machine, besides ngspice, Yosys, Icarus Verilog, Magic, netgen, KLayout and the SKY130 PDK under $PDK_ROOT (default /opt/pdk). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in signoff/pending with its reason.

The main commands are:

    make              # the main run: the whole circuit at M = 40, typical corner, printing its figures
    make test         # all of CI: build from source, project tests, signoff run on each configuration
    make layout       # draws the comparator core into build/gds/cmp_core.gds
    make crossings    # each block's shortest bench at the crossings, outside CI (doc/crossings.md)

.ci/run checks the tools, installs NumPy, pytest and gdstk into build/venv, and calls `make test`. A block bench can be run alone while designing, for example `signoff sim signoff/davgate.toml trim_dac --corner ss_cold`. Two runs of the same bench at once need separate `--out` folders.

The build makes the gm/ID and inverter delay tables (scripts/gmid_tables.py), maps loop_ctrl to cells (scripts/synth_ctrl.tcl, scripts/yosys_to_spice.py), draws the comparator core, and lists every g5v0d10v5 device, cap_mim_m3_1, thin-oxide device and standard cell of the flattened macro for the stress figures (scripts/hv_probes.py). doc/cmp_core_layout.png is made from the GDS by scripts/plot_layout.py.

## 6 Benches

Whole-circuit benches (benches/loop_circuit.spice and benches/loop_common.spice) start with BIAS at 8.0 V and EN low for four cycles, run 200 cycles and average the last 100, with TRIM at 0. The APD pair is the diode-resistor model of the reference paper (section III, Fig. 2) with its knee near 8.5 V, in benches/apd_pair.spice. benches/loop_post.py reads the raw file and takes the gain from the mean anode currents, the ripple from BIAS, and the stress figures over the whole run, with each gate-source voltage taken to the physical source at every time point.

loop_open starts at BIAS = 9.9 V regulating at M = 60 and opens APD2 at 0.8 us with a bench switch. It prints the peak bias, the trip (BIAS where OVP rises after a whole clock period low) and the overshoot above it, with the stress figures. power_down regulates at M = 40 for 20 cycles from BIAS = 9.1 V, stops the clock, and ramps VDD and VDD3 to zero in 1 us while BIAS holds its charge. It prints the largest voltage across two terminals of any thin-oxide device, or two pins of any standard cell, from the start of the ramp (thin_v_max_v), the same over the whole run (thin_v_max_run_v), the A2 peak and the hv figures. Standard cells are taken at their pins, because the kit's cell netlists carry no junction areas and their inner stack nodes float in simulation.

The offset rows run 20 fixed-seed mismatch samples at each corner. trim_search is the tester's procedure over TP, TN and DOUT: a bisection of TP for the raw offset, a six-bit search of the code with SEARCH high, and a bisection at the found code. trim_fused searches the code the same way at 25 C at the corner's process and supply, then holds it with SEARCH low and measures the offset at the corner's own temperature. trim_dac prints the preamplifier gain (about 8 at every corner) beside the trim figures. Both trim benches load IBO with ovp's NMOS diode, as on chip. pump_unit prints the start stress (vgs_start_v, mim_start_v), the substrate share and the charge removed by BLEED_EN pulses of one, two and three cycles.

The crossings (ss and 85 C, ff and -20 C, ff and 85 C at 1.62 V and 3.0 V, and the passives against the transistors) run outside CI from crossings/crossings.toml, and doc/crossings.md records every result, failures too.

## 7 Run time

@@RUNTIME@@
