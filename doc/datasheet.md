# Roctan datasheet

Roctan converts the sine and cosine outputs of an AMR bridge sensor into a 6-bit absolute angle, 64 codes per electrical period, so one LSB is 5.625 degrees. It runs from 1.14 to 1.32 V over -40 to 125 C on IHP SG13G2, and its code does not depend on the signal amplitude. The conversion is continuous in time up to the encoder. Two fully differential channel amplifiers lift the bridge signals by 10, a transmission-gate fold maps them into the first octant, and two nonlinear rppd strings with seven fine comparators resolve the angle inside the octant as a ratio. Three octant comparators (sign of S, sign of C and the larger magnitude) steer the fold through lockout latches, and a clocked encoder registers the code. A beta-multiplier bias feeds every analog block, and the `fast` pin scales every bias current by four.

The core (both strings and the seven fine comparators) and the comparator are drawn. Every converter figure below comes from simulations in which both are extracted (C only) and the other blocks are schematics, unless the table says otherwise.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.32 V |
| sinp, sinn | analog in | sine bridge, 20 mV peak differential nominal (200 mV at the amplifier outputs), 1 kOhm source a side |
| cosp, cosn | analog in | cosine bridge, as the sine bridge |
| vcm | analog in | mid-rail reference, feeds gates only (a resistive divider of vdd in the benches) |
| fast | digital in | high: fast mode, low: low-power mode |
| clk | digital in | encoder clock, 50 MHz in fast mode and 2.5 MHz in low-power mode, read at one threshold at mid-rail |
| rst_n | digital in | asynchronous active-low reset of the encoder, held low over one clock edge, read at one threshold at mid-rail |
| code[5:0] | digital out | angle code, three clocks of latency (two synchroniser stages and the output register) |

## Conversion

With S = 10 (sinp - sinn) and C = 10 (cosp - cosn) at the amplifier outputs and phi = atan2(S, C), code k is shown for phi from k x 5.625 to (k + 1) x 5.625 degrees. The octant follows from the held bits s (S > 0), c (C > 0) and m (|S| > |C|):

| s c m | 110 | 111 | 101 | 100 | 000 | 001 | 011 | 010 |
|---|---|---|---|---|---|---|---|---|
| octant | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |

The fold routes the smaller magnitude to f1 and the larger to f2, and fine comparator k trips where f1 / (f1 + f2) passes the ratio of its tap pair, which the strings place at k x 5.625 degrees inside the octant. With t fine comparators tripped (after a majority bubble fix over neighbours), the code is 8 x octant + t in even octants and 8 x octant + 7 - t in odd ones, which keeps the code rising through every octant edge.

Each octant decision is held by a lockout latch for longer than the amplifiers' recovery from the kick that the fold gives at a sign edge. The held bits also set the hysteresis of their own comparators, so a sensor at rest next to a sign edge does not toggle the fold.

## Modes

| | low-power | fast |
|---|---|---|
| bias unit current, design | 0.5 uA | 2 uA |
| rotation rate of the specification | 10 kHz | 100 kHz |
| encoder clock | 2.5 MHz | 50 MHz |

The supply current and the block figures of each mode are given below. The mode pin may be changed while the converter runs, and the bias settles after a step in either direction within the limit of row bias_mode_step. Around the step the code leads or trails the angle by a few LSB until the other mode's lag has taken over, so a turn that spans a step is not a linearity measurement.

## Specification

Each row below is judged at every corner that it names (tt at 1.2 V and 27 C, ss_cold at 1.14 V and -40 C, ff_hot at 1.32 V and 125 C, with the passives at their matching corners), and the worst value is given with the point where it occurred. Rows from the locked specification come first, then the rows of our own (marked own) from `signoff/roctan.toml`, `signoff/core.toml` and `signoff/comparator.toml`.

The figures are those of the clean-clone CI run of commit 0352896 (`.ci/run`, `signoff run` on every configuration, drawn cells extracted, the encoder clocked at 50 MHz in fast mode and 2.5 MHz in low-power mode). The table is the output of `python3 doc/datasheet_rows.py` on that run's report.json files, with the figures of the two stretch rows taken from the run's summary notes. The run column names the bench and what it simulated: "extracted" means the drawn core and comparator extracted with the other blocks from their schematics, "schematic" means no drawn cell is in the bench, and "model" means the behavioural model fed by block runs (comparator extracted).

| row | limit | worst | at | run | status |
|---|---|---|---|---|---|
| function_typical_fast | at least 64 codes | 64 codes | tt, fast | rotate, extracted | met |
| function_typical_low | at least 64 codes | 64 codes | tt, low-power | rotate, extracted | met |
| codes_in_order_fast | at least 64 codes | 64 codes | tt, fast | rotate, extracted | met |
| codes_in_order_low | at least 64 codes | 64 codes | tt, low-power | rotate, extracted | met |
| transition_error_fast | at most 1 LSB | 0.559 LSB | ff_hot, fast | rotate, extracted | met |
| transition_error_low | at most 1 LSB | 0.2355 LSB | ss_cold, low-power | rotate, extracted | met |
| supply_current_fast | at most 350 uA | 317.6 uA | tt, fast | rotate, extracted | met |
| supply_current_low | at most 80 uA | 78.46 uA | tt, low-power | rotate, extracted | met |
| dnl | at most 0.5 LSB | 0.1264 LSB | tt, low-power, sample 4 | linearity, extracted | met |
| inl | at most 1 LSB | 0.3864 LSB | ss_cold, low-power, sample 2 | linearity, extracted | met |
| dnl_low_power_stretch | at most 0.25 LSB | 0.1264 LSB | tt, low-power, sample 4 | linearity, extracted | met (stretch) |
| phase_margin_differential | at least 55 deg | 61.02 deg | ff_hot, fast | loop, extracted | met |
| phase_margin_common_mode | at least 55 deg | 78.05 deg | ff_hot, fast | loop, extracted | met |
| bias_startup | at most 100 us | 9.642 us | tt, fast, ramp_us 1 | startup, schematic | met |
| model_dnl_yield | at least 98 % | 100 % | tt, low-power, sample 1 | model | met |
| model_agreement | at most 0.15 LSB | 0.06424 LSB | ss_cold, low-power, sample 4 | linearity, model against extracted | met |
| encoder_bench | at most 0 checks | 0 checks | tt | RTL | met |
| encoder_reset | at most 0 bits | 0 bits | tt | RTL | met |
| encoder_route | at most 0 violations | 0 violations | tt | encoder flow | met |
| encoder_setup_slack | at least 0 ns | 4.713 ns | tt | encoder flow | met |
| encoder_hold_slack | at least 0 ns | 0.1061 ns | tt | encoder flow | met |
| phase_margin_lumped (own) | at least 55 deg | 75.2891 deg | ff_hot, fast | loop_lumped, schematic | met |
| standstill_extra_changes (own) | at most 0 changes | 0 changes | tt, low-power | standstill, extracted | met |
| codes_in_order_low_300mv (own) | at least 64 codes | 64 codes | ss_cold, low-power | rotate, extracted | met |
| bias_mode_step (own) | at most 5 us | 0.874 us | ss_cold, low-power, ramp_us 1 | startup, schematic | met |
| amplifier_offset (own) | at most 0.3 mV | 0.244394 mV | tt, low-power, sigma of 30 samples | ota, schematic | met |
| amplifier_output_resistance (own) | at most 250 Ohm | 114.05 Ohm | ff_hot, low-power | ota, schematic | met |
| comparator_hysteresis (own) | 2 to 5 mV | 2.1571 mV | ss_cold, fast | comparator, extracted | met |
| comparator_offset (own) | at most 0.6 mV | 0.3020818 mV | tt, fast, sigma of 30 samples | comparator, extracted | met |
| comparator_delay_fast (own) | at most 120 ns | 110.14 ns | ff_hot, fast | comparator, extracted | met |
| comparator_swing (own) | at least 99 % | 99.9973 % | ff_hot, low-power | comparator, extracted | met |
| comparator_current_fast (own) | at most 16 uA | 14.6967 uA | tt, fast | comparator, extracted | met |
| comparator_current_low (own) | at most 4 uA | 3.94595 uA | tt, low-power | comparator, extracted | met |
| fold_routing (own) | at most 0 octants | 0 octants | tt, low-power | fold, schematic | met |
| fold_gate_resistance (own) | at most 0.8 kOhm | 0.289814 kOhm | ss_cold, low-power | fold, schematic | met |
| fold_end_resistance_spread (own) | at most 0.6 kOhm | 0.303242 kOhm | ss_cold, low-power | fold, schematic | met |
| ladder_tap_error (own) | at most 0.03 LSB | 0.0165428 LSB | ff_hot | ladder, schematic | met |
| noise_fast_hot (own) | at most 500 uV | 446.431 uV | ff_hot, fast | noise, extracted | met |
| noise_all_corners (own) | at most 500 uV | 446.431 uV | ff_hot, fast | noise, extracted | met (stretch) |
| noise_rppd_check (own) | 0.9 to 1.1 ratio | 1.00016 ratio | ff_hot, fast | noise, extracted | met |
| encoder_pin_read (own) | at most 0 codes | 0 codes | tt, clock_hz 50000000.0 | encoder_pins, schematic | met |
| core: trip_error (own) | at most 0.05 LSB | 0.0172172 LSB | ff_hot, low-power | core_trip, extracted | met |
| core: lag_spread (own) | at most 0.4 LSB | 0.674437 LSB | ss_cold, fast | core_lag, extracted | open |
| comparator: comparator_delay (own) | at most 120 ns | 110.14 ns | ff_hot, fast | comparator, extracted | met |

The core and the comparator have no DRC error under the kit's deck and match their schematics in LVS in the same run.

### Open items

These items stand in `signoff/pending`. Each is run and printed, and none is hidden by a looser limit.

| item | best figure | reason |
|---|---|---|
| core lag_spread, fast mode | 0.576 LSB (ff_hot), 0.665 LSB (tt) against 0.4 LSB | The fine comparators' lags at the 100 kHz slew run from 111 to 215 ns at tt along the profile of the taps' Elmore delays into 0.58 pF a comparator input. The schematic core reads 0.633 LSB, so the drawn wiring adds about 0.03 LSB. Low-power mode meets the row. |
| comparator input capacitance (own) | 0.40 pF low-power, 0.57 to 0.59 pF fast, against 0.25 pF in the plan | A weak-inversion NMOS pair that meets the 0.6 mV offset row presents at least 0.5 pF in fast mode in this kit, so the offset row was kept and the lag spread stays open. |
| sign lockout trap at ss_cold (own) | no row covers it yet | A start from zero at ss_cold with the sensor at rest at -2 degrees leaves the sign lockout's ramp at its reader's threshold and the sign bit toggling, in both modes (60 us scratch runs of the standstill deck, extracted). A ramp clamped to the rail of its next hold removed it, but stopped two low-power linearity turns at ss_cold, so it is not in the fold. |
| CI time (own) | 97.3 minutes and 627 CPU minutes on 8 cores (CI run of 0352896) against 60 | The linearity and rotate turns are most of it, and no faster start or looser tolerance that was tried kept every turn running. |

In fast mode the lag spread shows in the converter as transition error. The rotate rows, which carry that error, are met at every corner with 0.44 LSB of margin.

## Supply current

The converter has one supply, and its current is given with the encoder included. The rotate bench takes the mean current over one turn at the rate of each mode (20 mV bridges, drawn cells extracted), which feeds the analog blocks and the encoder's input buffers while the encoder runs as RTL. To that it adds the current of the encoder's routed netlist, the stock flow's CDL on the kit's cell netlists with its clock tree and hold buffers, simulated on transistors at the same corner and clock over 16 clocks that hold one code step (a turn steps the code every 15.6 clocks at 1000 clocks a turn). The specification bounds the current at tt alone, where both modes are met. The beta-multiplier bias follows T/R, so the analog current rises at ff_hot and falls at ss_cold, and the encoder's leakage at 125 C is most of its 6.9 uA at ff_hot in low-power mode.

| corner | mode | rotation (Hz) | bridge (mV peak) | clock (MHz) | converter (uA) | encoder (uA) | analog (uA) |
|---|---|---|---|---|---|---|---|
| ff_hot | fast | 100000 | 20 | 50 | 520.6 | 47.63 | 473.0 |
| ff_hot | low-power | 10000 | 20 | 2.5 | 135.7 | 6.90 | 128.8 |
| ss_cold | fast | 100000 | 20 | 50 | 215.8 | 33.91 | 181.9 |
| ss_cold | low-power | 10000 | 20 | 2.5 | 51.2 | 1.70 | 49.5 |
| ss_cold | low-power | 10000 | 30 | 2.5 | 51.4 | 1.70 | 49.7 |
| tt | fast | 100000 | 20 | 50 | 317.6 | 36.33 | 281.3 |
| tt | low-power | 10000 | 20 | 2.5 | 78.5 | 1.84 | 76.6 |

The table comes from the rotate runs of the clean-clone CI run of commit 0352896, printed by `python3 doc/datasheet_rows.py --supply FOLDER ...` from the rotate runs under the given folders.

The clock sets the encoder's current almost alone. At tt the encoder draws 73.1 uA at 100 MHz and 7.33 uA at 10 MHz, so each mode runs at a clock that leaves the analog blocks their current:

| budget at tt | low-power (uA) | fast (uA) |
|---|---|---|
| analog turn (amplifiers, comparators, bias, fold, encoder input buffers) | 76.6 | 281.3 |
| of which the two channel amplifiers (ota bench) | 36.6 | 135.6 |
| of which the ten comparators (comparator bench, extracted) | 39.5 | 147.0 |
| encoder logic at 2.5 and 50 MHz | 1.84 | 36.3 |
| converter | 78.5 | 317.7 |
| limit | 80 | 350 |

The amplifier and comparator lines are the block benches' figures at tt, and they add up to the analog turn's current within 1.3 uA.

## Linearity

The plots give the DNL and INL of each code from the last whole turn of the linearity bench (1 kHz turn, 20 mV bridges). `doc/plots.py` replays the recorded comparator outputs through the encoder RTL where the run folder has no code record, and forms the transitions, DNL and INL with the functions of the linearity bench. Given the run folders of a whole `signoff run`, it draws the run with the worst DNL in each mode.

![DNL and INL per code, fast mode](linearity_fast.png)

![DNL and INL per code, low-power mode](linearity_low_power.png)

The plots above come from our own turns at tt without mismatch (`signoff sim signoff/roctan.toml linearity --corner tt --at fast=F --at rotation_hz=1000 --at bridge_mv=20 --samples 0`, drawn cells extracted), which printed 64 codes in order in both modes. Without mismatch the INL repeats over every pair of octants, because the fold maps each pair onto the same fine comparators, taken in one order and then in the other. The mismatch samples of the CI run are not drawn here, and `make datasheet-plots` on that run's folder draws the worst of them.

## Model population

The model bench runs the comparator, amplifier, string and noise decks at each corner, mode and mismatch sample and feeds their figures to a population of 200 converters drawn with the sample's seed. Each converter's worst DNL is taken over both directions of turn and with either channel at 0.95 of the other, at 150, 200 and 300 mV peak at the amplifier outputs. The yield counts the converters that stay within 0.5 LSB at every amplitude. The bench writes the population to `population.csv` in its run folder.

![Worst DNL of each converter against amplitude, with the yield of each run](model_population.png)

The plot comes from `signoff sim signoff/roctan.toml model --corner tt` (samples 1 and 2 in each mode, comparator extracted, the other blocks from their schematics), whose block figures equal those of the CI run at tt. Every run reads a yield of 100%. The worst converter lies closest to the limit at 150 mV, at 0.445 LSB in fast mode and 0.431 LSB in low-power mode, both in sample 1, where two of the ten comparator copies sit 1.2 and 1.5 mV off and raise the offset sigma that the population draws from.

## Channel amplifier loops

The loop bench breaks each amplifier at its output pins inside the whole converter, drawn core and comparator extracted, with the fold, the strings and fine comparators, the octant comparators, the encoder's input buffers, the gain network and the CMFB sense on the load side and the sensor at rest (2 kOhm arms, 20 mV peak). The converter is settled at 3, 47 and 86 degrees: at 3 degrees S is the smaller magnitude, routed to f1, and next to its sign edge; at 47 degrees C is the smaller one; at 86 degrees C is the smaller one next to its sign edge. At each angle the loop gain of both amplifiers is formed from a voltage and a current injection, driven differentially for the differential loop and in phase for the common-mode loop, and each curve is written to `loop_ANGLE/loop_dm_AMPLIFIER.dat` and `loop_cm_AMPLIFIER.dat` in the run folder.

![Differential and common-mode loop gain in both modes](loop_gain.png)

Worst margins of `signoff sim signoff/roctan.toml loop -j 2` (amplifier schematic with its 35 kOhm nulling resistors, drawn cells extracted), with the amplifier and angle where each occurs:

| corner | mode | differential margin | unity gain | common-mode margin | unity gain |
|---|---|---|---|---|---|
| tt | low-power | 80.58 deg, C at 86 deg | 0.307 MHz | 82.35 deg, S at 3 deg | 0.183 MHz |
| tt | fast | 68.73 deg, S at 3 deg | 0.991 MHz | 79.50 deg, C at 47 deg | 0.591 MHz |
| ss_cold | low-power | 83.17 deg, C at 86 deg | 0.233 MHz | 84.45 deg, S at 3 deg | 0.123 MHz |
| ss_cold | fast | 75.09 deg, C at 86 deg | 0.841 MHz | 81.22 deg, C at 47 deg | 0.476 MHz |
| ff_hot | low-power | 77.00 deg, C at 86 deg | 0.395 MHz | 80.80 deg, S at 3 deg | 0.246 MHz |
| ff_hot | fast | 61.02 deg, C at 47 deg | 1.096 MHz | 78.05 deg, C at 47 deg | 0.703 MHz |

The plot shows, at tt in each mode, the amplifier and angle of the smallest differential margin, drawn by `python3 doc/plots.py` from the same runs (where amplifier S at 3 degrees and C at 86 degrees tie, C is drawn). The worst differential margin, 61.02 deg, is that of amplifier C at 47 degrees at ff_hot in fast mode, where the fold routes its signal to f1; the worst common-mode margin, 78.05 deg, is at the same state.

The amplifier alone with a lumped load in place of the converter (67 kOhm and 1 pF a side, `benches/loop_lumped.sp`, own row phase_margin_lumped) reads 75.3 deg at worst (ff_hot, fast); the small_miller fault is judged on that row, since it runs in seconds.

## Blocks at tt

The block benches were run at tt without mismatch (`signoff sim signoff/roctan.toml bias ota comparator fold ladder --corner tt --samples 0`). The amplifier's figures come from `signoff sim signoff/roctan.toml ota loop_lumped --samples 0` on its 35 kOhm nulling resistors, whose closed loop reads 1.025 MHz at ff_hot and 1.370 MHz at ss_cold in fast mode. The comparator is the drawn cell, extracted, and the other blocks are schematics. The spreads come from the model bench's copies of the blocks (`signoff sim signoff/roctan.toml model --corner tt`, two mismatch samples, both given), and the unity-gain frequencies from the loop bench above.

| block | figure | low-power | fast | run |
|---|---|---|---|---|
| bias | unit current into a diode | 0.498 uA | 1.98 uA | bias |
| channel amplifier | closed-loop gain from the bridge | 9.970 | 9.978 | ota |
| channel amplifier | closed-loop bandwidth | 0.268 MHz | 1.224 MHz | ota |
| channel amplifier | closed-loop output resistance | 62.3 Ohm | 25.3 Ohm | ota |
| channel amplifier | supply current | 18.3 uA | 67.8 uA | ota |
| channel amplifier | differential loop unity-gain frequency, worst state inside the converter | 0.307 MHz | 0.991 MHz | loop |
| channel amplifier | input offset, rms of eight copies | 0.248, 0.264 mV | 0.214, 0.241 mV | model |
| comparator | hysteresis half-width | 2.53 mV | 2.51 mV | comparator |
| comparator | delay from its trip level at the tap slew, worse edge | 171.9 ns | 97.5 ns | comparator |
| comparator | supply current | 3.95 uA | 14.7 uA | comparator |
| comparator | offset, rms of ten copies about zero | 0.693, 0.394 mV | 0.648, 0.364 mV | model |
| fold | gate resistance, largest of mid-rail and 150 mV either side | 0.171 kOhm | 0.171 kOhm | fold |
| fold | end resistance spread over the signal swing | 0.143 kOhm | 0.143 kOhm | fold |
| fold | lockout hold | 4.80 us | 1.26 us | fold |
| strings | worst tap error seen from the amplifier outputs, 150 to 300 mV | 0.0042 LSB | | ladder |
| chain | noise at a comparator input, largest, estimate from .noise | 319, 320 uV | 408, 412 uV | model |

The model bench's ten comparator copies are too few to set a sigma closely, which is why its comparator offsets read above the row comparator_offset, taken over 30 samples of one comparator.

## Layout

The core is drawn by `layout/core.py` from the kit's PCells, which `layout/pcells.py` makes in KLayout, and places the comparator of `layout/comparator.py` seven times in a row above the strings. Each comparator's input pair is two plus two pieces in ABBA order with a dummy piece at each end. Each comparator is ringed by substrate ties whose side columns are 39 um apart, so every part of its NMOS active areas lies within the kit's 20 um latch-up reach.

Strings A and B are interleaved segment by segment in one orientation, each segment drawn as rppd pieces of 34.955 um with at most one trim piece. The segment pairs are spread so that the taps of comparator k rise through a gap of the strings at its lower left corner, one comparator pitch (48 um) after the gap of comparator k - 1, and no tap wire passes another comparator. String A starts at the lower edge of the strings and string B at the upper edge, so taps a_k and b_k are joined on opposite edges, and their two risers have a vss shield between them. Dummy pieces tied to vss close both ends of the strings and both sides of every gap.

| figure | value | run |
|---|---|---|
| core size | 476 x 135 um (64,337 um2) | `signoff run signoff/core.toml` |
| core wiring capacitance | 2.67 pF | `signoff run signoff/core.toml`, extraction |
| comparator size | 43 x 88 um, 38 extracted devices | `signoff run signoff/comparator.toml` |

The drawn comparator also serves the three octant comparators. `make plot` draws the core below from its GDS.

![Drawn core](core_layout.png)

## Plots and tables

| output | made by |
|---|---|
| `doc/linearity_fast.png`, `doc/linearity_low_power.png`, `doc/model_population.png`, `doc/loop_gain.png` | `make datasheet-plots RUNS="FOLDER ..."`, from the `--out` folders of `signoff run` or `signoff sim` (`build/signoff/roctan` unless RUNS is given) |
| specification table | `python3 doc/datasheet_rows.py [REPORT.json ...]`, from `build/signoff/NAME/report.json` of each configuration unless reports are given |
| supply current table | `python3 doc/datasheet_rows.py --supply FOLDER ...`, from the rotate runs under the folders |
| `doc/core_layout.png`, `doc/comparator_layout.png` | `make plot` |
