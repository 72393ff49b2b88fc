# davgate crossings

## 1 Crossings

The three design corners pair a slow process with cold and low supply and a fast process with hot and high supply, and the resistors and capacitors follow the transistors. The crossings below take the pairings apart. Each block's shortest bench runs once at each crossing without mismatch, on the schematic. The crossings are not part of CI, because CI runs `signoff run` on every configuration under signoff/, and they live in crossings/crossings.toml, which includes signoff/davgate.toml and adds only its corners, so every row keeps its one limit.

The following table gives the crossings.

| Crossing       | Process | VDD (V) | VDD3 (V) | Temperature (C) | Resistors and capacitors |
|----------------|---------|---------|----------|-----------------|--------------------------|
| ss_hot         | ss      | 1.62    | 3.0      | 85              | high                     |
| ff_cold        | ff      | 1.98    | 3.6      | -20             | low                      |
| ff_hot_low     | ff      | 1.62    | 3.0      | 85              | low                      |
| ss_cold_rc_low | ss      | 1.62    | 3.0      | -20             | low                      |
| ff_hot_rc_high | ff      | 1.98    | 3.6      | 85              | high                     |

`make crossings` runs bias_start, bias_loop, trim_dac, ovp_trip and pump_unit at every crossing with `signoff sim crossings/crossings.toml ... --samples 0` and leaves its logs and spec/table.md in build/signoff/crossings. The ovp_trip row is judged over mismatch samples, which `--samples 0` leaves out, so its trip point below is compared by hand with the row's 10.0 to 10.35 V.

## 2 Results

The following table gives every figure that a row judges, and the figures of pump_unit that bear on open items. Each figure comes from one run on the schematic without mismatch, named in the last column (section 3).

| Bench      | Figure            | Limit            | ss_hot | ff_cold | ff_hot_low | ss_cold_rc_low | ff_hot_rc_high | Run |
|------------|-------------------|------------------|--------|---------|------------|----------------|----------------|-----|
| bias_start | settle_us         | at most 2.0 us   | 0.92   | 0.55    | 0.74       | 1.01           | 0.66           | D   |
| bias_loop  | phase_margin_deg  | at least 45 deg  | 65.9   | 50.0    | 69.1       | 52.6           | 53.2           | A   |
| ovp_trip   | trip_v            | 10.0 to 10.35 V  | 10.143 | 10.169  | 10.121     | 10.149         | 10.165         | A   |
| ovp_trip   | trip_fast_v       | no row           | 10.190 | 10.245  | 10.190     | 10.191         | 10.245         | A   |
| ovp_trip   | vbg_v             | no row           | 1.2345 | 1.2342  | 1.2315     | 1.2353         | 1.2354         | A   |
| trim_dac   | lsb_mv            | 0.8 to 1.5 mV    | 1.184  | 1.211   | 1.200      | 1.226          | 1.187          | C   |
| trim_dac   | range_pos_mv      | at least 25 mV   | 36.77  | 37.68   | 37.38      | 38.32          | 36.86          | C   |
| trim_dac   | range_neg_mv      | at most -25 mV   | -37.82 | -38.61  | -38.23     | -38.91         | -37.94         | C   |
| trim_dac   | step_min_mv       | no row           | 0.94   | 1.08    | 0.85       | 0.70           | 0.94           | C   |
| trim_dac   | preamp_gain       | no row           | 7.74   | 8.31    | 7.73       | 7.49           | 8.07           | C   |
| pump_unit  | substrate_pct     | at most 10 %     | 4.09   | 0.007   | 2.59       | 6.18           | 0.014          | B   |
| pump_unit  | unit_current_ua   | no row           | 32.1   | 40.1    | 26.4       | 26.5           | 51.0           | B   |
| pump_unit  | start_cycles      | no row           | 48     | 36      | 56         | 57             | 28             | B   |
| pump_unit  | vgs_peak_start_v  | no row           | 7.80   | 8.54    | 7.78       | 7.73           | 7.69           | B   |
| pump_unit  | mim_peak_start_v  | no row           | 4.98   | 4.63    | 5.74       | 5.24           | 4.99           | B   |

Run C also gives the design corner ff_hot: lsb_mv 1.183, range_pos_mv 36.71, range_neg_mv -37.79 and preamp_gain 8.00.

## 3 Runs

The following table gives the runs behind the figures. Each is `signoff sim crossings/crossings.toml BENCH --corner ss_hot,ff_cold,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high --samples 0` on branch offset, which is what `make crossings` runs for all benches at once.

| Run | Benches                        | Netlists                                                                                      |
|-----|--------------------------------|-----------------------------------------------------------------------------------------------|
| A   | bias_start, bias_loop, ovp_trip | bias_gen.spice and ovp.spice as at d2db42c                                                    |
| B   | pump_unit                      | pump.spice, pump_drv.spice, bleed.spice and pump_unit.sp as at d2db42c (this branch's copy; the pump is being changed on another branch, so these figures hold for that copy only) |
| C   | trim_dac, also at ff_hot       | cmp_core.spice as at 078bd3a (latch pairs 4/1 and 16/0.5), trim_dac.sp as at c190dc1           |
| D   | bias_start                     | bias_gen.spice as at d2db42c, ovp.spice as at 86cc7fa (reference filter of 1 Mohm and 1 pF), on branch s10-ovp with -j 2 |

## 4 Open cases

One case is open, and it stands in signoff/pending. pump_unit puts 5.74 V on one pump capacitor at ff_hot_low and 5.24 V at ss_cold_rc_low, against the 5 V of cap_mim_m3_1, and 8.54 V gate-source on a restore device at ff_cold, all in the first cycles after a start from the operating point (crossing_pump_start). These are the start transients of pump_start_stress, wider at the crossings, and no row judges them. Every other figure above meets its row. bias_start took 2.39 us at ss_hot in run A, because the bandgap drove the 2 pF of the ovp reference filter through only 100 kohm (doc/design_failures.md, section 6). With the filter at 1 Mohm and 1 pF it settles within 1.01 us at every crossing (run D).
