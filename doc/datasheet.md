# Roctan datasheet

Roctan converts the sine and cosine outputs of an AMR bridge sensor into a 6-bit absolute angle, 64 codes per electrical period (one LSB is 5.625 degrees). It runs from 1.14 to 1.32 V over -40 to 125 C on IHP SG13G2. The conversion is continuous in time. Two channel amplifiers with a gain of 10 lift the bridge signals, a transmission-gate fold maps them into one octant, and two nonlinear rppd strings with seven comparators resolve the angle inside it as a ratio, so the code does not depend on the signal amplitude. A clocked encoder registers the code.

Every converter figure below is at the typical corner (tt, 1.2 V, 27 C) unless the table says otherwise, from the clean-clone CI run of commit 680666f, with the core and the comparator drawn and simulated extracted (C only) and the other blocks from their schematics. The items still open are listed in `signoff/pending`.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.32 V |
| sinp, sinn | analog in | sine bridge, 20 mV peak differential nominal, 1 kOhm source a side |
| cosp, cosn | analog in | cosine bridge, as the sine bridge |
| vcm | analog in | mid-rail reference, feeds gates only (a resistive divider of vdd) |
| fast | digital in | high: fast mode (all currents x4), low: low-power mode |
| clk | digital in | encoder clock, 1000 times the rotation frequency and at least 10 MHz in the benches |
| rst_n | digital in | asynchronous active-low reset of the encoder, held low over one clock edge |
| code[5:0] | digital out | angle code, three clocks of latency (two synchroniser stages and the output register) |

## Operation

The code is 8 x octant + t in even octants and 8 x octant + 7 - t in odd ones, where the octant follows from the held sign and magnitude bits and t counts the fine comparators that have tripped. Each octant decision is held by a lockout latch for about 4.8 us in low-power mode and 1.3 us in fast mode (fold deck, tt), longer than the amplifier's recovery from the kick that the fold itself gives at a sign edge. The held bits also set the hysteresis of their own comparators, so a sensor at rest next to a sign edge does not toggle the fold.

## Performance

| parameter | condition | value | limit | run |
|---|---|---|---|---|
| codes in order | fast mode, 100 kHz rotation | 64 | 64 | rotate, every corner |
| codes in order | low-power mode, 10 kHz rotation | 64 | 64 | rotate, every corner |
| transition error, common delay removed | fast mode, 100 kHz | 0.468 LSB (tt), 0.572 LSB (ff_hot) | 1 LSB | rotate |
| transition error, common delay removed | low-power mode, 10 kHz | 0.044 LSB (tt), 1.112 LSB (ss_cold, one transition, open) | 1 LSB | rotate |
| DNL, 4 mismatch samples | fast mode, 1 kHz turn | 0.066 to 0.125 LSB (tt), 0.135 LSB worst (ff_hot) | 0.5 LSB | linearity, every corner |
| INL, 4 mismatch samples | fast mode, 1 kHz turn | 0.13 to 0.26 LSB (tt), 0.291 LSB worst (ff_hot) | 1 LSB | linearity, every corner |
| DNL, 4 mismatch samples | low-power mode, 1 kHz turn | 0.070 to 0.144 LSB (tt), 0.151 LSB worst (ss_cold) | 0.5 LSB | linearity, every corner |
| INL, 4 mismatch samples | low-power mode, 1 kHz turn | 0.16 to 0.26 LSB (tt), 0.305 LSB worst (ss_cold) | 1 LSB | linearity, every corner |
| supply current | fast mode | 282.5 uA | 350 uA | rotate, tt |
| supply current | low-power mode | 76.8 uA | 80 uA | rotate, tt |
| amplifier phase margin, differential loop | both modes | 69.3 deg or more | 55 deg | loop, every corner |
| amplifier phase margin, common-mode loop | both modes | 75.9 deg or more | 55 deg | loop, every corner |
| code changes beyond the expected one, sensor at rest past the 63/0 edge | both modes, 300 mV | 0 (tt both modes, ss_cold and ff_hot fast mode); low-power runs at ss_cold and ff_hot time out | 0 | standstill |
| bias settling after a supply ramp | 1 us and 1 ms ramps, both modes | 7.08 us at most | 100 us | startup, every corner |

Every linearity sample ran to its end in that run, the four low-power samples at ss_cold included.

![DNL and INL of one turn in low-power mode](rotate_tt_low.png)

![DNL and INL of one turn in fast mode](rotate_tt_fast.png)

Both plots are of one 10 kHz (low-power) and one 100 kHz (fast) turn at tt on the drawn cells, extracted, drawn by `python3 -m roctan_meas.turn_report` from the rotate runs of the clean-clone CI run of commit 680666f. The clock quantises every transition to 0.064 LSB in fast mode.

## Blocks at tt

| block | figure | low-power | fast | run |
|---|---|---|---|---|
| bias | unit current into a diode | 0.499 uA | 1.99 uA | bias deck |
| channel amplifier | closed-loop gain from the bridge | 9.970 | 9.978 | ota deck |
| channel amplifier | closed-loop bandwidth | 0.281 MHz | 1.38 MHz | ota deck |
| channel amplifier | closed-loop output resistance | 62 Ohm | 25 Ohm | ota deck |
| channel amplifier | supply current | 18.3 uA | 67.8 uA | ota deck |
| channel amplifier | input offset, sigma of 30 samples | 0.244 mV | 0.224 mV | ota deck |
| comparator | hysteresis half-width | 2.95 mV | 2.78 mV | comparator deck, schematic |
| comparator | delay at the tap slew | | 89 ns (97.5 ns drawn) | comparator deck, schematic; signoff/comparator.toml, extracted |
| comparator | input offset, sigma of 30 samples | | 0.50 mV | comparator deck, schematic |
| comparator | input capacitance at the trip point, differential drive | 0.40 pF | 0.58 pF | ac at 1 MHz outside CI, schematic |
| comparator | supply current | 3.94 uA | 14.7 uA | comparator deck, schematic |
| fold | gate resistance at mid-rail | 0.17 kOhm | 0.17 kOhm | fold deck |
| fold | lockout hold | 4.8 us | 1.26 us | fold deck |
| strings | worst tap error seen from the amplifier outputs through the fold | 0.0042 LSB | | ladder deck |

## Layout

The core (both strings and the seven fine comparators) is drawn by `layout/core.py` from the kit's PCells, which `layout/pcells.py` makes in KLayout, and places the comparator of `layout/comparator.py` seven times in a row above the strings. Each comparator's input pair is two plus two pieces in ABBA order with a dummy piece at each end.

Strings A and B are interleaved segment by segment in one orientation, each segment drawn as rppd pieces of 34.955 um with at most one trim piece. The segment pairs are spread so that the taps of comparator k rise through a gap of the strings at its lower left corner, one comparator pitch (48 um) after the gap of comparator k - 1. No tap wire passes another comparator. String A starts at the lower edge of the strings and string B at the upper edge, so taps a_k and b_k are joined on opposite edges, and their two risers have a vss shield between them. Dummy pieces tied to vss close both ends of the strings and both sides of every gap. The figures below come from `signoff run signoff/core.toml` on the extracted core (C only).

| figure | value | run |
|---|---|---|
| size | 476 x 135 um (64,337 um2) | core, DRC and LVS |
| DRC errors, kit deck | 0 | core |
| LVS | match | core |
| wiring capacitance | 2.67 pF | core, extraction |
| static trip error, worst of the seven comparators, 150 mV peak | 0.0021 LSB fast, 0.0095 LSB low-power (tt); 0.017 LSB worst (ff_hot, low-power) | core_trip, every corner |
| lag spread of the seven comparators at the rotation slew | 0.665 LSB fast, 0.044 LSB low-power (tt); 0.674 LSB worst (ss_cold, fast) | core_lag, every corner |

The drawn comparator of `layout/comparator.py` (43 x 88 um, 38 extracted devices) also serves the three octant comparators, and every converter bench simulates the core and the comparator extracted. The comparator is judged alone in `signoff/comparator.toml` (DRC 0, LVS match, delay at the tap slew 97.5, 100.0 and 110.2 ns at tt, ss_cold and ff_hot in fast mode, extracted).

![Drawn core](core_layout.png)
