.. ---------------------------------------------------------------------------
.. design_review.rst    faults found in the plan, and their cover
.. ---------------------------------------------------------------------------

=====================
davgate design review
=====================

1 Findings
==========

The plan was read by three passes that had only the specification and the plan, and then by two more passes after it was revised. DR21 to DR26 come from a later reading of the first whole circuit as built, worked by hand from its netlists and bench logs, and DR27 to DR30 from a reading of the corners and the drawn core, with one short run of the core for the trim settling. Each finding below comes with a worked failing case. The table gives the case, its severity, the fix taken into the plan, and the row or run that covers it. A cover marked "not built yet" stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - ff_hot at M = 40 and 60 with the bleed on at every "above" and a four-run strength rule: the two-cycle loop delay makes the strength hunt, and the bias-pin samples span 52 to 71 mV.
     - likely misses ripple
     - Bleed only at the lowest strength, strength up after six "below" and down after four "above", ripple budgeted as 2(u + d) plus the half-cycle droop.
     - ripple_m10, ripple_m40 at every corner; ripple_mv of loop_m60
   * - DR2
     - M = 10, ss_cold: A2's time constant of 11 to 13 ns left only 3 to 7 ns after the output transfer, so the sample overstates the last step.
     - margin
     - Output transfer first in the gated cycle (about 16 ns to settle), no RC filter on the sense inputs, A2's pole and zero in the model.
     - gain_m10, gain_m40; model_agree (model not built yet)
   * - DR3
     - ff_hot with resistors low: V1 is about 175 mV, and the shares in millivolts add to 2.72 %.
     - margin
     - Budget stated at 175 mV, offset share ±1.5 mV.
     - gain_m10, gain_m40 at ff_hot
   * - DR4
     - Every corner: a diode-connected pump PMOS passes its transfer through the input-side p+/n-well junction, whose vertical PNP sends most of the charge to the substrate.
     - blocks function on silicon
     - Charge-transfer PMOS beside each diode keeps V_SD under 0.3 V; the vertical PNP is in the schematic.
     - pump_substrate (pump_unit); loop rows with the PNPs in place
   * - DR5
     - M = 60, ff_hot: stage 4 and 5 capacitors hold 5.7 to 7.1 V against the 5 V of cap_mim_m3_1.
     - reliability
     - Series pairs of cap_mim_m3_1 (extended by DR15 and DR16).
     - mim_m10, mim_m40, mim_m60
   * - DR6
     - A code fused at 25 C with an LSB that follows U_T leaves -3.8 mV at 85 C on a +20 mV part.
     - likely misses gain on fused parts
     - Constant-gm preamp tail and a temperature-flat trim unit (tightened by DR12).
     - trim_fused over 20 samples at every corner
   * - DR7
     - ff_hot: the atanh law widens the end steps of the trim by 1.35 times, to 1.78 mV.
     - margin
     - Centre step aimed at 0.95 mV; largest and smallest step printed.
     - trim_lsb; step_max_mv and step_min_mv of trim_dac
   * - DR8
     - ff_hot, +11.85 mV of offset: a six-step search rounds down and leaves 1.29 mV.
     - likely misses offset_trimmed
     - A half-weight unit during the search (corrected by DR20).
     - offset_trimmed; ctrl_bench (SAR not built yet)
   * - DR9
     - APD2 or A2 open, or wafer sort with no APD: nothing limits BIAS, which passes 10.5 V within about ten cycles.
     - device overstress
     - Overvoltage stop forcing "above"; TRIM two's complement so an unfused part has no trim.
     - loop_open (open_bias, open_overshoot, open_vds, open_vdb, open_vgs)
   * - DR10
     - Loop decks with the idle SAR hold 1,750 MOSFETs and run 10 to 25 minutes each.
     - CI time
     - Loop decks hold loop_ctrl only, at most 8 minutes a whole-circuit run, planted circuit faults on block benches.
     - wall time of each CI stage, in the README
   * - DR11
     - tt, M = 40: DOUT toggling into a 5 to 10 pF pin adds 0.05 to 0.1 mA.
     - margin on current
     - DOUT carries decisions in test mode only.
     - current_tt
   * - DR12
     - A 20 mV part fused at 25 C with a ±10 % LSB drift reaches 3.1 % gain error while every row passes.
     - likely misses gain on fused parts
     - Trim unit VBG/R_U with R_U matched to the constant-gm resistor (LSB within ±3 %), raw offset under 10 mV (3 sigma), trim_fused a project row.
     - trim_fused over 20 samples at every corner
   * - DR13
     - A reference built on a MOS threshold moves the trip by about 0.5 V per 50 mV, to 10.75 V at ss and 9.75 V at ff.
     - reliability, stretch row
     - Bandgap on the kit's vertical PNP; trip band 10.0 to 10.35 V budgeted over bandgap, divider and comparator.
     - ovp_trip over 20 samples; bandgap_pm; loop_open (open_bias, open_overshoot, open_vds, open_vdb, open_vgs)
   * - DR14
     - APD2 open at ff_hot, S = 7, trip at 10.4 V: steps already decided land after the trip and BIAS reaches 10.51 to 10.56 V, with the bleed off for 24 cycles.
     - reliability
     - A trip sets S to 1 and turns the bleed on at once; the band ends at 10.35 V; the divider tap settles within 10 ns.
     - loop_ctrl bench (Icarus and netlist, in pytest); open_bias and open_overshoot (loop_open)
   * - DR15
     - VDD3 = 3.6 V, BIAS = 9.9 V: stage 3 is charged to 6.1 V while its driver is low, across one cap_mim_m3_1.
     - reliability
     - See DR16.
     - mim_m10, mim_m40, mim_m60; open_mim (loop_open)
   * - DR16
     - A DC path to one plate of a series pair puts the whole stage voltage on the other half; stage 2 alone reaches 5.0 V.
     - blocks function
     - Stages 2 to 5 are series pairs whose middle plate has only the dielectric's leakage, 1 Tohm across each half.
     - mim rows on each physical capacitor (hv_probes lists both halves, tested in pytest)
   * - DR17
     - The 1.88 Mohm top leg of the ovp divider delays the tap by 22 to 70 ns, so a trip at ff_hot comes 60 to 190 mV late.
     - likely misses open_bias
     - Compensated divider, and ovp_trip ramps BIAS at 2.75 mV/ns as well as slowly.
     - ovp_trip; open_bias and open_overshoot (loop_open)
   * - DR18
     - An emitter ratio of 8 and millivolt offsets give a trip spread of 2.1 % (3 sigma) before any process shift.
     - likely misses ovp_trip
     - Emitter ratio of 24 or more, amplifier and comparator offsets under 0.5 mV sigma, bottom leg under 0.1 % sigma.
     - ovp_trip over 20 samples at every corner
   * - DR19
     - ff_hot, M = 40: a driver edge faster than the transfer puts about 6 V gate-source on a charge-transfer switch.
     - margin on the gate-source rows
     - Driver edges several times slower than the transfer; pump_unit prints the peak gate-source voltage at BIAS = 8.0 and 10.5 V.
     - vgs_m10, vgs_m40, vgs_m60; pump_unit
   * - DR20
     - A half unit switched onto one output is a quarter LSB, so the search lands on floor(x + 0.25), up to 0.96 mV off.
     - margin on offset_trimmed
     - The half unit is steered from one output to the other while the search runs.
     - trim_search with offsets placed at 0.3 and 0.7 LSB; offset_trimmed
   * - DR21
     - Supplies removed while regulating at M = 40: BIAS holds on 100 pF, every force switch turns off, and A2 charges past 5 V within about 5 us across thin-oxide switches.
     - reliability, destructive
     - A2 is the top of the RL2 string, so it returns through the ladder with no supply; the ratio is unchanged because all of APD2's current still passes the units below the selected tap.
     - power_down_thin (power_down bench, every corner); a2_max_v printed
   * - DR22
     - The bleed's sink gate shares its charge with the mirror when BLEED_EN rises and recovers only after 45 to 70 ns, so a one-cycle bleed command removes almost nothing.
     - loop authority, open_overshoot margin
     - The sink gate stays on its mirror and BLEED_EN switches the cascode gate.
     - pump_unit, charge removed by BLEED_EN pulses of one, two and three cycles; open_overshoot
   * - DR23
     - davgate ties SEARCH low, so a tester searching through TP, TN and DOUT keeps the half unit on one side and lands up to one LSB low.
     - misses offset_trimmed on parts that need end codes
     - The on-chip search is to drive SEARCH and the trial code; the comment at SEARCH in the top level says what the tie does until then.
     - offset_trimmed through the macro's own search, and ctrl_bench (the trim SAR is not built yet)
   * - DR24
     - Start from the operating point with BIAS at 8.0 V: the pump's restore devices see 6.29 V gate-source at tt in the first cycles, and a chain resting while BIAS is held higher starts from a wider spacing still.
     - misses vgs_m10, vgs_m40, vgs_m60
     - Bound every pump device's gate-source voltage for any rest state of the chain.
     - vgs_m10, vgs_m40, vgs_m60; pump_unit started from rest at BIAS 8.0 and 10.5 V and from every node at VDD3
   * - DR25
     - The raw offset spreads with a sigma of 7.0 mV at ff_hot against 2.0 mV at tt over the same 20 samples, which uses up the fused-code budget of DR12.
     - likely misses trim_fused
     - Cause found and mended in the comparator core (see the design failures), with the preamplifier gain printed at each corner.
     - offset_untrimmed (printed) and trim_fused over 20 samples at every corner; preamp_gain of trim_dac
   * - DR26
     - trim_dac and trim_search load IBO with a PMOS diode to VDD, while on chip bias_gen sources IBO into ovp's NMOS diode.
     - bench fidelity
     - Both benches load IBO with ovp's NMOS diode.
     - trim_dac and trim_search as rerun
   * - DR27
     - loop_m40 at tt: a dfrtn_1 of loop_ctrl drops its stored 1 while CLK is steady, in 300 to 350 ps time steps through the DEC edge, and the pump enables leave the cycle model for 35 cycles. The kit's cell netlists have no junction areas, so a storage node holds about 3 fC, under the simulator's default charge tolerance.
     - corrupts whole-circuit figures at random
     - Gear integration in every bench that runs the cells (loop, loop_open, power_down), because areas written into the mapped netlist never reach a run.
     - ctrl_m10, ctrl_m40, ctrl_m60, ctrl_open and ctrl_pd (ctrl_mismatch_cycles at most 0) at every corner
   * - DR28
     - tt, a code step of 16 LSB: the preamplifier outputs settle with about 5.7 ns, so a search that reads each bit on the next rising edge misjudges its upper bits by up to 2.8 LSB.
     - misses offset_trimmed on silicon
     - trim_sar holds each trial for three falling edges and reads the decision taken 50 ns after the code changed; the search is simulated bit after bit in one transient on the extracted core.
     - ctrl_bench (an early-read variant and the planted fault sar_early_read must fail); offset_trimmed and trim_fused through the SAR
   * - DR29
     - Selecting the SAR's code whenever TEST is high leaves a tester no way to measure the fused TRIM code through TP, TN and DOUT.
     - fused part untestable
     - davgate_ctrl selects the SAR's code only while the synchronised SAR_GO is high, and SEARCH is high only while the search runs.
     - ctrl_bench (selection and SEARCH against SAR_GO and TEST); trim_fused with the code on TRIM and SAR_GO low
   * - DR30
     - power_down prints the thick-oxide stress figures, but no row judges them.
     - stress unseen
     - Project rows on power_down's drain-source, drain-bulk and gate-source figures with the specification's limits.
     - pd_vds, pd_vdb and pd_vgs at every corner
   * - DR31
     - The tester procedure read new TRIM codes after 30 ns, a schematic figure, while the drawn core settles with about 17 ns.
     - misread trip points
     - The datasheet asks for 120 ns, from the drawn core.
     - datasheet section 10 (no run)

2 Cases found sound
===================

The passes found no fault in the Kelvin connection of the ladder, in start-up from 8.0 V within 80 cycles, in the first-trip overshoot, in the pump headroom at ss_cold, in the reverse voltage on the pump diodes, in the loop timing, in the ripple at M = 40, in the limit-cycle mean, in the current at tt, in the flat trim LSB, or in A2 settling.
