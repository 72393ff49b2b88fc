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

The table below gives every row of the specification and of the project's own configuration, from the closing CI run of this work (`.ci/run` on a clean clone of commit 5250692 with an empty HOME and no other environment than PATH, PDK_ROOT, FLOW_HOME, PDK and LANG, which ran `signoff run signoff/cmp_core.toml` and `signoff run signoff/davgate.toml` at once). Rows that use the comparator come from its extracted layout (capacitance only), and every other block from its schematic with estimated wire loads. Offset and ovp rows hold over 20 fixed-seed mismatch samples at each corner. Both configurations ended SIGNOFF PASS: signoff/cmp_core.toml with 5 checks passed, and signoff/davgate.toml with all 55 spec items and all three of its planted faults. signoff/pending still holds three of the project's own rows (crossing_pump_start, whole_circuit_time and ovp_kickback) and run_cost, the 75-minute budget of CI, which this run met with 62 minutes but an earlier run of the same benches on this machine missed with 95 (section 8).

The davgate datasheet ([doc/datasheet.md](doc/datasheet.md)) sets these figures out by corner with their runs, beside the pins, gain codes, start-up, comparator noise estimate and tester procedure.

| Row              | Limit              | tt       | ss_cold  | ff_hot   | Netlist    | Status              |
|------------------|--------------------|----------|----------|----------|------------|---------------------|
| function_tt      | ±2.5 %             | 0.35 %   |          |          | extracted core | met             |
| gain_m10         | ±2.5 %             | 0.28 %   | -0.30 %  | 0.80 %   | extracted core | met             |
| gain_m40         | ±2.5 %             | 0.35 %   | -0.12 %  | 1.09 %   | extracted core | met             |
| gain_m60         | ±2.5 % (stretch)   | 0.79 %   | 0.10 %   | 1.55 %   | extracted core | met             |
| ripple_m10       | at most 60 mV      | 30.9     | 27.6     | 32.8     | extracted core | met             |
| ripple_m40       | at most 60 mV      | 41.5     | 33.7     | 42.0     | extracted core | met             |
| ripple at M = 60 | printed            | 76.2     | 73.3     | 76.5     | extracted core | no row          |
| vds_m10/40/60    | at most 10.5 V     | 9.83 (worst of the three benches, ff_hot) | | | extracted core | met |
| vgs_m10/40/60    | at most 5.5 V      | 4.72     |          |          | extracted core | met (worst at tt) |
| mim_m10/40/60    | at most 5.0 V      | 4.08 (worst, ff_hot) | | | extracted core | met          |
| current_tt       | at most 1000 uA    | 569      |          |          | extracted core | met             |
| offset_trimmed   | ±1.5 mV            | -0.78 to 0.78 | -0.88 to 0.73 | -0.93 to 0.63 | extracted core, SAR sequence | met |
| offset_untrimmed | reported           | -4.35 to 7.95 | -3.35 to 9.15 | -5.55 to 6.35 | extracted core | no limit     |
| trim_fused       | ±1.5 mV            | -0.78 to 0.78 | -0.88 to 1.03 | -0.68 to 1.03 | extracted core, SAR sequence | met |
| trim_range_pos   | at least 25 mV     | 37.9     | 38.6     | 36.5     | extracted core | met             |
| trim_range_neg   | at most -25 mV     | -39.3    | -40.0    | -38.1    | extracted core | met             |
| trim_lsb         | 0.8 to 1.5 mV      | 1.23     | 1.25     | 1.18     | extracted core | met (both configurations) |
| preamp_gain      | printed            | 7.85     | 7.44     | 7.93     | extracted core | no row          |
| bias_start       | at most 2.0 us     | 0.84     | 1.33     | 0.55     | schematic  | met                 |
| bandgap_pm       | at least 45 deg    | 54.4     | 59.0     | 54.8     | schematic  | met                 |
| pump_substrate   | at most 10 %       | 0.17     | 4.34     | 0.01     | schematic  | met                 |
| pump_start_vgs   | at most 5.5 V      | 5.03     | 5.38     | 5.41     | schematic  | met                 |
| pump_stress_vgs  | at most 5.5 V      | 4.78     | 5.42     | 4.54     | schematic  | met                 |
| pump_start_mim   | at most 5.0 V      | 4.22     | 4.06     | 4.41     | schematic  | met                 |
| pump_stress_mim  | at most 5.0 V      | 4.22     | 4.06     | 4.56     | schematic  | met                 |
| ovp_trip         | 10.0 to 10.35 V    | 10.038 to 10.247 over 60 samples | | | schematic | met        |
| ovp_pre_swing    | at most 1.98 V     | 1.63     | 1.41     | 1.84     | schematic  | met                 |
| open_bias        | at most 10.5 V     | 10.27    | 10.23    | 10.23    | extracted core | met             |
| open_overshoot   | at most 150 mV     | 40       | 22       | 37       | extracted core | met             |
| open_vds, open_vdb | at most 10.5 V   | 10.27 (worst, tt and ff_hot) | | | extracted core | met  |
| open_vgs         | at most 5.5 V      | 4.80     | 4.80     | 4.49     | extracted core | met             |
| open_mim         | at most 5.0 V      | 4.10     | 3.92     | 4.23     | extracted core | met             |
| power_down_thin  | at most 1.98 V     | 1.80     | 1.62     | 1.98     | extracted core | met             |
| pd_vds, pd_vdb   | at most 10.5 V     | 9.34     | 9.20     | 9.50     | extracted core | met             |
| pd_vgs           | at most 5.5 V      | 4.80     | 4.79     | 4.49     | extracted core | met             |
| ctrl_m10, ctrl_m40, ctrl_m60, ctrl_open, ctrl_pd | at most 0 cycles | 0 | 0 | 0 | extracted core | met |
| ctrl_bench       | 0 failures         | 0        |          |          | RTL        | met                 |
| ctrl_reset       | 0 unknown outputs  | 0        |          |          | RTL and mapped netlist | met     |
| ctrl_setup_slack | at least 0 ns      | 2.83     |          |          | routed, slow and fast | met      |
| ctrl_hold_slack  | at least 0 ns      | 0.13     |          |          | routed, slow and fast | met      |
| ctrl_route       | 0 violations       | 0        |          |          | routed     | met                 |
| model_agree      | ±1 %               | 0.18     | 0.62     | 0.22     | model against extracted core | met  |
| model_codes_low, model_codes_high | ±2.5 % at every code | -0.09 to 1.22 | -0.61 to 0.51 | 0.19 to 1.44 | model | met |

The four planted faults were caught: ovp_divider_skip by ovp_trip (the patched copy tripped at 10.28 to 10.49 V, above 10.35 V in 50 of the 60 runs, and the run that tripped at 10.49 V found no trip on the fast ramp, which ends at 10.5 V, and printed no trip_fast_v, which signoff reports first), sar_early_read by ctrl_bench (244 failures), rl2_unit_width by model_codes_low (-19.5 to -20.0 %) and mim_plate_via by LVS of the drawn core. The stress rows of the loop benches give the worst of the three gain settings. The ripple at M = 60 is printed and has no row, as the specification binds ripple in regulation at M = 10 and 40 only. ctrl_mismatch_cycles, the cycles in which PUMP_EN or BLEED_EN leave the cycle model of loop_ctrl fed the run's own decisions, is 0 in all fifteen whole-circuit runs, with the logic as cells and Gear integration in loop_m40 at tt and power_down and as XSPICE gates in the others (section 6). power_down gives up to 2.22 V over the whole run at ff_hot, on the ovp latch input (thin_v_max_run_v), which stands open as ovp_kickback. power_down_thin, from the start of the supply ramp, is met.

offset_trimmed and trim_fused come from the macro's own search sequence (benches/trim_search.py, the SAR of davgate_ctrl bit after bit in one transient on the extracted core), with three settle cycles a bit. With two, trim_fused gave -1.725 mV at ss_cold sample 10 (Design failures, section 3, items 11 to 15). Every row of the project that is still open stands in signoff/pending with its reason. The crossings are recorded in doc/crossings.md.

## 2 Blocks

Every block is a hand-written SPICE subcircuit under spice/, except the digital top davgate_ctrl, which is SystemVerilog (rtl/davgate_ctrl.sv with rtl/loop_ctrl.sv and rtl/trim_sar.sv) that Yosys maps to 125 sky130_fd_sc_hd cells at build time. cmp_core is also drawn (section 3), and every bench that uses it simulates its extracted netlist. The following table gives each block and its bench.

| Block       | Rail      | Contents                                                                                   | Bench                         |
|-------------|-----------|--------------------------------------------------------------------------------------------|-------------------------------|
| bias_gen    | VDD       | constant-gm reference with start-up, Kuijk bandgap on pnp_05v5 (emitter ratio 24), VBG/R_U trim current | bias_start, bias_loop |
| gain_ladder | VDD       | RL1 of 120 units, RL2 string of 12 units topped by A2, Kelvin force and sense switches, 3-to-8 decoder | loop_m10, loop_m40, loop_m60, power_down |
| cmp_core    | VDD       | test mux, PMOS preamp, 6-bit trim DAC with half-weight search unit, StrongARM, SR latch, DOUT; drawn | trim_dac, trim_search |
| davgate_ctrl | VDD      | loop_ctrl (decision register, strength register and run counters, EN, TEST and OVP gating), trim_sar (offset-trim search) and the trim code select | ctrl_bench, ctrl_reset, ctrl_flow, tests/test_loop_ctrl.py |
| pump_drv    | VDD, VDD3 | enable flops, non-overlap phases and gate phases, level shifters, thick-oxide drivers      | pump_unit, pump_stress, pump_start |
| pump        | VDD3      | three five-stage Dickson chains of weight 1, 2 and 4, charge-transfer switches with clamped restores, substrate PNPs | pump_unit, pump_stress, pump_start |
| bleed       | VDD       | 20 uA nfet_g5v0d10v5 sink on its mirror, switched at its cascode gate by BLEED_EN          | pump_unit                     |
| ovp         | VDD       | compensated res_high_po divider on BIAS, clocked comparator against VBG                    | ovp_trip, loop_open           |
| davgate     | all       | top level, wiring only                                                                     | loop_m10, loop_m40, loop_m60, loop_open, power_down |

The bandgap is a 1.24 V Kuijk cell rather than a sub-1 V one, because it holds its loop at 1.62 V and -20 C with the amplifier inputs on the emitter nodes. IBO is sourced by bias_gen into the ovp comparator, and the other bias pins are sunk.

A2 is the top of the RL2 string, so the anode keeps a return through the ladder while VDD is absent and every force switch is off. All of APD2's current still passes the units below the selected tap, where the sense switch reads, so the ratio is unchanged. Code 0 needs no force switch, because tap 12 is A2.

No pump device takes its gate from a neighbouring chain node. The first restore of each charge-transfer switch takes its gate from node k-1 through 200 kohm, three diodes from node k clamp that gate within about 5 V, and three more hold each switch gate within about 3.5 V of its node at rest. A chain that rests with any spacing between its nodes (BIAS held anywhere from 8.0 to 10.5 V, or every node at VDD3) therefore starts within the 5.5 V gate-source rating at the three design corners. Two crossings exceed it (section 1). pump_unit starts the chains from the operating point with BIAS at 8.0 and 10.5 V and from the widest rest state.

## 3 Drawn core

cmp_core is drawn by one gdstk script, layout/cmp_core.py, which `make layout` runs into build/gds/cmp_core.gds. The script takes the connections from spice/cmp_core.spice and holds every device size in a table that it checks against the schematic before it draws. The input pair is a common centroid on its own well, the load resistors are a common centroid with both outputs at the centre, and the 63 trim units with the fixed, half and cascode-bias units form a 4 by 22 array whose bits are paired about the centre, with shorted dummies at the row ends. The latch halves are mirrored, and the comparator's nets run between VSS shield tracks, in equal lengths for each pair, on a metal4 spine ordered as a mirror about latch_p and latch_n. The metal4 column of every trim group net runs between two shield columns on VDD, shared by neighbouring groups, because a gate column 0.4 um away coupled up to 14 fF into a group and moved the on-chip search by several codes (Design failures, section 3, item 13). Other nets share metal3 tracks in the channels above and below each row. The core measures 196 by 375 um (about 73,500 um2), most of it wiring.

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
| SAR_GO     | input     | VDD         | in test mode, a rising edge starts the offset-trim search; while high, the trim DAC takes the search's code |
| SAR_DONE   | output    | VDD         | high from the end of a search until SAR_GO falls                     |
| SAR_CODE[5:0] | output | VDD         | code found by the last search, two's complement, 0 after reset or an aborted search |
| TP, TN     | analog in | 0-0.5 V     | test inputs of the comparator; DOUT is high when TP is above TN      |
| DOUT       | output    | VDD         | decision of every cycle in test mode, low otherwise                  |
| BIAS       | HV output | 8-10.5 V    | pump output to the APD2 cathode, 100 pF on the bench                 |
| A1, A2     | analog    | about 0.2 V | APD1 and APD2 anodes                                                 |

The offset-trim search runs on chip (trim_sar in davgate_ctrl). With EN and TEST high, a rising SAR_GO, taken through a two-flop synchroniser on the falling clock edge, starts it. SEARCH then moves the half-weight trim unit to the other preamplifier output, so the search lands on the nearest code. The search runs sign bit first, and each trial code is held for three falling edges, so the decision that keeps or clears a bit was taken 50 ns after the code changed (DR28 of the design review allows three where a corner needs them, and the extracted core at ss_cold did). A full search takes 18 cycles after the synchroniser. The trim DAC takes the search's code while the synchronised SAR_GO is high and the TRIM pins otherwise (DR29), so a tester can measure the fused code through TP, TN and DOUT with SAR_GO low. The following table gives the behaviour of the search at each event.

| Event                                   | SEARCH | SAR_DONE | SAR_CODE                  | Trim DAC   |
|-----------------------------------------|--------|----------|---------------------------|------------|
| EN low                                  | low    | low      | 0                         | TRIM       |
| SAR_GO rises with TEST high             | high   | low      | trial codes               | SAR_CODE   |
| search ends                             | low    | high     | result, held              | SAR_CODE   |
| SAR_GO falls                            | low    | low      | result, held              | TRIM       |
| SAR_GO or TEST falls during a search    | low    | low      | 0                         | TRIM if SAR_GO is low |
| EN rises with SAR_GO and TEST held high | high   | low      | trial codes (a new search)| SAR_CODE   |

## 5 Use

The project needs the `signoff` command, installed on the machine, besides ngspice, Yosys, Icarus Verilog, Magic, netgen, KLayout and the SKY130 PDK under $PDK_ROOT (default /opt/pdk). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in signoff/pending with its reason.

The main commands are:

    make              # the main run: the whole circuit at M = 40, typical corner, printing its figures
    make test         # all of CI: build from source, project tests, signoff run on each configuration
    make layout       # draws the comparator core into build/gds/cmp_core.gds
    make crossings    # each block's shortest bench at the crossings, outside CI (doc/crossings.md)
    make records      # the model's records over codes, temperature, photocurrent and start-up (doc/records.md)
    make plots        # the datasheet's plots from the recorded runs (installs matplotlib into build/venv)
    make noise        # the comparator's input-referred noise estimate from .noise, at tt

.ci/run checks the system tools and calls `make test`. The Makefile makes its own Python environment (build/venv, with NumPy, pytest and gdstk) as the first step of the build, so `make` and `make test` do all the set-up on a clean clone. A block bench can be run alone while designing, for example `signoff sim signoff/davgate.toml trim_dac --corner ss_cold`. Two runs of the same bench at once need separate `--out` folders.

The build makes the gm/ID and inverter delay tables (scripts/gmid_tables.py), maps loop_ctrl to cells (scripts/synth_ctrl.tcl, scripts/yosys_to_spice.py), draws the comparator core, and lists every g5v0d10v5 device, cap_mim_m3_1, thin-oxide device and standard cell of the flattened macro for the stress figures (scripts/hv_probes.py). doc/cmp_core_layout.png is made from the GDS by scripts/plot_layout.py.

## 6 Benches

Whole-circuit benches (benches/loop_circuit.spice and benches/loop_common.spice) start with BIAS at 8.0 V and EN low for four cycles, run 200 cycles and average the last 100, with TRIM at 0 and SAR_GO low. Each pump chain starts from a stated rest state, node k at VDD3 + (k - 1)(BIAS - VDD3)/5 (benches/pump_rest.spice), because the DC operating point leaves the chain nodes on leakage. The APD pair is the diode-resistor model of the reference paper (section III, Fig. 2) with its knee near 8.5 V, in benches/apd_pair.spice. benches/loop_post.py reads the raw file and takes the gain from the mean anode currents, the ripple from BIAS, and the stress figures over the whole run, with each gate-source voltage taken to the physical source at every time point. It also prints ctrl_mismatch_cycles, the cycles in which PUMP_EN or BLEED_EN leaves the cycle model of loop_ctrl fed the run's own DEC, OVP and TEST.

davgate_ctrl has two views with the same ports, and each whole-circuit bench runs the one that its rows need. The following table gives the view of each bench.

| Bench                | Logic view                        | Integration, solver        | Reason                                            |
|----------------------|-----------------------------------|----------------------------|---------------------------------------------------|
| loop_m40 at tt       | cells (benches/ctrl_cells.spice)  | Gear, KLU                  | current_tt reads the logic's supply current        |
| loop_m40 at ss_cold, ff_hot | XSPICE gates               | trapezoidal, trtol 7, KLU  | rows read neither the logic's current nor its stress |
| power_down           | cells                             | Gear, KLU                  | thin-oxide stress of the cells during the ramp     |
| loop_m10, loop_m60   | XSPICE gates (benches/ctrl_gates.spice) | trapezoidal, trtol 7, KLU | rows read neither the logic's current nor its stress |
| loop_open            | XSPICE gates                      | trapezoidal, trtol 7, KLU  | as above                                          |

loop_m40 is a command bench (benches/loop_m40.py) that builds its deck from benches/loop_m40.sp with benches/model_circuit.py and prints the figures of benches/loop_post.py. It runs the cells at tt, where current_tt reads the logic's supply current, and the gates at ss_cold and ff_hot, where none of its rows reads the logic's current or stress.

The kit's cell netlists have no junction areas, so a flip-flop's storage node holds about 3 fC, under ngspice's default charge tolerance, and with trapezoidal steps a register upset between clock edges (DR27 of the design review). The cell benches therefore use Gear integration. The gate view is made at build time from the same RTL: Yosys maps it to generic gates and falling-edge flip-flops with a low reset (scripts/synth_gates.tcl), and scripts/xspice_view.py writes them as 208 XSPICE digital primitives with 50 ps gate delays, inputs read at half of the view's own supply and each output driven through 2 kohm with 100 ps edges. ngspice cuts trtol to 1 for the whole circuit once it holds an XSPICE device, so the benches that use the view set xtrtol back to 7. A d_cosim view that runs the RTL in Icarus (benches/ctrl_cosim.spice) serves the trim benches' search, but in a whole-circuit run it once left PUMP_EN1 low for 23 cycles while the RTL drove it high, and the same deck cut to 0.7 us did not, so the whole-circuit benches do not use it.

loop_open starts at BIAS = 9.9 V regulating at M = 60 and opens APD2 at 0.8 us with a bench switch. It prints the peak bias, the trip (BIAS where OVP rises after a whole clock period low) and the overshoot above it, with the stress figures. power_down holds EN low for four cycles, regulates at M = 40 from BIAS = 9.1 V until the clock stops after 20 cycles, and ramps VDD and VDD3 to zero in 1 us while BIAS holds its charge. It prints the largest voltage across two terminals of any thin-oxide device, or two pins of any standard cell, from the start of the ramp (thin_v_max_v), the same over the whole run (thin_v_max_run_v), the A2 peak and the hv figures, judged by pd_vds, pd_vdb and pd_vgs, and ctrl_mismatch_cycles over the cycles before the ramp. Standard cells are taken at their pins, because the kit's cell netlists carry no junction areas and their inner stack nodes float in simulation.

The offset rows run 20 fixed-seed mismatch samples at each corner. trim_search (benches/trim_search.py) follows the macro's own search sequence. It bisects TP with TRIM at 0 and SAR_GO low for the raw offset, runs the SAR of davgate_ctrl (its d_cosim view) bit after bit in one transient with TEST and SAR_GO high, reads SAR_CODE, and bisects TP again with that code on TRIM and SAR_GO low, as a tester checks a fused part. For the trim_fused row the same bench then runs the SAR's search at 25 C at the corner's process and supply, and bisects TP with that code on TRIM at the corner's own temperature, after a check point at 25 C, and prints offset_fused_mv. At tt, whose temperature is 25 C, the search at the corner is that search, and at the other corners a code at 25 C equal to the corner's own gives the trimmed bisection again, so neither run is repeated. Each step is an ngspice process of its own, and the bench fails unless the runs at the corner's temperature hold the same mismatch sample (the preamplifier output at TP = TN and code 0 within 0.01 mV), and the runs at 25 C likewise. Each bisection is seeded from the preamplifier's balance point, found by the secant rule on operating points with the latch in reset, plus the latch's own share (-1.75 mV until the raw trip point has measured it, then the measured share). Only the trials within 4.5 mV (raw) or 0.8 mV (at a searched code) of the seed are simulated, and the others take their side of the seed, so the figure is that of the full bisection (±25.6 mV in nine halvings, ±6.4 mV in eight). A bisection without a simulated decision on each side prints no figure. A trial decides at half the supply, because one within 0.1 mV of the trip point can leave DEC short of a rail at the read, and trim_search accepts such a level, or a decision out of order, only within 0.2 mV of the trip point. trim_dac prints the preamplifier gain (about 8 at every corner) beside the trim figures. Both trim benches load IBO with ovp's NMOS diode, as on chip.

pump_unit prints the strength and substrate share of chain 0 and the charge removed by BLEED_EN pulses of one, two and three cycles. pump_stress runs all chains at 8.0 and 10.5 V and pump_start starts them into the bias capacitor and from the widest rest state, and both print the stress over the whole run (vgs_start_v, mim_start_v). Each case has rails of its own, because in one deck the other cases' pump current moved the shared 0.5 ohm rails and with them chain 0's substrate share (0.20 % against 0.17 % at tt).

The logic has three command benches with no corner. ctrl_bench (benches/ctrl_bench.sv) runs davgate_ctrl in Icarus around a model of the comparator with an input offset, the half unit while SEARCH is high, and a trim that settles with 5.7 ns. It searches offsets across the trim range, past both ends, and 0.3 and 0.7 LSB from a code, with the comparator stuck high and stuck low, and drops SAR_GO, TEST and EN in the middle of a search. Every cycle it checks the code select, SEARCH, the three-edge hold of each trial and the pump and bleed enables in test mode, and a copy of the logic that reads each trial one cycle early must miss codes. It prints failures. ctrl_reset (benches/ctrl_reset.sv) runs the RTL and the mapped netlist with the kit's cell models and prints unknown_outputs, the output bits that are ever x or z after EN. ctrl_flow (scripts/ctrl_flow.py, flow/davgate_ctrl/) takes davgate_ctrl through the stock sky130hd OpenROAD flow on a 70 by 70 um die with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty and a 5 % derate, and prints the worst setup and hold slack of the two corners and the router's violation count. The planted logic fault (tests/faults/sar_early_read.patch) reads each trial one cycle early, which ctrl_bench must catch.

The crossings (ss and 85 C, ff and -20 C, ff and 85 C at 1.62 V and 3.0 V, and the passives against the transistors) run outside CI from crossings/crossings.toml, and doc/crossings.md records every result, failures too.

## 7 Model

model/davgate.sv is a real-number SystemVerilog model of the macro, one clock cycle a step, that runs in Icarus around loop_ctrl's own RTL. Each pump chain is a Thevenin source per unit (open voltage and output resistance) that delivers its charge in the CLK-high half of a cycle in which its enable is high. The comparator decides on the rising edge, with its trip point and the displacement that its kickback leaves on each sense node. A2 carries the APD's 1 pF from BIAS and the ladder's capacitance to VSS, and its resistance to VSS at the code, so its pole follows from R and C. The ladder ratio of each code, the bleed, the ovp divider and trip, the 100 pF on BIAS with the macro's own capacitance, and the APD pair with the equations of benches/apd_pair.spice complete it. Every run starts from BIAS at 8.0 V with EN low for four cycles, as the whole-circuit benches do, or from BIAS at 0 V.

benches/model_params.py takes the parameters from short block simulations at the corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in about four minutes. The following table gives each parameter and its block run.

| Parameters                          | Block run                                                                 |
|-------------------------------------|---------------------------------------------------------------------------|
| pump_open_v, pump_rout_ohm          | pump_drv and pump, chain 0 at BIAS held at 8.5 and 10.0 V, 8 cycles        |
| pump_off_a                          | every enable low, BIAS at 9 V                                              |
| cmp_trip_v                          | static trip point of the extracted core at code 0, V1 and V2 on 1 kohm sources |
| cmp_kick_v1_v, cmp_kick_v2_v        | V1 and V2 at the rising edges with the clock running, 1 uA into RL1 and 40 uA into the ladder at M = 40, against their operating points |
| ladder_rl1_ohm, ladder_sense_ohm_N, ladder_a2_ohm_N | operating point of gain_ladder at every code               |
| ladder_a2_c_f, a2_tau_s             | AC at A2, and a current step into A2 with the APD pair near regulation     |
| bleed_a, bleed_off_a                | bias_gen and bleed at BIAS = 9 V                                           |
| ovp_trip_v, ovp_div_ohm             | slow BIAS ramp from 9.9 to 10.4 V, and the divider at DC                    |
| bias_c_f                            | AC at BIAS with the pump gated off, at 10 MHz                              |

model_m40 runs the parameter script, the model at M = 40 and the whole circuit at M = 40 with the logic as XSPICE gates (benches/model_circuit.py), and prints both gain errors and agree_pct, the model's less the transistors'. model_codes runs the parameter script and the model at every code, and from BIAS at 0 V at M = 40, and its rows hold the model's gain error within ±2.5 % at every code. The planted fault rl2_unit_width draws one unit of the RL2 string at half width, and model_codes_low catches it (-19.6 % at M = 30 and tt in a scratch run).

The model leaves out the following effects. Their sizes come from the whole-circuit run of benches/model_circuit.py at tt with V1 and V2 saved, and from the model's runs against it.

| Effect left out                                                    | Size                                                        |
|--------------------------------------------------------------------|-------------------------------------------------------------|
| BIAS dip of about 6 mV in the first 3 ns of a running chain's transfer | ripple 25.6 mV in the model against 41.3 mV at tt; the decision is taken before it |
| VDD3 ripple through APD1's 1 pF, which lifts the transistors' mean I(A1) | 0.15 % of gain at tt, 0.24 % at ff_hot                      |
| the kickback displacement of V2 at codes other than M = 40          | not measured; V1's, which is the larger (-1.75 mV at tt), does not depend on the code |
| the comparator's decision time and any memory of its last decision | no split between decisions after a high and after a low one was seen at tt (0.15 mV) |
| the pump's diodes from VDD3 while BIAS is below VDD3                | start-up from 0 V only                                      |
| a chain's larger first step from its rest state                     | start-up only                                               |

## 8 Run time

A whole-circuit run spends its time in device evaluation, and the logic's cells dominate it. With davgate_ctrl as cells the macro has 2,262 MOSFETs, 1,429 of them the logic's, and 13,382 circuit equations, against 5,832 with the logic as XSPICE gates or in d_cosim. The following table gives a 40-cycle cut of loop_m40 at tt (0.88 us, the deck of e6d605f with `rusage all`, one thread, two runs at once on a machine at a load of 3 to 7). Single figures vary by 10 to 15 % between repeats.

| Logic view, integration, solver | Wall time | Transient | Time points (rejected) | Load / factor / solve |
|---------------------------------|-----------|-----------|------------------------|-----------------------|
| cells, Gear, SPARSE             | 734 s     | 598 s     | 7,596 (2,326)          | 60 / 29 / 6 %         |
| cells, trapezoidal, SPARSE      | 476 s     | 366 s     | 5,298 (1,181)          | 59 / 29 / 6 %         |
| cells, Gear, KLU                | 500 s     | 390 s     | 7,596 (2,326)          | 75 / 13 / 3 %         |
| d_cosim, Gear, trtol 1          | 371 s     | 353 s     | 15,800 (5,789)         | 67 / 19 / 5 %         |
| d_cosim, Gear, trtol 7          | 166 s     | 152 s     | 7,574 (2,264)          | 68 / 19 / 5 %         |
| d_cosim, trapezoidal, trtol 7   | 123 s     | 105 s     | 5,327 (1,174)          | 68 / 19 / 5 %         |

Every variant took the same pump and bleed enables in all 39 cycles of the cut, and the mean of BIAS over its last 10 cycles agreed within 1.1 mV. Gear costs 40 to 60 % here, because the cells need it (DR27). KLU took the same time points as SPARSE and cut the transient by a third, so the runs with cells (loop_m40 at tt, power_down) use Gear with KLU. The runs whose rows need no cells (loop_m10, loop_m60, loop_open, loop_m40 at ss_cold and ff_hot) run the gate view with trapezoidal integration, trtol 7 and KLU, which took 160 s of transient against 215 s with SPARSE on a 40-cycle cut of loop_m10 at tt, with 4,503 against 4,507 time points and the same mean BIAS over the last 10 cycles (8.80377 V). Full runs: loop_m40 at tt with cells, Gear and SPARSE took 53 min 29 s beside six other runs, and loop_m10 with the gate view 7 min 25 s at tt, 6 min 45 s at ff_hot and 6 min 4 s at ss_cold. `make` runs loop_m40 at tt, with cells, Gear and KLU.

A trim trial (two clock cycles from an operating point, on the extracted core) takes about 700 time points at trtol 1 with steps of at most 50 ps and KLU, against 1,561 at trtol 7 with the 20 ps limit that the trim benches and trim_dac used before (the SAR search deck at trtol 1 and 50 ps with the default solver), and 2.4 times less time (seven trials at ss_cold beside ten other runs, 40 s against 95 s; Design failures, section 3, item 16). trim_dac takes its rows from clocked trip points at codes -32, 0 and +31 only, each bisected over 10 mV either side of the static crossing, and its steps from the static preamplifier at every code, found by the secant rule on operating points (4 min 15 s at tt, against about 10 min). The trim benches seed each bisection from operating points and simulate only the trials near the seed (section 6), which took trim_search's static version from 121 to about 80 s a sample with the same figures (`signoff sim` of 3 samples at tt and ff_hot on the core of 5e2b311). trim_search now runs the SAR's own search, a 293 ns transient, between its two bisections, at 91 to 135 s a sample in the closing CI run of 7be2923. pump_unit was one deck of seven cases at 1,088 to 1,307 s a corner in the closing CI run of aeac57d, 210 s of it in parsing and subcircuit expansion (a run at tt alone). Split into pump_unit, pump_stress and pump_start, its longest run took 244 s (ss_cold, `signoff sim` beside one other run). ovp_trip ends 1.5 us after the drop that follows the slow-ramp trip, rather than at a fixed 8 us, and takes 16 to 27 s a run in the closing CI run of 7be2923, against about 35 s in that of aeac57d. ovp_trip now starts its slow ramp 150 to 152 mV below the preamplifier's balance point, which it finds by the secant rule on operating points, rather than at 9.9 V, in whole 2 mV steps so that the ramp meets each clock edge at the same BIAS. A ramp from 80 mV below put the trip one cycle early on two tt samples. Against the ramp from 9.9 V (a CI run on this machine of the benches before this change, on a commit that did not land), the 20 samples moved by -5.9 to +2.0 mV at ss_cold (lowest 10.0786 against 10.0805 V) and by -8 to +6 mV at ff_hot (`signoff sim`, one corner at a time). The figure itself is no finer than that: at ff_hot, steps of at most 0.1 ns moved the trips of the 0.2 ns ramp from 9.9 V by -8 to +6 mV, and 0.5 ns steps by -12 to +8 mV, so the time step stays at 0.2 ns. The gain is mostly in the planted fault ovp_divider_skip, whose trips lie near the top of the old ramp: on a patched copy the runs at tt took 30 to 32 s and tripped at 10.35 to 10.49 V (nominal and four samples). signoff starts the benches in the order of their first rows, and the specification's rows come first, so the project rows of power_down and the pump benches lead the project's own.

The following table gives the wall time of each CI stage in the closing run, `.ci/run` on a clean clone of commit 5250692 with an empty HOME, on eight cores, under a bound of 7,080 s. The two configurations ran at once, signoff/cmp_core.toml with two jobs and signoff/davgate.toml with twelve. Both ended SIGNOFF PASS. The column on the right gives an earlier whole run of the same benches on this machine, the same way (a commit that did not land), with the same figures in every row; the machine ran about 1.6 times slower that day, and CI's run of the same benches took 5,519 s in all.

| Stage                              | Closing run          | Earlier run          |
|------------------------------------|----------------------|----------------------|
| tool check                         | 1 s                  | 0 s                  |
| build, with the Python environment | 73 s                 | 96 s                 |
| pytest (225 tests)                 | 60 s                 | 133 s                |
| signoff/cmp_core.toml              | 547 s, beside the macro's benches | about 17 minutes |
| signoff/davgate.toml, benches      | 3,244 s              | 5,294 s              |
| signoff/davgate.toml, faults       | 314 s                | 531 s                |
| both configurations                | 3,559 s              | 5,826 s              |
| whole .ci/run                      | 3,693 s (62 min)     | 6,055 s (101 min)    |

The following table gives the run-seconds of each bench in the closing run (the sum of each run's wall time, from the file times in its run folder), 36,564 in all, against about 59,100 in the earlier run. Twelve single-threaded runs share the eight cores, so each run takes about 1.6 times as long as beside seven others.

| Bench        | Runs | Run-seconds | Each run (s)    |
|--------------|------|-------------|-----------------|
| trim_search  | 60   | 10,770      | 94 to 283       |
| loop_m40     | 3    | 5,101       | 924 to 3,239    |
| model_m40    | 3    | 3,793       | 1,229 to 1,307  |
| loop_m60     | 3    | 2,702       | 861 to 939      |
| loop_m10     | 3    | 2,669       | 837 to 989      |
| ovp_trip     | 63   | 2,139       | 21 to 50        |
| power_down   | 3    | 2,114       | 670 to 745      |
| pump_unit    | 3    | 1,524       | 439 to 575      |
| model_codes  | 3    | 1,429       | 440 to 547      |
| loop_open    | 3    | 1,297       | 413 to 447      |
| pump_start   | 3    | 1,002       | 243 to 380      |
| pump_stress  | 3    | 988         | 295 to 389      |
| trim_dac     | 3    | 852         | 248 to 341      |
| ctrl_flow    | 1    | 109         | 109             |
| the rest     | 8    | 74          | up to 24        |

The longest run was loop_m40 at tt with the cells, 3,239 s (ngspice 3,238 s), beside eleven other runs from the start of the benches; every other run had ended by 3,041 s, so for the last 200 s it ran alone. In the earlier run it took 4,761 s, and 4,698 s in another run of the same benches on this machine. model_m40 took 1,229 to 1,307 s a corner. trim_search, which holds trim_fused's runs too, took 94 to 283 s a sample: raw offset, search and trimmed offset at every corner, and at ss_cold and ff_hot the search at 25 C and, for the samples whose code there differs, the fused bisection. model_codes and the pump benches start before ovp_trip's 63 short runs, which fill the end. ctrl_flow took 109 s (the flow's own wall time, beside eleven other runs). In CI's run of these benches it had not finished after the bench's 5 minutes and its three rows gave no figure, so the bench now has 20 minutes and the script stops the flow at 18; here it takes 85 to 105 s alone and 106 s beside 14 busy processes. The log of CI's run of it is not at hand, and its cause there is not known.

The faults started after the benches and took 314 s (531 s in the earlier run). signoff gives each of the three planted faults an equal share of the twelve jobs. sar_early_read ended within seconds. ovp_divider_skip ran its 60 patched ovp_trip runs four at a time, at 17 to 26 s each, since the slow ramp now starts below the patched trip, and rl2_unit_width ran model_codes at the three corners at 232 to 244 s each. All three were caught. The main job, `make`, runs loop_m40 at tt with the cells.

KLU in the pump benches cut pump_unit's factor time from 124 to 36 s at tt, but moved its figures (substrate_pct 0.197 against 0.168 %) and pump_stress's mim_start_v (4.74 against 4.22 V). Those runs start from the DC operating point, whose chain nodes rest on leakage, the likely cause (this was not traced further), so the pump benches keep the default solver.
