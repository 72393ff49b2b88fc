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

The table below gives every row of the specification and of the project's own configuration, from the closing CI run of this work (`.ci/run` on a clean clone of commit 63f7750, `signoff run signoff/davgate.toml`), except the ovp_trip samples at ss_cold and ff_hot, which come from `signoff sim signoff/davgate.toml ovp_trip` on the same circuit. Every figure comes from the schematic, with estimated wire loads, and none yet from an extracted layout. Offset rows hold over 20 fixed-seed mismatch samples at each corner.

| Row              | Limit              | tt       | ss_cold  | ff_hot   | Status                   |
|------------------|--------------------|----------|----------|----------|--------------------------|
| function_tt      | ±2.5 %             | 0.33 %   |          |          | met                      |
| gain_m10         | ±2.5 %             | -0.11 %  | 0.07 %   | -0.48 %  | met                      |
| gain_m40         | ±2.5 %             | 0.33 %   | 0.16 %   | 0.71 %   | met                      |
| gain_m60         | ±2.5 % (stretch)   | 0.25 %   | 0.47 %   | 0.47 %   | met                      |
| ripple_m10       | at most 60 mV      | 25.4     | 18.0     | 23.8     | met                      |
| ripple_m40       | at most 60 mV      | 53.8     | 49.1     | 47.1     | met                      |
| ripple at M = 60 | printed            | 69.1     | 75.3     | 71.5     | no row                   |
| vds_m10/40/60    | at most 10.5 V     | 8.36     | 8.52     | 8.33     | met                      |
| vdb_m10/40/60    | at most 10.5 V     | 9.64     | 9.52     | 9.80     | met                      |
| vgs_m10/40/60    | at most 5.5 V      | 6.29     | 5.76     | 6.25     | missed, pending          |
| mim_m10/40/60    | at most 5.0 V      | 3.97     | 3.70     | 4.27     | met                      |
| current_tt       | at most 1000 uA    | 509      |          |          | met                      |
| offset_trimmed   | ±1.5 mV            | -0.72 to 0.51 | -0.75 to 0.42 | -0.69 to 0.60 | met         |
| offset_untrimmed | reported           | -8.2 to 0.5 | -5.4 to 1.2 | -20.6 to 8.8 | no limit           |
| trim_range_pos   | at least 25 mV     | 38.3     | 38.9     | 36.4     | met                      |
| trim_range_neg   | at most -25 mV     | -39.0    | -39.7    | -37.6    | met                      |
| trim_lsb         | 0.8 to 1.5 mV      | 1.23     | 1.25     | 1.17     | met                      |
| bias_start       | at most 2.0 us     | 1.01     | 1.66     | 0.70     | met                      |
| bandgap_pm       | at least 45 deg    | 51.8     | 55.4     | 49.7     | met                      |
| pump_substrate   | at most 10 %       | 0.08     | 3.69     | 0.03     | met                      |
| ovp_trip         | 10.0 to 10.35 V    | 10.09 to 10.24 | 10.09 to 10.22 | 10.06 to 10.22 | met                      |
| model_agree      | ±1 %               |          |          |          | not built, pending       |
| ctrl rows        | 0 failures, slack  |          |          |          | not built, pending       |

The stress rows give the worst of the three gain settings. The gate-source peak of 6.29 V lies on the pump's gate-restore devices in the first pumping cycle after EN rises, while the chain nodes leave the spacing that the operating point gives them. Once the pump runs, every thick-oxide device stays below 4.3 V gate-source (loop_m40 at tt). The ripple at M = 60 is printed and has no row, as the specification binds ripple in regulation at M = 10 and 40 only.

Every row that is missed or not built, and each part not yet built (the drawn comparator core, the model, the trim SAR and its flow, trim_fused, loop_open and the planted faults), stands in signoff/pending with its reason.

## 2 Blocks

Every block is a hand-written SPICE subcircuit under spice/, except loop_ctrl, which is SystemVerilog (rtl/loop_ctrl.sv) that Yosys maps to sky130_fd_sc_hd cells at build time. The following table gives each block and its bench.

| Block       | Rail      | Contents                                                                                   | Bench                         |
|-------------|-----------|--------------------------------------------------------------------------------------------|-------------------------------|
| bias_gen    | VDD       | constant-gm reference with start-up, Kuijk bandgap on pnp_05v5 (emitter ratio 24), VBG/R_U trim current | bias_start, bias_loop |
| gain_ladder | VDD       | RL1 of 120 units, RL2 string of 12 units with Kelvin force and sense switches, 3-to-8 decoder | loop_m10, loop_m40, loop_m60 |
| cmp_core    | VDD       | test mux, PMOS preamp, 6-bit trim DAC with half-weight search unit, StrongARM, SR latch, DOUT | trim_dac, trim_search        |
| loop_ctrl   | VDD       | decision register, strength register and run counters, EN, TEST and OVP gating             | tests/test_loop_ctrl.py       |
| pump_drv    | VDD, VDD3 | enable flops, non-overlap phases and gate phases, level shifters, thick-oxide drivers      | pump_unit                     |
| pump        | VDD3      | three five-stage Dickson chains of weight 1, 2 and 4, charge-transfer switches, substrate PNPs | pump_unit                  |
| bleed       | VDD       | 20 uA nfet_g5v0d10v5 sink with a cascode, switched by BLEED_EN                             | pump_unit                     |
| ovp         | VDD       | compensated res_high_po divider on BIAS, clocked comparator against VBG                    | ovp_trip                      |
| davgate     | all       | top level, wiring only                                                                     | loop_m10, loop_m40, loop_m60  |

The bandgap is a 1.24 V Kuijk cell rather than a sub-1 V one, because it holds its loop at 1.62 V and -20 C with the amplifier inputs on the emitter nodes. IBO is sourced by bias_gen into the ovp comparator, and the other bias pins are sunk.

## 3 Pins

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

## 4 Use

The project needs the `signoff` command, installed on the machine, besides ngspice, Yosys, Icarus Verilog and the SKY130 PDK under $PDK_ROOT (default /opt/pdk). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in signoff/pending with its reason.

The two commands are:

    make         # the main run: the whole circuit at M = 40, typical corner, printing its figures
    make test    # all of CI: build from source, project tests, signoff run on each configuration

.ci/run checks the tools, installs NumPy and pytest into build/venv, and calls `make test`. A block bench can be run alone while designing, for example `signoff sim signoff/davgate.toml trim_dac --corner ss_cold`.

The build makes the gm/ID and inverter delay tables (scripts/gmid_tables.py), maps loop_ctrl to cells (scripts/synth_ctrl.tcl, scripts/yosys_to_spice.py), and lists every g5v0d10v5 device and cap_mim_m3_1 of the flattened macro for the stress figures (scripts/hv_probes.py).

## 5 Benches

Whole-circuit benches (benches/loop_common.spice) start with BIAS at 8.0 V and EN low for four cycles, run 200 cycles and average the last 100, with TRIM at 0. The APD pair is the diode-resistor model of the reference paper (section III, Fig. 2) with its knee near 8.5 V, in benches/apd_pair.spice. benches/loop_post.py reads the raw file and takes the gain from the mean anode currents, the ripple from BIAS, and the stress figures over the whole run, with each gate-source voltage taken to the physical source at every time point.

The offset rows run 20 fixed-seed mismatch samples at each corner. trim_search is the tester's procedure over TP, TN and DOUT: a bisection of TP for the raw offset, a six-bit search of the code with SEARCH high, and a bisection at the found code.

## 6 Run time

A whole-circuit run takes 14 to 16 minutes of one thread at tt (loop_m40 16 min 9 s, loop_m10 14 min 18 s, loop_m60 15 min 51 s, run beside eight other simulations on eight cores). This is over the 8-minute budget. The deck holds about 1,400 MOSFETs, 600 of them in loop_ctrl's cells, and takes about 110 time points a cycle with 5 to 6 Newton iterations a point. Raising the maximum step from 50 ps to 0.5 ns halved the run, and KLU gained about 7 %, so it is not used.

The following table gives the wall time of each CI stage in the closing run, on eight cores.

| Stage               | Wall time |
|---------------------|-----------|
| install             | 8 s       |
| build               | 47 s      |
| pytest              | 37 s      |
| signoff run         | 40 min    |
| whole .ci/run       | 41 min 45 s |

The sign-off run is over the 30-minute aim of CI, mainly because of the nine whole-circuit runs and the 60 trim_search samples of about two minutes each.
