# davgate crossings

## 1 Crossings

The three design corners pair a slow process with cold and low supply and a fast process with hot and high supply, and the resistors and capacitors follow the transistors. The crossings below take the pairings apart. Each block's shortest bench runs once at each crossing without mismatch. The comparator core is simulated as extracted from its layout (build/extracted/cmp_core.spice), as in signoff/davgate.toml, and every other block from its schematic. The crossings are not part of CI, because CI runs `signoff run` on every configuration under signoff/, and they live in crossings/crossings.toml, which includes signoff/davgate.toml and adds only its corners, so every row keeps its one limit.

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

The following table gives every figure that a row judges, and the figures of pump_unit that bear on the start stress. Each figure comes from one run without mismatch, named in the last column (section 3). A figure that misses its row is marked with an asterisk.

| Bench      | Figure            | Limit            | ss_hot | ff_cold | ff_hot_low | ss_cold_rc_low | ff_hot_rc_high | Run |
|------------|-------------------|------------------|--------|---------|------------|----------------|----------------|-----|
| bias_start | settle_us         | at most 2.0 us   | 0.92   | 0.55    | 0.74       | 1.01           | 0.66           | C   |
| bias_loop  | phase_margin_deg  | at least 45 deg  | 65.9   | 50.0    | 69.1       | 52.6           | 53.2           | A   |
| ovp_trip   | trip_v            | 10.0 to 10.35 V  | 10.143 | 10.169  | 10.121     | 10.149         | 10.165         | B   |
| ovp_trip   | trip_fast_v       | no row           | 10.190 | 10.245  | 10.190     | 10.191         | 10.245         | B   |
| ovp_trip   | vbg_v             | no row           | 1.2345 | 1.2342  | 1.2315     | 1.2353         | 1.2354         | B   |
| trim_dac   | lsb_mv            | 0.8 to 1.5 mV    | 1.183  | 1.209   | 1.196      | 1.222          | 1.187          | B   |
| trim_dac   | range_pos_mv      | at least 25 mV   | 36.77  | 36.91   | 37.15      | 37.91          | 36.65          | B   |
| trim_dac   | range_neg_mv      | at most -25 mV   | -37.73 | -39.23  | -38.20     | -39.08         | -38.14         | B   |
| trim_dac   | step_min_mv       | no row           | 0.94   | 1.03    | 0.85       | 0.82           | 0.97           | B   |
| trim_dac   | step_max_mv       | no row           | 1.38   | 1.38    | 1.26       | 1.38           | 1.29           | B   |
| trim_dac   | preamp_gain       | no row           | 7.68   | 8.29    | 7.67       | 7.48           | 7.99           | B   |
| pump_unit  | substrate_pct     | at most 10 %     | 6.46   | 0.010   | 5.14       | 6.72           | 0.020          | B   |
| pump_unit  | vgs_start_v       | at most 5.5 V    | 5.07   | 5.03    | 4.79       | 5.62 *         | 5.84 *         | B   |
| pump_unit  | mim_start_v       | at most 5.0 V    | 4.22   | 4.24    | 4.42       | 4.09           | 4.59           | B   |
| pump_unit  | vgs_start_10v5_v  | no row           | 4.34   | 5.03    | 3.92       | 5.62           | 4.77           | B   |
| pump_unit  | vgs_start_wide_v  | no row           | 5.07   | 5.03    | 4.79       | 5.54           | 5.84           | B   |
| pump_unit  | vds_start_v       | no row           | 7.50   | 7.08    | 7.50       | 8.26           | 6.90           | B   |
| pump_unit  | unit_current_ua   | no row           | 30.6   | 39.4    | 25.4       | 25.9           | 49.8           | B   |
| pump_unit  | start_cycles      | no row           | 44     | 34      | 52         | 56             | 25             | B   |

The ovp_trip figures of run B equal those of the earlier run on the same ovp.spice to the last digit shown. In run B, trim_dac at ff_cold needed true gmin stepping for 14 of its operating points (the dynamic stepping failed first), and every one of them converged. No measure of run B failed. The ovp_trip and bias_loop figures predate the divider loads, third tail device and reference filter of ovp at 86cc7fa, and were not rerun on them.

## 3 Runs

The following table gives the runs behind the figures. Each is `signoff sim crossings/crossings.toml BENCHES --corner ss_hot,ff_cold,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high --samples 0`, which is what `make crossings` runs for all benches at once.

| Run | Command and commit | Benches | Netlists |
|-----|--------------------|---------|----------|
| A   | BENCHES = bias_start bias_loop ovp_trip, on branch offset | bias_start, bias_loop | bias_gen.spice as at d2db42c, on the schematic. bias_gen.spice has not changed since, and run B did not repeat these benches |
| B   | BENCHES = trim_dac ovp_trip pump_unit, with `-j 3 --out build/signoff/cross_all`, at e2ed325 | trim_dac, ovp_trip, pump_unit | cmp_core as extracted by `signoff extract signoff/cmp_core.toml cmp_core` from the layout of e2ed325 (the run's cells.spice holds the Magic netlist); ovp.spice, bias_gen.spice, pump.spice (restores through 200 kohm with diode clamps), pump_drv.spice, bleed.spice, trim_dac.sp and pump_unit.sp as at e2ed325 |
| C   | BENCHES = bias_start, on branch s10-ovp at 86cc7fa with -j 2 | bias_start | bias_gen.spice as at d2db42c, ovp.spice as at 86cc7fa (reference filter of 1 Mohm and 1 pF) |

## 4 Open cases

One case is open, and it stands in signoff/pending.

pump_unit puts more than the 5.5 V of pump_start_vgs across one gate oxide at two crossings (crossing_pump_start): 5.62 V at ss_cold_rc_low, from the start with BIAS held at 10.5 V (5.54 V from the widest rest state), and 5.84 V at ff_hot_rc_high, from the widest rest state. ss_cold_rc_low differs from the design corner ss_cold only in its resistors and capacitors. mim_start_v meets its 5.0 V at every crossing. The cause is analysed in Design failures, section 6. bias_start took 2.39 us at ss_hot in run A, because the bandgap drove the 2 pF of the ovp reference filter through only 100 kohm (Design failures, section 6). With the filter at 1 Mohm and 1 pF it settles within 1.01 us at every crossing (run C).
