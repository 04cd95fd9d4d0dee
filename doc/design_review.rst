Design review
=============

The plan was reviewed before design work in three rounds by reviewers who saw only the requirements and the plan. Each finding below was shown with a concrete failing case and fixed in the plan before circuits were drawn. The last column names the test or run that covers the finding and says whether that run exists yet. Runs named as existing are the ones in ``signoff/roctan.toml`` or a block's own deck under ``benches/``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two fold gates and the amplifier output add about 4 kOhm at each string end at ss_cold, which moves tap 1 by 0.19 LSB and widens the eight octant-edge codes.
     - serious
     - End segments shortened by the nominal series resistance (0.6 kOhm), gates sized so that it moves less than 0.6 kOhm.
     - ``benches/fold.sp`` prints the gate resistance at mid-rail and 150 mV either side (exists, tt only); rows dnl (linearity runs outside CI, tt only so far) and model_agreement (model not built yet).
   * - R2
     - A two-pair magnitude comparator is fully steered at 141 mV per pair, so tail mismatch moves the 45 degree edge by up to 0.9 LSB.
     - serious
     - Two equal resistors subtract before the decision; a standard comparator cell decides at zero input.
     - Subtraction pair in ``ip/fold.sp``; rotate rows (met at every corner in CI); dnl at every corner (linearity runs outside CI, tt only so far).
   * - R3
     - The string current reverses in the amplifier output at a sign edge and kicks S back across the threshold, so the fold chatters.
     - serious
     - A lockout latch holds each octant decision for the kick recovery, with a bias-starved delay that scales with the mode.
     - ``benches/fold.sp`` prints the hold in both modes (exists); rows codes_in_order_fast and codes_in_order_low (met at every corner in CI); row codes_in_order_low_300mv at ss_cold, low-power, 300 mV (met in CI).
   * - R4
     - Unwrapped transition angles read 63 LSB of error on a perfect converter with a common lag of 2 LSB.
     - serious
     - e_k wrapped into (-32, 32], common delay removed as a circular mean.
     - pytest cases ``stream_lag_2lsb`` and ``stream_lead_0p3lsb`` (exist).
   * - R5
     - A settle time taken against the current's own final value passes a dead bias and a short record.
     - serious
     - No value unless the final current lies within 30% of its design value and the record runs 200 us past the supply's 95% point.
     - Row bias_startup (exists); pytest cases for a dead bias, a short record and a garbled file (exist).
   * - R6
     - A plain inverter after a cross-coupled Schmitt load never toggles.
     - serious
     - A differential-to-single-ended stage ahead of the inverter; the hysteresis is now set by the ``hys`` input (R11).
     - ``benches/comparator.sp`` prints both output levels (exists, tt).
   * - R7
     - Gain-network noise of 0.34 mV rms at 1 MHz with 20 kOhm input resistance.
     - moderate
     - Rin = 9 kOhm and Rf = 100 kOhm.
     - ``.noise`` estimate at each comparator input (not built yet).
   * - R8
     - The yield row needs all twelve populations at 196 of 200, which a 3.5 sigma budget misses.
     - serious
     - Static budget set at 150 mV and 0.95 amplitude for 3.9 sigma per code.
     - Row model_dnl_yield (model not built yet).
   * - R9
     - 42 whole-converter runs at 5 CPU minutes exceed the CI budget.
     - moderate
     - Agreement figure taken from the linearity runs; rotate clocks at 1000 x rotation_hz.
     - CPU time in the README (recorded for one turn).
   * - R10
     - 250 um2 amplifier input devices give 0.2 mV only for the pair, and a larger pair costs phase margin.
     - moderate
     - Offset budget 0.3 mV including loads; input pole booked in the phase margin.
     - Rows phase_margin_differential (met in CI); inl (linearity runs outside CI, tt only so far).
   * - R11
     - A sensor at rest just past a sign edge: the kick drives the sign comparator back across its own hysteresis, the latch takes it, and the code toggles between 63 and 0 for ever.
     - serious
     - Every comparator has a ``hys`` input and no internal latch; the octant comparators take it from their held bit.
     - Wiring in ``ip/roctan.sp`` (exists); bench ``standstill`` and its row standstill_extra_changes at every corner (exist).
   * - R12
     - The subtraction pair's current adds to the kick; with Ro = 0.8 kOhm the settled margin after a sign fold is only 1.3 noise sigmas.
     - serious
     - The kick books both currents; margin of four noise sigmas through a low Ro (R19).
     - Standstill at bridge_mv = 30 with a seeded dither (exists; the dither is sized from the plan's noise budget, not yet from a ``.noise`` run).
   * - R13
     - A hold of three time constants plus one comparator delay ends before S recrosses the threshold.
     - serious
     - Hold = tau ln(K / (m/2)) plus the comparator delay at m/2, sized in the worse mode.
     - Hold printed by ``benches/fold.sp`` (exists); standstill in low-power mode at every corner (exists); standstill in fast mode (not run).
   * - R14
     - Hysteresis of I_h / gm rises 1.7 times over temperature and 1.5 times with the mode, so a 2 to 3 mV window cannot hold.
     - serious
     - Floor 2 mV at ss_cold low-power, up to 5 mV at ff_hot fast accepted.
     - ``benches/comparator.sp`` at the three corners (exists); rows dnl (linearity runs outside CI, tt only so far).
   * - R15
     - A standstill bench with fixed stop points can miss the case and costs 145 CPU minutes a corner.
     - serious
     - The bench's sensor creeps to the first code change, stops, then steps three times by 0.25 mV of S; no value unless the edge was crossed.
     - Bench ``standstill`` (exists): it prints no value unless the first change after settling is the sign edge from 63 to 0 and the sensor then rests for four holds.
   * - R16
     - The sign comparators trip at h_s - D/2 while the others trip at h, so the sign-edge codes move by 0.07 LSB at 150 mV.
     - moderate
     - Booked; R20 replaced the separate sign hysteresis by a low Ro.
     - Rows dnl (linearity runs outside CI, tt only so far) and model_agreement (model not built yet).
   * - R17
     - PMOS input pairs at half a supply starve at ss_cold.
     - serious
     - NMOS input pairs with PMOS loads in the amplifiers and comparators.
     - ``benches/ota.sp`` and ``benches/comparator.sp`` at ss_cold (exist).
   * - R18
     - Minimum-length fold gates reach 2.5 to 5.6 kOhm at mid-rail at ss_cold.
     - serious
     - Gate NMOS at 0.5 um (20/0.5 with a 20/0.13 PMOS).
     - Gate resistance in ``benches/fold.sp`` (exists, tt only).
   * - R19
     - A plain first stage gains about 55, so Ro is 1.9 kOhm and the static kick eats the settled margin.
     - serious
     - Folded-cascode first stage, A1 gm2 of at least 45 mS for Ro under 0.25 kOhm.
     - ``benches/ota.sp`` prints ro_ohm (exists); it is met at tt and ss_cold and missed at ff_hot (about 0.5 kOhm), see the failure notes.
   * - R20
     - A larger sign-pair hysteresis grows with gm/I while D does not, so the sign edges lag 0.38 LSB at ff_hot fast.
     - serious
     - One hysteresis current in all ten comparators, with a low Ro.
     - Rows dnl at ff_hot (linearity not run there yet).
   * - R21
     - The magnitude comparator is driven from 136 kOhm and lags 70 to 165 ns.
     - moderate
     - Subtraction resistors of two 100 kOhm halves, a 50 kOhm source like tap 7.
     - Row transition_error_fast (met at every corner in CI, 0.72 LSB worst).
   * - R22
     - An NMOS finger switched off by the mode pin still leaks 3 to 40% at ff_hot.
     - minor
     - The mode switches PMOS fingers in the bias distribution.
     - ``benches/bias.sp`` in both modes at ff_hot (run once, ratio 3.97 to 3.99).
   * - S1
     - Low-power mode, hysteresis of 2.5 mV, the sensor stops as S reaches +2.5 mV. The fold kicks S by -19 mV, the comparator flips back, and after the hold it needs more than +2.5 mV to return, so the fold toggles between 63 and 0. Rotating benches pass because S moves on during the hold.
     - serious
     - Same fix as R11 and R13: the sign comparators' hysteresis follows the held bit, and the hold outlasts the kick recovery plus the comparator delay. A low-power standstill run inside the hysteresis band at a sign edge covers it.
     - Wiring in ``ip/roctan.sp`` (exists); bench ``standstill`` with the row standstill_extra_changes at every corner (exists).
