# davgate datasheet

## 1 Description

davgate biases an avalanche photodiode from the 3.3 V rail and holds its multiplication gain M at one of eight ratios set on the GAIN pins, within ±2.5 % at every corner. It is a SKY130 macro with a five-stage Dickson pump on VDD3 and a 1.8 V core that contains the reference, a trimmed clocked comparator, the gain ladder and the control logic.

The macro uses the matched-reference technique (A compact bias and gain control circuit for avalanche photodiodes, section II). Two matched APDs see the same light. APD1 sits at unity gain on the 3.3 V rail and APD2 is biased from the pump. Each feeds a load resistor, and the loop drives the bias until the two anode voltages are equal. The currents are then in the ratio of the resistors, so M = RL1/RL2 and the gain is set by choosing RL2. The paper closes the loop with a continuous op-amp that steers an NMOS to divide the pump current. In davgate a StrongARM comparator, clocked at 50 MHz with the pump, decides once a cycle whether V2 is below V1. The pump runs in the next cycle when it is, and a current-limited bleed pulls BIAS down where even the weakest pump chain is too strong. An overvoltage stop referred to an on-chip bandgap gates the pump whenever BIAS nears the 10.5 V rating of the thick-oxide devices.

The block diagram below shows the signal path. RL1 is 120 units and the RL2 string 12 units of one res_high_po resistor (Ru = 1.667 kΩ).

```
  VDD3                                 BIAS ◄──────── pump ◄──── pump_drv ◄──────────┐
   │                                    │  ▲    three Dickson chains, 1, 2, 4        │ PUMP_EN[2:0]
  APD1                                 APD2 └────── bleed ◄──────────────────────────┤ BLEED_EN
   │                                    │                                            │
   A1                                   A2                      ovp ◄── BIAS divider │
   │                                    │                        │                   │
  RL1, 120 Ru                 RL2 string, 12 Ru                  │ OVP               │
   │                          force and sense switches (GAIN)    │                   │
   V1 ─────────────┐      ┌──────────── V2                       │                   │
                   ▼      ▼                                      ▼                   │
              ┌────────────────────────┐    DEC    ┌──────────────────────────┐      │
  TP, TN ────►│ cmp_core               ├──────────►│ davgate_ctrl             ├──────┘
              │   test mux             │           │   loop_ctrl              │◄──── TRIM[5:0]
              │   PMOS preamp, trim DAC│◄──────────┤   trim_sar               │◄──── CLK, EN, TEST
              │   StrongARM, SR latch  │  SEARCH,  │   trim code select       │◄──── SAR_GO
              └───────────┬────────────┘ TRIM_CODE └────────────┬─────────────┘
                          │                                     │
                         DOUT                         SAR_DONE, SAR_CODE[5:0]
```

## 2 Pins

The macro has the following pins.

| Pin           | Type      | Level       | Function                                                              |
|---------------|-----------|-------------|-----------------------------------------------------------------------|
| VDD3          | supply    | 3.0-3.6 V   | pump and its drivers                                                  |
| VDD           | supply    | 1.62-1.98 V | reference, comparator, trim, mux, ladder switches, logic, bleed       |
| VSS           | ground    |             | common ground                                                         |
| CLK           | input     | VDD         | 50 MHz clock                                                          |
| EN            | input     | VDD         | regulation enable, low resets the logic and stops pump and bleed      |
| GAIN[2:0]     | input     | VDD         | gain code, M = 10, 12, 15, 20, 24, 30, 40, 60 for codes 0 to 7        |
| TRIM[5:0]     | input     | VDD         | fused offset trim, two's complement, 0 is no trim                     |
| TEST          | input     | VDD         | test mode with pump and bleed off and the comparator on TP and TN     |
| SAR_GO        | input     | VDD         | in test mode a rising edge starts the trim search, and while it is high the trim DAC takes the search's code |
| SAR_DONE      | output    | VDD         | high from the end of a search until SAR_GO falls                      |
| SAR_CODE[5:0] | output    | VDD         | code of the last search, two's complement, 0 after reset or an aborted search |
| TP, TN        | analog in | 0-0.5 V     | comparator test inputs, DOUT is high when TP is above TN              |
| DOUT          | output    | VDD         | decision of every cycle in test mode, low otherwise                   |
| BIAS          | HV output | 8-10.5 V    | pump output to the APD2 cathode                                       |
| A1, A2        | analog    | about 0.2 V | APD1 and APD2 anodes                                                  |

## 3 Ratings and operating conditions

The macro is specified under the following operating conditions.

| Condition                      | Min   | Typ  | Max   | Unit |
|--------------------------------|-------|------|-------|------|
| VDD                            | 1.62  | 1.8  | 1.98  | V    |
| VDD3                           | 3.0   | 3.3  | 3.6   | V    |
| Temperature                    | -20   | 25   | 85    | C    |
| CLK frequency                  |       | 50   |       | MHz  |
| BIAS in regulation             | 8.0   |      | 10.5  | V    |
| Capacitance on BIAS            |       | 100  |       | pF   |
| Primary photocurrent, each APD |       | 1    |       | uA   |
| TP, TN                         | 0     |      | 0.5   | V    |

No device rating may be exceeded in any transient, including start-up, an open APD2 and a supply ramp to zero with BIAS charged. The following table gives each rating with the worst figure of the closing CI run (run C of section 4) and the row that holds it.

| Rating                                               | Limit  | Worst   | Row, corner                    | View           |
|------------------------------------------------------|--------|---------|--------------------------------|----------------|
| g5v0d10v5 drain-source and drain-bulk, regulating    | 10.5 V | 9.83 V  | vds_m60, vdb_m60, ff_hot       | extracted core |
| g5v0d10v5 drain-source and drain-bulk, APD2 opened   | 10.5 V | 10.27 V | open_vds at tt, open_vdb at ff_hot | extracted core |
| g5v0d10v5 drain-source and drain-bulk, power-down    | 10.5 V | 9.50 V  | pd_vds, pd_vdb, ff_hot         | extracted core |
| g5v0d10v5 gate-source, whole circuit                 | 5.5 V  | 4.80 V  | open_vgs and pd_vgs, tt        | extracted core |
| g5v0d10v5 gate-source, pump started from rest        | 5.5 V  | 5.42 V  | pump_stress_vgs, ss_cold       | schematic      |
| cap_mim_m3_1, each physical capacitor, whole circuit | 5.0 V  | 4.23 V  | open_mim, ff_hot               | extracted core |
| cap_mim_m3_1, each physical capacitor, pump alone    | 5.0 V  | 4.56 V  | pump_stress_mim, ff_hot        | schematic      |
| thin-oxide devices, supplies ramped to zero          | 1.98 V | 1.98 V  | power_down_thin, ff_hot        | extracted core |
| ovp latch inputs, regulating and at the trip         | 1.98 V | 1.84 V  | ovp_pre_swing, ff_hot          | schematic      |

Two cases are not met. Over the whole power_down run at ff_hot, regulation included, the ovp latch input sees up to 2.22 V (thin_v_max_run_v) against the 1.98 V of the core rail, and no row holds thin-oxide stress in regulation yet. At two of the crossings outside the design corners one pump device exceeds 5.5 V gate-source (davgate crossings, section 4). Both stand open in the project's pending list.

## 4 Electrical characteristics

The figures are taken at three corners, each with its own process, supply and temperature, and the offset and trip rows also over 20 fixed-seed mismatch samples at each corner. The following table gives the corners.

| Corner  | Process | VDD    | VDD3  | Temperature | Resistors and capacitors |
|---------|---------|--------|-------|-------------|--------------------------|
| tt      | tt      | 1.8 V  | 3.3 V | 25 C        | typical                  |
| ss_cold | ss      | 1.62 V | 3.0 V | -20 C       | high                     |
| ff_hot  | ff      | 1.98 V | 3.6 V | 85 C        | low                      |

Each figure names the run that made it. The following table gives the runs.

| Run | Command                                                                                              |
|-----|------------------------------------------------------------------------------------------------------|
| C   | closing CI run of commit 5250692 (`.ci/run` on a clean clone with an empty HOME, `signoff run` on both configurations) |
| R   | `make records` on commit efef33e (the model with parameters from block simulations) |
| Z   | `signoff sim records/records.toml model_start --corner tt` on efef33e (benches/model_circuit.py from BIAS at 0 V for 400 cycles, logic as XSPICE gates) |
| N   | `make noise` (benches/cmp_noise.sp at tt)                                                            |

In every whole-circuit run the comparator core is its extracted layout (capacitance only) and every other block its schematic with estimated wire loads. Those rows are marked extracted core below. Min and max are taken over the three corners and, where the row is sampled, over every sample. Typ is the tt figure, or the tt span for a sampled row. Gain error is the regulated M against RL1/RL2, from the mean anode currents over the last 100 of 200 cycles started at BIAS = 8.0 V. The following table gives the electrical characteristics.

| Parameter                                     | Limit             | Min     | Typ            | Max     | Unit | Run | View           |
|-----------------------------------------------|-------------------|---------|----------------|---------|------|-----|----------------|
| Gain error, M = 10                            | ±2.5              | -0.30   | 0.28           | 0.80    | %    | C   | extracted core |
| Gain error, M = 40                            | ±2.5              | -0.12   | 0.35           | 1.09    | %    | C   | extracted core |
| Gain error, M = 60 (stretch)                  | ±2.5              | 0.10    | 0.79           | 1.55    | %    | C   | extracted core |
| BIAS ripple, peak to peak, M = 10             | at most 60        | 27.6    | 30.9           | 32.8    | mV   | C   | extracted core |
| BIAS ripple, peak to peak, M = 40             | at most 60        | 33.7    | 41.5           | 42.0    | mV   | C   | extracted core |
| BIAS ripple, peak to peak, M = 60             | none              | 73.3    | 76.2           | 76.5    | mV   | C   | extracted core |
| Total current of VDD and VDD3, M = 40         | at most 1000      |         | 569            |         | uA   | C   | extracted core |
| Comparator offset before trim                 | none              | -5.55   | -4.35 to 7.95  | 9.15    | mV   | C   | extracted core |
| Comparator offset after the SAR search        | ±1.5              | -0.93   | -0.78 to 0.78  | 0.78    | mV   | C   | extracted core |
| Offset with the code searched at 25 C         | ±1.5              | -0.88   | -0.78 to 0.78  | 1.03    | mV   | C   | extracted core |
| Trim LSB, mean over the code range            | 0.8 to 1.5        | 1.18    | 1.23           | 1.25    | mV   | C   | extracted core |
| Trim range, code +31                          | at least 25       | 36.5    | 37.9           | 38.6    | mV   | C   | extracted core |
| Trim range, code -32                          | at most -25       | -40.0   | -39.3          | -38.1   | mV   | C   | extracted core |
| Preamplifier gain                             | none              | 7.44    | 7.85           | 7.93    |      | C   | extracted core |
| Input-referred noise, 1 Hz to 1 GHz, estimate | none              |         | 133            |         | uV rms | N | schematic      |
| Reference settling after a 1 us VDD ramp      | at most 2.0       | 0.55    | 0.84           | 1.33    | us   | C   | schematic      |
| Bandgap amplifier phase margin                | at least 45       | 54.4    | 54.4           | 59.0    | deg  | C   | schematic      |
| Overvoltage trip, slow ramp                   | 10.0 to 10.35     | 10.038  | 10.089 to 10.247 | 10.247 | V   | C   | schematic      |
| Peak BIAS, APD2 opened while regulating       | at most 10.5      | 10.23   | 10.27          | 10.27   | V    | C   | extracted core |
| BIAS overshoot above the trip, APD2 opened    | at most 150       | 22      | 40             | 40      | mV   | C   | extracted core |
| Pump charge lost to the substrate             | at most 10        | 0.01    | 0.17           | 4.34    | %    | C   | schematic      |
| Logic setup slack, slow and fast, 5 % derate  | at least 0        |         | 2.83           |         | ns   | C   | routed netlist |
| Logic hold slack, slow and fast, 5 % derate   | at least 0        |         | 0.13           |         | ns   | C   | routed netlist |
| Model less transistors, gain error at M = 40  | ±1                | 0.18    | 0.18           | 0.62    | points | C  | model, extracted core |
| Start-up from BIAS at 8.0 V, M = 40, model    | none              | 0.60    | 0.82           | 0.84    | us   | C   | model          |
| Start-up from BIAS at 8.0 V, M = 40, transistors | none           | 0.58    | 0.86           | 1.00    | us   | C   | extracted core |
| Gain error at every code, model               | ±2.5              | -0.61   | -0.09 to 1.22  | 1.44    | %    | C   | model          |
| Start-up from BIAS at 0 V, M = 40, model      | none              | 2.48    | 2.76           | 3.10    | us   | C   | model          |

The ripple at M = 60 has no limit, because the specification binds ripple in regulation at M = 10 and 40 only. In run C model_agree and the model_codes rows are met at every corner. The transistors of model_m40 run the logic as XSPICE gates.

## 5 Gain codes

The GAIN code closes one force switch from A2 to a tap of the RL2 string and one sense switch from the same tap to the comparator. The sense switch carries no DC current, so neither switch enters the ratio and M = 120/k for a tap k units above VSS. A2 is also tied to the top of the string, which gives the anode a return while VDD is absent and leaves the ratio unchanged. The following table gives the eight codes.

| GAIN[2:0] | M  | RL2 tap (Ru) | RL2 at tt (kΩ) | Gain error, transistors, tt (run C) | Gain error, model, -20 / 25 / 85 C (run R) |
|-----------|----|--------------|----------------|-------------------------------------|--------------------------------------------|
| 0         | 10 | 12           | 20.0           | 0.28 %                              | 0.59 / 0.29 / -0.25 %                     |
| 1         | 12 | 10           | 16.7           | not run                             | 0.40 / 0.06 / -0.26 %                     |
| 2         | 15 | 8            | 13.3           | not run                             | 0.04 / -0.08 / -0.40 %                     |
| 3         | 20 | 6            | 10.0           | not run                             | 0.50 / 0.21 / 0.13 %                     |
| 4         | 24 | 5            | 8.33           | not run                             | 0.73 / 0.83 / 0.53 %                     |
| 5         | 30 | 4            | 6.67           | not run                             | 0.95 / 0.85 / 0.67 %                     |
| 6         | 40 | 3            | 5.00           | 0.35 %                              | 0.65 / 0.65 / 0.45 %                     |
| 7         | 60 | 2            | 3.33           | 0.79 %                              | 0.74 / 1.25 / 0.74 %                     |

Run R is `make records` on commit efef33e (davgate model records, section 2): model_codes at tt and -20, 25 and 85 C with 1 uA of photocurrent, each code from BIAS = 8.0 V for 200 cycles, on parameters from block simulations of the extracted core and the schematics. Every code holds ±2.5 % on the model, and the widest spread is -0.40 to 1.25 %. Codes 1 to 5 have no transistor run.

## 6 Photocurrent range

The transistor runs of this datasheet all use 1 uA of primary photocurrent in each APD. The following table gives the photocurrent range over which each code holds ±2.5 % on the model, the widest span of neighbouring points of a sweep over 0.1, 0.15, 0.2, 0.3, 0.5, 0.7, 1, 1.5, 2 and 3 uA in both APDs (run R, davgate model records, section 3).

| GAIN[2:0] | M  | tt (uA)    | ss_cold (uA) | ff_hot (uA) |
|-----------|----|------------|--------------|-------------|
| 0         | 10 | 0.3 to 3   | 0.2 to 3     | 0.5 to 3    |
| 1         | 12 | 0.3 to 3   | 0.2 to 3     | 0.5 to 3    |
| 2         | 15 | 0.3 to 3   | 0.2 to 3     | 0.5 to 3    |
| 3         | 20 | 0.3 to 3   | 0.15 to 3    | 0.5 to 3    |
| 4         | 24 | 0.3 to 3   | 0.15 to 3    | 0.5 to 2    |
| 5         | 30 | 0.3 to 2   | 0.15 to 2    | 0.3 to 2    |
| 6         | 40 | 0.2 to 2   | 0.15 to 2    | 0.5 to 1.5  |
| 7         | 60 | 0.15 to 1  | 0.1 to 1.5   | 0.5 to 1    |

At low photocurrent the gain error rises above +2.5 %, up to 16 % at 0.1 uA and ff_hot, because V1 falls with the photocurrent (20 mV at 0.1 uA) while the comparator's offset, its kickback on V1 and the limit cycle's steps stay at millivolts. At high photocurrent and high M it falls below -2.5 %, down to -37 % at M = 40, 3 uA and ff_hot, where the bias that the gain needs lies above the overvoltage trip and BIAS is held near 10.1 V. Every missed point is listed in the record. The range of 0.5 to 1.5 uA at M = 40 and ff_hot is the narrowest, so 1 uA is the design point and the range is a characterisation, not a guarantee.

## 7 Start-up

After EN rises, the strength register starts at 7, so every pump chain runs until the first "above" decision. Run Z started the whole circuit with BIAS at 0 V at tt and M = 40, with the comparator core extracted and davgate_ctrl as XSPICE gates, for 400 cycles after EN rose (`signoff sim records/records.toml model_start --corner tt` on efef33e). Its start-up time was 2.843 us from EN rising, taken as the start of the first cycle from which the gain of every later window of 10 cycles stays within ±2.5 %. Over its last 100 cycles the gain error was 0.49 % with a mean BIAS of 9.274 V and 41.2 mV of ripple. The following table gives the mean BIAS of a few cycles of that run.

| Time from EN rising (us) | BIAS (V) |
|--------------------------|----------|
| 0.203                    | 1.354    |
| 1.003                    | 4.822    |
| 2.003                    | 7.907    |
| 2.403                    | 8.889    |
| 2.803                    | 9.332    |
| 3.303                    | 9.285    |
| 4.003                    | 9.272    |
| 7.963                    | 9.268    |

BIAS passed 8.0 V at 2.04 us and peaked at 9.336 V at 2.82 us, 68 mV above its final mean. The reference itself settles within 0.55 to 1.33 us of a 1 us VDD ramp over the corners (section 4). The following table gives the model's start-up time from BIAS at 0 V at every code (run R, davgate model records, section 4), on the same rule.

| GAIN[2:0] | M  | tt (us) | ss_cold (us) | ff_hot (us) |
|-----------|----|---------|--------------|-------------|
| 0         | 10 | 2.763   | 2.543        | 2.903       |
| 1         | 12 | 2.783   | 2.583        | 2.883       |
| 2         | 15 | 2.743   | 2.423        | 2.863       |
| 3         | 20 | 2.723   | 2.623        | 2.923       |
| 4         | 24 | 2.783   | 2.543        | 2.983       |
| 5         | 30 | 2.743   | 2.543        | 2.863       |
| 6         | 40 | 2.763   | 2.563        | 2.903       |
| 7         | 60 | 2.743   | 2.503        | 2.923       |

At M = 40 and tt the model starts in 2.763 us against 2.843 us for run Z. The model leaves out the pump's diodes from VDD3 while BIAS is below VDD3, and a chain's larger first step from rest.

## 8 Overvoltage stop

The ovp block compares a tap of a compensated 2 MΩ res_high_po divider on BIAS with the bandgap voltage, in a clocked comparator that samples on the same rising edge as the main comparator. Its output OVP is registered with DEC. While OVP is high the cycle counts as "above" whatever DEC says, the strength register is set to 1 and the bleed is on. The step already decided still happens after the trip, so BIAS can pass the trip by up to two full-strength steps, and the trip band ends at 10.35 V to leave room for them. The following table gives the figures of run C.

| Parameter                                        | Limit          | tt              | ss_cold         | ff_hot          | View           |
|--------------------------------------------------|----------------|-----------------|-----------------|-----------------|----------------|
| Trip on a slow BIAS ramp, over the samples       | 10.0 to 10.35 V | 10.089 to 10.247 | 10.079 to 10.229 | 10.038 to 10.217 | schematic     |
| Peak BIAS with APD2 opened at M = 60             | at most 10.5 V | 10.27           | 10.23           | 10.23           | extracted core |
| Overshoot above the trip, APD2 opened            | at most 150 mV | 40              | 22              | 37              | extracted core |
| g5v0d10v5 drain-source, drain-bulk, APD2 opened  | at most 10.5 V | 10.27           | 10.24           | 10.27           | extracted core |

In loop_open the part regulates at M = 60 from BIAS = 9.9 V and APD2 is opened at 0.8 us. The trip rows also hold over the 20 mismatch samples of each corner. The stop also covers a board with APD2 or A2 open and a part at wafer sort with no APD.

## 9 Comparator

The comparator is a PMOS-input preamplifier at a 0.2 V common mode, with 80 kΩ res_high_po loads, driving a StrongARM latch and an SR latch that holds each decision through the reset phase. The latch fires on the rising edge of CLK and is reset while CLK is low. A 6-bit current-steering DAC moves 63 binary-weighted unit currents and one fixed unit between the preamplifier outputs, giving codes -32 to +31 in two's complement. The unit current is the bandgap voltage over a resistor matched to that of the constant-gm reference, and the LSB holds over temperature. A code searched at 25 C therefore still meets the offset limit at -20 and 85 C (trim_fused). While SEARCH is high a half-weight unit is steered to the other output, which shifts the trip point by half an LSB so that the search lands on the nearest code. The following table gives the trim and offset figures (section 4 gives their runs).

| Parameter                              | tt             | ss_cold        | ff_hot         | Limit       |
|----------------------------------------|----------------|----------------|----------------|-------------|
| Offset before trim (mV)                | -4.6 to 8.0    | -3.5 to 9.2    | -5.5 to 6.4    | none        |
| Offset after the SAR search (mV)       | -0.78 to 0.78  | -0.88 to 0.73  | -0.93 to 0.63  | ±1.5        |
| Offset, code searched at 25 C (mV)     | -0.78 to 0.78  | -0.88 to 1.03  | -0.68 to 1.03  | ±1.5        |
| Trim LSB (mV)                          | 1.23           | 1.25           | 1.18           | 0.8 to 1.5  |
| Trim range at +31 and -32 (mV)         | 37.9, -39.3    | 38.6, -40.0    | 36.5, -38.1    | ±25         |
| Preamplifier gain                      | 7.85           | 7.44           | 7.93           | none        |

The wiring of the drawn core adds -0.9 to -3.6 mV of systematic offset at code 0, which the trim removes. In the closing CI run of 7be2923, whose SAR held each trial for two falling edges, the search left -1.125 to 0.625 mV over the three corners, within the limit. Run C, with three, gives the figures above.

The input-referred noise is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient. Run N holds CLK low, so the latch stays in reset and the preamplifier is static, with TEST high, code 0 and TP = TN = 0.2 V. It integrates the differential output noise of the preamplifier from 1 Hz to 1 GHz, a band that contains the preamplifier's own pole, and refers it to the input by the static gain that the same deck measures. The source resistors on TP and TN are noiseless, so the figure is the comparator's own with bias_gen's noise included. The following table gives the results.

| Figure                                                        | Value              |
|---------------------------------------------------------------|--------------------|
| Static preamplifier gain                                      | 7.87               |
| Preamplifier -3 dB frequency, schematic (grid of 20 a decade) | about 35 MHz       |
| Output noise, 1 Hz to 1 GHz                                   | 1046 uV rms        |
| Input-referred noise, 1 Hz to 1 GHz                           | 133 uV rms         |
| Input-referred density at 1 MHz                               | 18.9 nV/√Hz        |
| Input-referred density at 10 MHz                              | 17.7 nV/√Hz        |

Every one of the 181 noise points was positive and finite, and ngspice's own integrated output (onoise_total, 1045 uV) agrees with the deck's sum. The latch's own noise, its sampling window and the kickback are left out, and the run is on the schematic at tt only, so the figure is a guide to the spread of decisions near the trip point and not a limit.

## 10 Tester procedure

The offset trim is searched on chip by trim_sar and fused on TRIM[5:0]. In test mode (TEST high) the pump and bleed are off, the comparator inputs are switched from the ladder senses to TP and TN, and DOUT gives the decision of every cycle, high where TP is above TN. The trim DAC takes the search's code while the synchronised SAR_GO is high and the TRIM pins otherwise (DR29 of the davgate design review), so the fused code can be measured through the same pins. A part is trimmed as follows.

1. Run CLK at 50 MHz, raise EN and TEST, and hold TP and TN at the same level (0.2 V).
2. Raise SAR_GO. It passes a two-flop synchroniser on falling edges of CLK, and the search starts on the next falling edge with SEARCH high and SAR_CODE at 0.
3. The search runs sign bit first. Each trial code is held for three falling edges, and the decision read is the one taken 50 ns after the code changed. A trial bit is kept where the decision at the read is high (DOUT high), and the sign bit, whose trial is 0, is set where it is low.
4. Wait for SAR_DONE. It rises after the sixth bit, with SEARCH low and the result held on SAR_CODE[5:0] while SAR_GO stays high.
5. Read SAR_CODE[5:0] and lower SAR_GO. SAR_DONE falls and the DAC returns to TRIM, and SAR_CODE keeps the result until EN falls or a new search starts.
6. Fuse the code on TRIM[5:0].
7. With SAR_GO low and TEST high, find the trip point by stepping TP about TN and reading DOUT. The part passes where the offset after trim is within ±1.5 mV.

Dropping SAR_GO or TEST during a search aborts it and clears SAR_CODE to 0. EN low resets the search and the code, and EN rising with SAR_GO and TEST held high starts a new search. Near the trip point single decisions vary with noise (about 0.13 mV rms by the estimate of section 9), so the trip point is best taken where DOUT is high in half of a run of cycles.

The following table gives the timing at 50 MHz. The edges are falling edges of CLK, counted from the first that samples SAR_GO high, and counted again from the first that samples it low.

| Event                                         | Falling edge          | Time        |
|-----------------------------------------------|-----------------------|-------------|
| SAR_GO sampled high by the first flop         | 1                     | 0 ns        |
| Trim DAC takes SAR_CODE                       | 2                     | 20 ns       |
| SEARCH high, first trial (code 0)             | 3                     | 40 ns       |
| Bits 5 to 0 decided                           | 6, 9, 12, 15, 18, 21  | every 60 ns |
| SEARCH low, SAR_DONE high, result on SAR_CODE | 21                    | 400 ns      |
| SAR_GO sampled low by the first flop          | 1                     | 0 ns        |
| Trim DAC back on TRIM                         | 2                     | 20 ns       |
| SAR_DONE low                                  | 3                     | 40 ns       |

A full search therefore takes 18 cycles after the synchroniser. The comparator fires on the rising edge and DOUT settles within the following half cycle, so DOUT is read in the CLK-low half (trim_dac reads it 12 ns after the rising edge). On the drawn core the preamplifier settles after a code change with a time constant of about 17 ns at ss_cold (Design failures, section 3, item 13). A new TRIM code must therefore be held for at least 120 ns (six cycles at 50 MHz) before its decisions are read, which at that time constant leaves about 0.05 LSB of a full-scale step of 63 codes. The search's own 50 ns hold is shorter, and its result is judged by the offset after the SAR search in section 9.

## 11 Plots

The comparator core below is the drawn layout that `make layout` writes (layout/cmp_core.py), plotted from its GDS. It measures 196 by 375 um.

![drawn comparator core](cmp_core_layout.png)

The static preamplifier offset against the trim code comes from a trim_dac run at tt on the extracted core (`signoff sim signoff/davgate.toml trim_dac --corner tt` on commit 8225e80).

![static preamplifier offset against trim code, tt](trim_transfer.png)

The gain error at every code comes from the model (run R). The start-up plot sets the model's trace from run R beside run Z, which is on the extracted core. Both are drawn by `make plots` (scripts/plot_datasheet.py).

![gain error against gain code, model](gain_codes.png)

![BIAS from zero to regulation, model and run Z](start_bias.png)
