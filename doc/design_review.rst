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
     - Rows fold_gate_resistance and fold_end_resistance_spread from ``benches/fold.sp`` at every corner (the spread is missed at ss_cold, pending); rows dnl (linearity at every corner in both modes, met in fast mode, see ``signoff/pending`` for low-power mode) and model_agreement (measured at tt so far, see ``signoff/pending``).
   * - R2
     - A two-pair magnitude comparator is fully steered at 141 mV per pair, so tail mismatch moves the 45 degree edge by up to 0.9 LSB.
     - serious
     - Two equal resistors subtract before the decision; a standard comparator cell decides at zero input.
     - Subtraction pair in ``ip/fold.sp``; rotate rows (met at every corner in CI); dnl at every corner (linearity, met in fast mode at every corner).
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
     - Row comparator_swing from ``benches/comparator.sp`` at every corner in both modes (met, at least 99.997% of the supply).
   * - R7
     - Gain-network noise of 0.34 mV rms at 1 MHz with 20 kOhm input resistance.
     - moderate
     - Rin = 9 kOhm and Rf = 100 kOhm.
     - Bench ``noise`` with rows noise_fast_hot and noise_all_corners (stretch): 0.559 mV rms at ff_hot in fast mode against 0.5 mV, pending; the amplifier's own input noise, which the fix left out, dominates.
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
     - Rows phase_margin_differential (met, 66.96 degrees worst); inl (linearity, met in fast mode at every corner, 0.309 LSB worst).
   * - R11
     - A sensor at rest just past a sign edge: the kick drives the sign comparator back across its own hysteresis, the latch takes it, and the code toggles between 63 and 0 for ever.
     - serious
     - Every comparator has a ``hys`` input and no internal latch; the octant comparators take it from their held bit.
     - Wiring in ``ip/roctan.sp`` (exists); bench ``standstill`` and its row standstill_extra_changes at every corner (exist).
   * - R12
     - The subtraction pair's current adds to the kick; with Ro = 0.8 kOhm the settled margin after a sign fold is only 1.3 noise sigmas.
     - serious
     - The kick books both currents; margin of four noise sigmas through a low Ro (R19).
     - Standstill at bridge_mv = 30 with a seeded dither sized from the ``.noise`` estimate at the sign comparator inputs (0.47 mV rms low-power, 0.56 mV rms fast); met at tt and ff_hot in both modes, no value at ss_cold (pending).
   * - R13
     - A hold of three time constants plus one comparator delay ends before S recrosses the threshold.
     - serious
     - Hold = tau ln(K / (m/2)) plus the comparator delay at m/2, sized in the worse mode.
     - Hold printed by ``benches/fold.sp`` (exists); standstill in low-power mode at every corner (exists); standstill in fast mode (not run).
   * - R14
     - Hysteresis of I_h / gm rises 1.7 times over temperature and 1.5 times with the mode, so a 2 to 3 mV window cannot hold.
     - serious
     - Floor 2 mV at ss_cold low-power, up to 5 mV at ff_hot fast accepted.
     - ``benches/comparator.sp`` at the three corners (exists); rows dnl (linearity, met in fast mode at every corner).
   * - R15
     - A standstill bench with fixed stop points can miss the case and costs 145 CPU minutes a corner.
     - serious
     - The bench's sensor creeps to the first code change, stops, then steps three times by 0.25 mV of S; no value unless the edge was crossed.
     - Bench ``standstill`` (exists): it prints no value unless the first change after settling is the sign edge from 63 to 0 and the sensor then rests for four holds.
   * - R16
     - The sign comparators trip at h_s - D/2 while the others trip at h, so the sign-edge codes move by 0.07 LSB at 150 mV.
     - moderate
     - Booked; R20 replaced the separate sign hysteresis by a low Ro.
     - Rows dnl (linearity, met in fast mode at every corner) and model_agreement (measured at tt so far, see ``signoff/pending``).
   * - R17
     - PMOS input pairs at half a supply starve at ss_cold.
     - serious
     - NMOS input pairs with PMOS loads in the amplifiers and comparators.
     - ``benches/ota.sp`` and ``benches/comparator.sp`` at ss_cold (exist).
   * - R18
     - Minimum-length fold gates reach 2.5 to 5.6 kOhm at mid-rail at ss_cold.
     - serious
     - Gate NMOS at 0.5 um (20/0.5 with a 20/0.13 PMOS).
     - Rows fold_gate_resistance (met, 0.794 kOhm worst at ss_cold) and fold_end_resistance_spread (missed at ss_cold, 1.31 kOhm, pending) from ``benches/fold.sp`` at every corner.
   * - R19
     - A plain first stage gains about 55, so Ro is 1.9 kOhm and the static kick eats the settled margin.
     - serious
     - Folded-cascode first stage, A1 gm2 of at least 45 mS for Ro under 0.25 kOhm.
     - Row amplifier_output_resistance from ``benches/ota.sp`` at every corner in both modes (met, 123 Ohm worst); missed at the crossing corner ss, 1.14 V, 125 C in fast mode (673 Ohm, listed in ``signoff/pending``), see the failure notes.
   * - R20
     - A larger sign-pair hysteresis grows with gm/I while D does not, so the sign edges lag 0.38 LSB at ff_hot fast.
     - serious
     - One hysteresis current in all ten comparators, with a low Ro.
     - Rows dnl at ff_hot (met in fast mode, 0.103 LSB; no value in low-power mode, pending).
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

The first cut was then read as a whole, and the plan was revised for the corners, mismatch and the drawn core. The revision went to one more reviewer with the specification, the plan, this table and the first cut. Each finding was checked against the netlists or the sign-off command's manual.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The main figure was not measured in CI. A 1 kHz turn took about 18 CPU minutes, held by the clock and a failing operating point, so linearity ran outside sign-off at tt only.
     - serious
     - The linearity turn has no clock: the buffered comparator outputs are recorded and the encoder RTL forms the code in Icarus. Every turn starts with ``uic``.
     - Bench ``linearity`` in ``signoff/roctan.toml`` with rows dnl, inl and dnl_low_power_stretch at every corner, both modes, four samples (exists); pytest cases of the replay.
   * - R24
     - The start-up figure compared the final current with the typical design value, which a constant-gm bias misses at the corners by design, and a reference from the run's own end state can be the dead state.
     - serious
     - A second copy of the bias in the deck, started from gate voltages written in the deck with its kick held low, is the reference (0.5 to 2 times the design value, final current within 5%).
     - Row bias_startup at every corner (met, 9.64 us worst at tt, ``signoff sim signoff/roctan.toml startup``, schematic); fault dead_startup (caught at ss_cold, R34).
   * - R25
     - The CMFB sense ended on the amplifier's own outputs, so the common-mode margin came from a closed-loop formula that read 2 to 9 degrees high.
     - serious
     - Sense resistors end on ``senp`` and ``senn``, joined to the outputs by the top, and the loop bench breaks outside them and drives the break in phase.
     - Row phase_margin_common_mode at every corner in both modes (met, 75.9 degrees worst).
   * - R26
     - The amplifier offset was 0.76 mV against 0.3 mV, about 0.4 LSB of INL at one sigma.
     - serious
     - Folding sources and sinks at low gm/ID with larger area, a larger pair.
     - Row amplifier_offset, 30 samples at tt (met, 0.244 mV sigma in low-power mode).
   * - R27
     - The side decks ran only through a configuration outside the project, so the block figures had no source.
     - moderate
     - Every side deck is a bench of ``signoff/roctan.toml``.
     - Benches bias, ota, comparator, fold, ladder and noise with rows of our own at every corner (exist).
   * - R28
     - The standstill row gave no value at ff_hot and fast mode was never run.
     - serious
     - The row runs in both modes at every corner, with the numerics of the turns.
     - Row standstill_extra_changes, both modes, every corner (met, 0 changes; the deck starts from a nodeset of the state at rest).
   * - R29
     - Feeding the model each comparator's own trip voltage returns the turn's angles, so the agreement figure tests nothing.
     - serious
     - Only the amplifier gains and offsets and the tap ratios are measured in place; comparator figures come from the block runs.
     - Row model_agreement, met in every sample at every corner in both modes (0.0639 LSB worst, ss_cold, low-power, model against extracted transistors, clean-clone CI run of commit d25d7de). Case in ``tests/test_agreement.py``: one comparator offset moved by one LSB of tap voltage reads 0.345 LSB.
   * - R30
     - With ``uic`` the bias takes up to 7 us to start, longer than the 2.5 us settle of the fast rotate turn, and the CPU budget left out the faults.
     - serious
     - Turns settle 15 us (rotate, fast), 20 us (linearity, fast) or 50 us (low-power) before the recorded turn. ``.ic`` presets had no effect under ``uic`` on the kit's transistors, so the bias starts from its own start-up inside that time. Faults aim at short rows.
     - Rows function_typical_fast and codes_in_order_fast; CPU figures in the README.
   * - R31
     - The core configuration needed a locked limits file of its own name, and the Makefile stopped at the first failing configuration.
     - serious
     - ``signoff/core.limits.toml`` is copied from the lock; the Makefile runs every configuration and fails at the end.
     - ``signoff lock`` (passes); ``signoff run signoff/core.toml`` (drawn core: DRC, LVS, extraction, row trip_error and the layout fault tap_on_neighbour, SIGNOFF PASS).

The core was then drawn and put into the converter, where the fast turn lost code order on the extracted core. A reading of the netlists, the extraction and a short run of the core at the rotation slew gave the next findings, and the revised plan went to one reviewer with the landed project. Each finding was checked against the netlists, the kit's models or the sign-off command's manual. The figures in the last column name their run, and say schematic or extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - Each string is a 200 kOhm line loaded at seven taps, and an 80 um pair into high-impedance loads presented about 1.4 pF at its trip point. The fine comparators lagged 128 to 307 ns at the 100 kHz slew (extracted core, tt), a spread of 1.15 LSB, while the octant comparators lagged far less, so code 7 and its mirror images vanished at the magnitude edges.
     - serious
     - NMOS cascodes on the pair's drains, biased from a level-shift diode on the tail that carries the unit the hysteresis diode used to burn. An input now presents 0.40 pF in low-power mode and 0.58 pF in fast mode at its trip point (schematic). The plan's 0.25 pF is not met, because a pair that meets the 0.6 mV offset row presents at least 0.5 pF in this kit (failure notes). Lifting every tap to the slowest with series rppd met the spread row on the schematic core (0.139 LSB) but made the turn's first transition after each octant edge 0.8 LSB late, and a pair of 100 um2 a side read 0.447 LSB and 0.73 mV of offset, so neither was kept.
     - Row lag_spread of ``signoff/core.toml`` (0.665 LSB at tt in fast mode against 0.4, extracted, pending; met in low-power mode). Rows codes_in_order_fast and transition_error_fast on the drawn cells (``signoff sim signoff/roctan.toml rotate --corner tt``, extracted: 64 codes, 0.468 LSB). Row comparator_offset (0.50 mV over 30 samples, schematic).
   * - R33
     - The octant comparators were simulated from the schematic while the fine comparators were drawn, and the drawn comparator read 114.6 to 124.3 ns and lost its hysteresis at ss_cold in low-power mode, because its load nodes ran long tracks across the preamplifier.
     - serious
     - One compact drawn comparator for all ten (``layout/comparator.py``), placed from chosen coordinates with explicit paths: the common-centroid pair in the middle, cascodes, loads and output stage around it, 38 extracted devices against 69. In the core each comparator sits beside its own tap gap. ``core`` and ``comparator`` both carry their layout keys in ``signoff/roctan.toml``.
     - ``signoff run signoff/comparator.toml`` (DRC 0, LVS match, row comparator_delay 97.5, 100.0 and 110.2 ns at tt, ss_cold and ff_hot, extracted, SIGNOFF PASS). Hysteresis of the drawn comparator 2.29 mV at ss_cold in low-power mode (``signoff sim signoff/comparator.toml comparator``, extracted).
   * - R34
     - The dead_startup fault was a listed miss. A bias that never reaches its reference gave no figure, which sign-off counts as an error and not a catch, so the start-up row could not show the fault it exists for.
     - moderate
     - Where the reference copy is valid (0.5 to 2 times the design current) but the main copy is still more than 5% off it at the end of the record, the figure is the record's length after the supply edge, a lower bound on a settle time that did not happen. A record without a valid reference, or a short or garbled one, still gives no value. The start-up bench has ``minutes = 3``, because the patched runs at ss_cold take 93 to 145 s.
     - Fault dead_startup (``signoff sim signoff/roctan.toml startup --corner ss_cold`` on a patched copy, schematic): settle_us reads 320.05 us after the 1 us ramp and 370 us after the 1 ms ramp in both modes, against 100 us. At tt (86.6 us) and ff_hot (10.2 us) the patched core still starts from leakage. Cases in ``tests/test_settle.py`` for both rules.
   * - R35
     - Two of four low-power linearity samples at ss_cold stopped with "timestep too small" on the core's schematic, so DNL and INL went unmeasured in half the samples at the corner with the least margin.
     - serious
     - No change was aimed at the stop. With the drawn cells extracted, the cascoded comparator and the 30 minute limit of the linearity bench, every sample ran to its end. The cause of the earlier stops was not found.
     - Rows dnl and inl at ss_cold in low-power mode, 4 samples each, in the clean-clone CI runs of commits 680666f and d25d7de (README).
   * - R36
     - CI took 54 minutes on the core's schematic, and the extracted core doubled a low-power turn.
     - serious
     - Fewer extracted devices (38 a comparator against 69, so 266 MOS in the core against 483), a smaller core, and each bench's ``minutes`` about twice its run at tt. The rppd bodies that Magic extracts as nets of their own are noted in the tool notes. Looser tolerances, the trapezoidal method, a clock-free rotate turn and a start from the operating point were tried and not kept (failure note "CI over its 60 minute aim").
     - Not closed: CI takes 80 to 85 minutes against the aim of 60, which stands as ci-time in the pending list. The README gives the wall and CPU time of the clean-clone runs.
   * - R37
     - In low-power mode at ss_cold one transition of the second octant erred by 1.112 LSB on the drawn cells (0.875 LSB on the core's schematic), against -0.04 LSB at the same transitions of the other odd octants.
     - moderate
     - The waveforms showed an unsettled start, not a fault of the converter. The rotate turn was recorded from 15 us, and at ss_cold the channel amplifiers' output common mode settles only after about 25 us in low-power mode, so the first pass of transition 9 came late inside the record. The low-power turn now settles 50 us before its record, as the linearity turn does.
     - Row transition_error_low on the drawn cells (``signoff sim signoff/roctan.toml rotate --corner CORNER --at fast=0 --at rotation_hz=10000 --at bridge_mv=20``, extracted): 0.172 LSB at ss_cold, 0.044 LSB at tt, 0.060 LSB at ff_hot.
   * - R38
     - At 0.25 pF the fine taps lag 23 to 57 ns while a single 50 kOhm source gives an octant comparator 12.5 ns, and the sign comparators see a steeper slope, so they would lead by about 0.3 LSB.
     - serious
     - Series rppd ahead of each octant input, sized from the fine comparators' mean Elmore resistance (189 kOhm). Matched exactly, the first fine transition of each octant came 0.6 LSB late (the taps had not settled on the new fold), so the octant comparators are 54 kOhm short of the mean and lead by 0.2 LSB in fast mode. The sign comparators get 10 kOhm more for their steeper slope.
     - Rows transition_error_fast and transition_error_low on the drawn cells (0.468 and 0.044 LSB at tt, ``signoff sim signoff/roctan.toml rotate``, extracted).
   * - R39
     - The comparator's configuration would have included the core's locked file, which fails the lock check of a configuration of another name.
     - serious
     - ``signoff/comparator.limits.toml`` is copied from the lock and included by ``signoff/comparator.toml``.
     - ``signoff lock`` (LOCK PASS); ``signoff run signoff/comparator.toml``.
   * - R40
     - Stepping ``fast`` from 0 to vdd after the bias had settled, the 72 switched fingers' gates, parked at vdd, shared their charge with the mirror gate. The bias fell to 11 nA at tt and 32 fA at ss_cold and settled after 6.15 us at tt, 6.51 us at ss_cold and 5.60 us at ff_hot, while no bench stepped the pin in operation.
     - moderate
     - The fingers stay on pgate and are switched in their drain path by a PMOS per output, driven from the existing inverter. A PMOS capacitor on pgate, driven from a buffered copy of the pin, takes back the charge of the fingers' channels (4.4 us at ss_cold without it). The start-up bench steps the pin to the other mode and back after the bias has settled, with its reference copy stepped the same way, and judges each step by the settle measure. settle_us is still judged on the window before the first step.
     - Row bias_mode_step of our own at every corner, both start modes, both ramps (``signoff sim signoff/roctan.toml startup``, schematic): 0.027 us at tt, 0.874 us at ss_cold, 0.023 us at ff_hot, against 5 us.
   * - R41
     - The converter drew 76.3 uA at tt in low-power mode against 80, and a cascode biased from a branch in each comparator would add about 5 uA.
     - moderate
     - The cascode runs on the pair's own current, and its gate diode takes the unit that the hysteresis diode used to burn. The hysteresis current now comes from the comparator's bias diode through a 1.5/32 um sink.
     - Rows supply_current_low (76.8 uA at tt, ``signoff sim signoff/roctan.toml rotate``, extracted) and comparator_current_low (3.94 uA at tt, schematic).
   * - R42
     - With the extracted core doubling the turns, CI would come to about 98 minutes, and the linearity bench's 20 minutes would likely time out at ss_cold.
     - moderate
     - Fewer extracted devices, the extracted turns measured at tt before the budget was set (rotate 10.8 CPU min fast and 8.6 low-power), and the linearity bench's ``minutes`` raised to 30.
     - Every linearity turn has run to its end in the clean-clone CI runs since, inside its 30 minutes. The whole run stays over its 60 minute aim (ci-time in the pending list).
   * - R55
     - Driven as a chip's clock, 0 to 1.2 V through 100 Ohm, the clk pin met ngspice's automatic bridge, whose thresholds it never reaches, so the code stayed 0. The benches had driven clk digitally.
     - serious
     - clk passes the mid-rail bridge of rst_n, and the benches drive it through 100 Ohm with 0.2 ns edges.
     - Row encoder_pin_read of our own (``benches/encoder_pins.sp``), 0 at every corner.
   * - R56
     - The supply rows left out the encoder's logic, a model drawing nothing. Its routed netlist on the kit's cells drew 71.9 uA at 100 MHz and 7.2 uA at 10 MHz, giving 353 and 84 uA at tt.
     - moderate
     - The clock runs at 50 MHz in fast mode and 2.5 MHz in low-power mode, and the supply rows add the netlist's current.
     - Rows supply_current_fast and supply_current_low (rotate at tt with ``benches/encoder_supply.sp``): 317.7 and 78.5 uA.
   * - R57
     - Loaded by the converter, amplifier C held 54.7 deg at ff_hot in fast mode, where the fold routes it to f1.
     - moderate
     - Nulling resistors 35 kOhm; the linearity deck shunts nodes with 1 TOhm.
     - Loop bench inside the converter: 61.0 deg.
