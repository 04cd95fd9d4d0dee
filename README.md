# Roctan

Roctan is an angle-to-digital converter IP for AMR position sensors on IHP SG13G2 at 1.2 V. It takes the sine and cosine bridges of the sensor and returns a 6-bit absolute angle, 64 codes per electrical period, independently of the signal amplitude. Two fully differential channel amplifiers lift the bridge signals by 10, a transmission-gate fold maps them into the first octant, and two nonlinear rppd strings with seven continuous-time comparators resolve the angle inside the octant. Three octant comparators steer the fold through lockout latches, and a clocked encoder forms the code. A `fast` pin scales every bias current by four.

```
 sine bridge   --> [channel amplifier S] --+--> [sign comparator s] --+
 cosine bridge --> [channel amplifier C] --+--> [sign comparator c] --+--> [fold lockout] --> s, c, m held
                                           v                                   |
                                 [fold: abs stage, swap stage] <---------------+
                                           |--> [subtraction pair] --> [magnitude comparator m]
                                           v
                         [strings A and B, taps 1..7] --> [7 fine comparators] --> t1..t7
              s, c, m held and t1..t7 --> [encoder: synchronisers, bubble fix, octant decode] --> code[5:0]
  [bias: beta multiplier with start-up, fast pin x4] feeds every analog block
```

## Blocks

| block | file | side deck |
|---|---|---|
| bias | `ip/bias.sp` | `benches/bias.sp`, `benches/startup.sp` |
| channel amplifier | `ip/ota.sp` | `benches/ota.sp`, `benches/loop.sp`, `benches/loop_lumped.sp` |
| gain network | `ip/gain_network.sp` | `benches/ota.sp` |
| comparator, drawn | `ip/comparator.sp`, layout by `layout/comparator.py` | `benches/comparator.sp` (also in `signoff/comparator.toml`) |
| fold and lockout | `ip/fold.sp` | `benches/fold.sp` |
| strings | `ip/ladder.sp` | `benches/ladder.sp` |
| core (strings and fine comparators), drawn | `ip/core.sp`, layout by `layout/pcells.py` and `layout/core.py` | `benches/core_trip.sp`, `benches/core_lag.sp` (`signoff/core.toml`) |
| converter top | `ip/roctan.sp` (`roctan`, and `roctan_analog` without the encoder) | `benches/turn.sp`, `benches/linearity.sp`, `benches/standstill.sp`, `benches/noise.sp` |
| encoder | `rtl/encoder.sv`, `ip/encoder.sp` (input buffers and co-simulation wrapper), routed netlist on the kit's cells by `flow/encoder/netlist.sh` | `tests/rtl/`, `flow/encoder/`, `benches/replay.sv`, `benches/encoder_pins.sp`, `benches/encoder_supply.sp` |

The fold has two more ports than the plan's list, `mp` and `mn`, which carry the subtraction pair's midpoints to the magnitude comparator. The comparator's last port is `icas`, a bias unit that runs through the cascode's gate diode into the tail (it was `ihys`). The octant comparators read their sources through series rppd sized from the fine comparators' mean tap delay, so that the fold switches 0.2 LSB ahead of the mean fine decision in fast mode (see the failure notes).

## Results

Every converter bench simulates the drawn core and the drawn comparator extracted (C only), the other blocks from their schematics. The encoder is clocked at 50 MHz in fast mode and 2.5 MHz in low-power mode. The figures below come from the clean-clone CI run of commit 0352896 (`.ci/run`, `signoff run` on every configuration), at every corner that the row names (tt, ss_cold and ff_hot unless the row is held at tt alone). The value is the worst of them. The model rows are model figures from block runs (comparator extracted). `signoff/pending` lists every row that is not met everywhere, with its best figure.

| figure | run | value | limit |
|---|---|---|---|
| codes in order, fast mode, 100 kHz | rotate, all corners | 64 | 64 |
| codes in order, low-power mode, 10 kHz | rotate, all corners | 64 | 64 |
| codes in order, low-power mode, 300 mV (our own row) | rotate, ss_cold | 64 | 64 |
| transition error, fast mode, 50 MHz clock | rotate, all corners | 0.559 LSB (ff_hot), 0.507 LSB (tt) | 1 LSB |
| transition error, low-power mode, 2.5 MHz clock | rotate, all corners | 0.156 LSB (tt), 0.236 LSB (ss_cold) | 1 LSB |
| supply current of the converter, fast mode, 50 MHz clock | rotate, tt, analog turn plus the encoder's routed netlist on the kit's cells | 317.6 uA (281.3 analog, 36.3 encoder) | 350 uA |
| supply current of the converter, low-power mode, 2.5 MHz clock | rotate, tt, as above | 78.5 uA (76.6 analog, 1.84 encoder) | 80 uA |
| DNL, 4 mismatch samples, 1 kHz | linearity, all corners, both modes, every sample ran | 0.126 LSB (tt, low-power) | 0.5 LSB |
| INL, 4 mismatch samples, 1 kHz | linearity, all corners, both modes | 0.386 LSB (ss_cold, low-power) | 1 LSB |
| DNL, low-power mode, typical (stretch) | linearity, tt | 0.126 LSB | 0.25 LSB |
| phase margin, differential loop, each amplifier broken inside the converter at 3, 47 and 86 degrees | loop, all corners, both modes (drawn cells extracted, amplifier schematic) | 61.02 deg (ff_hot, fast, amplifier C at 47 degrees) | 55 deg |
| phase margin, common-mode loop, break outside the CMFB sense | loop, all corners, both modes (same run) | 78.05 deg (ff_hot, fast, amplifier C at 47 degrees) | 55 deg |
| phase margin, differential loop, amplifier alone with a lumped 67 kOhm and 1 pF load a side (our own row, where the small_miller fault is judged) | loop_lumped, all corners, both modes (schematic) | 75.3 deg (ff_hot, fast) | 55 deg |
| bias settling, 1 us and 1 ms supply ramps | startup, all corners, both modes | 9.64 us (tt, fast) | 100 us |
| bias settling after a mode step, the worse of the step to the other mode and back (our own row) | startup, all corners, both modes, both ramps | 0.874 us (ss_cold) | 5 us |
| amplifier input offset, sigma of 30 samples (our own row) | ota, tt, both modes | 0.244 mV (low-power) | 0.3 mV |
| amplifier closed-loop output resistance (our own row) | ota, all corners, both modes | 114.05 Ohm (ff_hot, low-power) | 250 Ohm |
| code changes beyond the expected one, sensor at rest past the 63/0 edge, 300 mV (our own row) | standstill, all corners, both modes | 0 at every corner in both modes | 0 |
| comparator hysteresis half-width (our own row) | comparator, drawn, all corners, both modes | 2.16 to 3.14 mV | 2 to 5 mV |
| comparator input offset, sigma of 30 samples (our own row) | comparator, drawn, tt, fast mode | 0.302 mV (0.498 mV on the schematic) | 0.6 mV |
| comparator delay at the tap slew, fast mode (our own row) | comparator, drawn, all corners | 110.1 ns (ff_hot) | 120 ns |
| comparator supply current, low-power and fast mode | comparator, drawn, tt | 3.95 uA, 14.7 uA | 4 uA, 16 uA |
| fold end resistance spread (our own row) | fold, all corners, both modes | 0.303 kOhm (ss_cold) | 0.6 kOhm |
| worst tap error seen from the amplifier outputs (our own row) | ladder, all corners | 0.0165 LSB (ff_hot) | 0.03 LSB |
| noise at a comparator input, fast mode, estimate from .noise (our own row) | noise, ff_hot | 446 uV rms | 500 uV rms |
| encoder bench failures, unknown outputs after reset | encoder (Icarus, RTL) | 0, 0 | 0, 0 |
| codes read wrong through the pins in five held states, clock through 100 Ohm with 0.2 ns edges (our own row) | encoder_pins, all corners, 50 and 2.5 MHz | 0 | 0 |
| encoder route violations, setup and hold slack at 100 MHz | flow (stock OpenROAD flow) | 0, 4.71 ns, 0.106 ns | 0, 0 ns, 0 ns |
| core and comparator DRC errors, LVS | `signoff/core.toml`, `signoff/comparator.toml` | 0, match | 0, match |
| core static trip error, 150 mV peak (our own row) | core_trip, extracted core, all corners, both modes | 0.017 LSB (ff_hot, low-power) | 0.05 LSB |
| lag spread of the seven fine comparators at the rotation slew (our own row) | core_lag, extracted core, all corners, both modes | 0.674 LSB (ss_cold, fast), 0.044 LSB in low-power mode (pending) | 0.4 LSB |
| DNL yield of a 200-converter population (model, from block runs) | model, all corners, both modes, 2 samples | 100% in all twelve runs | 98% |
| rms difference of the model's 64 transitions from the turn's, parameters measured in place (model against extracted transistors) | linearity, all corners, both modes, 4 samples | 0.064 LSB (ss_cold, low-power) | 0.15 LSB |

The comparator offset reads lower on the drawn comparator, whose pair is two pieces a side, than on the schematic, whose pair is one device of two fingers a side. The kit's mismatch model may not scale a device's spread with its fingers as it does with separate devices, which was not looked into.

The converter has one supply. The rotate deck measures the turn's mean current in vvdd, which feeds the analog blocks and the encoder's input buffers while the encoder itself runs as RTL. Its post script adds the current of the encoder's routed netlist (the stock flow's CDL written onto the kit's cell netlists, clock tree and hold buffers included), simulated on transistors at the turn's corner and clock over 16 clocks that hold one code step, as often as a turn steps (`benches/encoder_supply.sp`, reltol 1e-3, which read 7.287 against 7.331 uA at sign-off's tolerances at 10 MHz). At tt the encoder draws 73.1 uA at 100 MHz and 7.33 uA at 10 MHz, so the clock of each mode was lowered to 50 MHz and 2.5 MHz (500 and 250 times the specified rotation rate).

The loop bench breaks each amplifier at its output pins inside the whole converter (drawn cells extracted), outside the gain network and the CMFB sense, with the fold, strings, comparators and encoder input buffers on the load side. `benches/loop.sp` settles the converter once, turning the sensor through 3, 47 and 86 degrees with 5 pF added across each Miller capacitor (capacitors leave the operating point as it is), and writes the node voltages at each rest. Its post script `benches/loop_post.py` runs `benches/loop_ac.sp` on the same netlist at each angle without the added capacitors, solves the operating point by Newton from those voltages, checks that every bit, latch and lockout kept its settled state and that the fold routes the smaller magnitude to f1, and reads both loops of both amplifiers from a voltage and a current injection. It prints each state's margin and the worst, with the amplifier and angle. A settle that needs more than about twice the design's time points fails.

The low-power transition error at ss_cold read 1.112 LSB while the low-power turn was recorded from 15 us, before the amplifiers had settled at that corner. The turn now settles 50 us first (see the failure notes).

### Mode pin

With the fast fingers switched in their drain path, the bias starts in 9.3 us from the 1 us supply ramp in low-power mode. The rotate turns at tt were run again on that bias (`signoff sim signoff/roctan.toml rotate --corner tt -j 2`, drawn cells extracted):

| point | codes in order | transition error | supply current | before the bias change |
|---|---|---|---|---|
| fast mode, 100 kHz, 200 mV | 64 | 0.464 LSB | 281.3 uA | 64, 0.468 LSB, 282.5 uA |
| low-power mode, 10 kHz, 200 mV | 64 | 0.051 LSB | 76.73 uA | 64, 0.044 LSB, 76.8 uA |
| low-power mode, 10 kHz, 300 mV | 64 | 0.066 LSB | 76.75 uA | not run at tt |

These turns, and the low-power mode-step turn below, still settled 15 us before their record. In the 200 mV low-power turn the first recorded transition (code 10) landed one encoder clock (0.064 LSB) later than the same transition in the other three odd octants. The low-power turn now settles 50 us, because at ss_cold the amplifiers' common mode takes about 25 us (see the failure notes), and the low-power figures of the CI run come from that deck.

The turn deck can step the mode pin during the recorded turn (`mode_step_deg`, the angle into the turn, off by default). Both turns below step 200 degrees in, inside a code and away from an octant edge (drawn cells extracted):

| step | command | effect on the codes |
|---|---|---|
| fast to low-power, 100 kHz | `signoff sim signoff/roctan.toml rotate --corner tt --at fast=1 --at rotation_hz=100000 --at bridge_mv=20 --at mode_step_deg=200` | no code out of order, but seven codes pass within 0.25 us of the step and the code runs 2.4 LSB ahead of the angle, then stands at 8 for 1.5 us (9.4 LSB of travel). After that the codes trail by about 5 LSB, low-power mode's own lag at 100 kHz, against 2.5 LSB before the step, so codes 24 to 29 fall after the end of the record (57 codes in order) |
| low-power to fast, 10 kHz | `signoff sim signoff/roctan.toml rotate --corner tt --at fast=0 --at rotation_hz=10000 --at bridge_mv=20 --at mode_step_deg=200` | one code out of order: 45, 44, 45, with 44 shown again for 0.7 us (0.44 LSB of travel), so 36 codes in order. No code is missing, and the transitions after the step move by at most 0.21 LSB as the lag of fast mode takes over (0.230 LSB worst transition error) |

Low-power mode is specified at 10 kHz, so the first row shows how the code recovers rather than a figure to be met. The supply current of these turns mixes both modes and is not a figure.

The block benches were also run once outside CI at five crossings of the supply, temperature and process ranges (slow and hot at 1.14 V, fast and cold at 1.32 V, fast and hot at 1.14 V, and the passives at the opposite corner to the transistors). The amplifier's output resistance at ss, 1.14 V, 125 C in fast mode, 673 Ohm there at first, reads 48.9 Ohm since the folding sinks run at 1 Iu each. The crossings were not rerun after the comparator change.

## Model

`roctan_model/model.py` places the 64 transitions from the block parameters, by the equations of the architecture's Model section. Transition n of fine comparator k in octant o is the root in phi of F1 - (x_k + dx_k)(F1 + F2) = Vos_k + dir Vhys_k / 2, where F1 and F2 are S = A_S sin(phi) + offset_S and C = A_C cos(phi) + offset_C folded by the octant's held s, c and m. The sign comparators see S or C and the magnitude comparator (|S| - |C|)/2 in the same way. Each root then lags by omega tau_k in the direction of turn. The angles are numbered as the turn's extractor numbers them, and DNL and INL come from the same functions as the linearity bench's.

- x_k is computed from the rppd pieces of `ip/ladder.sp` (35 Ohm + 129.22 Ohm/um a piece) with the nominal 0.6 kOhm end resistance at each end. It places every tap within about 2e-4 LSB of k x 5.625 degrees.
- Vhys_k is the full width of the hysteresis (trip up less trip down), twice the comparator bench's `hyst_mv`. dir is +1 where the turn raises the comparator's input, so a forward turn trips at Vos_k + Vhys_k / 2 in even octants and at Vos_k - Vhys_k / 2 in odd ones.
- Amplifier offsets are taken at the outputs. The population refers the ota bench's input offset through the gain of 10, as the bench does.
- The rms difference for the agreement figure removes no common term.

### Agreement with the transistors

The linearity bench prints `model_rms_lsb`, the rms difference of the model's 64 transitions from those of the same turn, model against extracted transistors (drawn core and comparator extracted, C only). The deck writes the amplifier outputs, the fold outputs and the fourteen fine taps at its 1 us step (`nodes.dat`, about 0.4 MB a turn), and `benches/turn_post.py` fits from the last whole turn:

| parameter | fit |
|---|---|
| amplitude and offset of S and C | least squares of the amplifier outputs on sin, cos and 1 of the sensor angle |
| x_k + dx_k | the tap pair's difference against F1 - x (F1 + F2), with F1 and F2 the amplifier outputs routed as the fold routes them, points within 2 degrees of an octant edge left out |
| Vos, Vhys and tau | `benches/comparator_turn.sp`, run by the post script in the run folder with the turn's corner, supply and mode and the nominal libraries: a fine copy with hys tied to out behind 189 kOhm a side, and octant copies with hys held low and high behind 145 kOhm, each driven at the turn's mean tap slew and at a tenth of it |

The comparators' random offsets in the turn's sample are left out, so are the amplifiers' phase lag (0.19 degrees in low-power mode and 0.05 degrees in fast mode at 1 kHz, printed as `model_phase_s_deg`), the sign comparators' static kick and the encoder's replay latency. The post script writes both angle sets to `model_angles.txt`.

Figures from `signoff sim signoff/roctan.toml linearity --corner tt --samples 2 -j 2 --out /tmp/agree_tt` (1 kHz, 200 mV, model against extracted transistors):

| corner | mode | sample | model_rms_lsb |
|---|---|---|---|
| tt | low-power | 1 | 0.0421 |
| tt | low-power | 2 | 0.0355 |
| tt | fast | 1 | 0.0295 |
| tt | fast | 2 | 0.0228 |

`roctan_model/population.py` draws a population with a fixed seed and counts the converters whose worst |DNL| stays within 0.5 LSB at 150, 200 and 300 mV, with either channel at 0.95 of the other and in both directions of turn. Comparator and amplifier offsets and the two strings' segments are drawn for each converter, and noise for each crossing of each turn. The sign comparators take 2h - D, where D = 2 x step x Ro is the static kick and the step is 1 uA for each 100 mV of amplitude. `python3 -m roctan_model.population FILE...` reads `name = value` lines and prints `yield_pct`, and fails when a figure is missing:

| figure | unit | source |
|---|---|---|
| comparator_offset_sigma_mv | mV | comparator bench, sigma of the mismatch samples |
| comparator_hyst_mv | mV | comparator bench, half-width h |
| comparator_delay_ns | ns | comparator bench |
| amplifier_offset_sigma_mv | mV | ota bench, input referred |
| amplifier_ro_ohm | Ohm | ota bench |
| segment_sigma_pct | % | spread of one string segment (no bench yet) |
| noise_uv_rms | uV | noise bench, an estimate |
| tap{k}_error_{150,200,300}mv_lsb | LSB | ladder bench |

`--seed N` sets the draw's seed (1 unless given), and `--csv FILE` writes the worst |DNL| of each converter at each amplitude.

### Model bench

The model bench, `benches/model.py`, is the command bench `model` of `signoff/roctan.toml`. At each corner, mode and mismatch sample it writes its own decks into the run folder, simulates them through the sign-off header and cell netlist with ngspice on one thread, and feeds the figures to `python3 -m roctan_model.population --seed $SIGNOFF_SEED`. It prints each block figure and then `yield_pct`, writes the population to `population.csv` in the run folder, and fails when a deck fails or a measure finds no event. The comparator is the drawn cell, extracted (C only). The amplifier, gain network, fold and strings are simulated from their schematics, the strings from `ip/ladder.sp` as in the ladder bench.

| deck | what it simulates | figures |
|---|---|---|
| comparators | ten comparators, each on its own 50 kOhm sources. Two DC sweeps with hys held low and high give each copy's trip levels, and a transient with hys tied to out gives its delay from its own trip level at the tap slew | comparator_offset_sigma_mv (rms of the ten offsets about zero), comparator_hyst_mv and comparator_delay_ns (means of the ten) |
| strings | the fold in octant 0 and both strings at 150, 200 and 300 mV peak, driven from ideal sources at the amplifier outputs | tap{k}_error_{150,200,300}mv_lsb |
| amplifiers | eight channel amplifiers with their gain networks, balanced bridges and string loads | amplifier_offset_sigma_mv (rms of the eight, input referred), amplifier_ro_ohm (the largest) |
| noise_octant, noise_taps | both channels, the fold and the strings mid-code in octant 0 at 20 mV, with the octant comparators in one deck and the fine comparators in the other | noise_uv_rms, the largest at any comparator input, an estimate from `.noise` over 10 Hz to 100 MHz |

No bench measures the spread of one string segment yet, so segment_sigma_pct is the design figure of the static error budget, 0.15% for rppd 2 um wide, stated in the script. The copies are too few to set a sigma closely. In sample 1 two of the ten comparators sit 1.2 and 1.5 mV off, which gives 0.63 to 0.70 mV against 0.35 to 0.42 mV in sample 2.

| corner, mode | comparator offset sigma (mV) | h (mV) | delay (ns) | amplifier offset sigma (mV) | Ro (Ohm) | noise (uV rms, estimate) | worst tap error (LSB) | yield_pct |
|---|---|---|---|---|---|---|---|---|
| tt, fast | 0.648, 0.364 | 2.47 | 99 to 100 | 0.214, 0.241 | 25.8 | 412, 408 | 0.005 | 100, 100 |
| tt, low-power | 0.693, 0.394 | 2.51 | 173 to 174 | 0.248, 0.264 | 66.1 | 319, 320 | 0.005 | 100, 100 |
| ss_cold, fast | 0.633, 0.351 | 2.12 | 104 to 105 | 0.212, 0.238 | 20.0 | 373, 361 | 0.016 | 100, 100 |
| ss_cold, low-power | 0.683, 0.367 | 2.27 | 229 | 0.248, 0.260 | 62.8 | 282, 283 | 0.016 | 100, 100 |
| ff_hot, fast | 0.654, 0.379 | 3.09 | 110 to 113 | 0.220, 0.247 | 68.8 | 443, 446 | 0.018 | 100, 100 |
| ff_hot, low-power | 0.698, 0.420 | 3.00 | 192 to 193 | 0.259, 0.274 | 120.4 | 365, 366 | 0.018 | 100, 100 |

The figures come from `signoff sim signoff/roctan.toml model --corner CORNER --at fast=F --out DIR` at each corner and mode (samples 1 and 2, comparator extracted, the other blocks schematic). One run takes 55 to 133 s of CPU (ngspice and the population draw, 60 to 102 s at tt and 100 to 133 s at ss_cold), so the twelve runs of the row cost about 16 CPU minutes. These are the bench's own counts of its child processes while other simulations shared the 8 cores.

The planted fault `segment_trim` (`tests/faults/segment_trim.patch`) draws the trim piece of segment 7 in both strings at the whole-unit length. With it, tap 7 reads 0.20 LSB high and tap 6 0.14 LSB low, and yield_pct falls to 63 and 70% in fast mode and to 71 and 83.5% in low-power mode at tt.

## Use

| command | what it does |
|---|---|
| `make` | builds everything from source (the encoder for ngspice's `d_cosim`, the replay bench of the linearity turn and the core's GDS in `build/layout/`) |
| `make plot` | draws `doc/core_layout.png` and `doc/comparator_layout.png` from the GDS |
| `make datasheet-plots RUNS="FOLDER ..."` | draws the datasheet's linearity, model population and loop gain plots into `doc/` from the `--out` folders of `signoff run` or `signoff sim` (`build/signoff/roctan` unless RUNS is given) |
| `make test` | runs the pytest cases, then `signoff run` on every configuration in `signoff/` |
| `make rotate` | turns the whole converter once at tt in fast mode on the drawn cells, prints the code sequence, DNL and INL, and writes `build/rotate.png`; it fails only when the turn left no code record |
| `make linearity` | runs the 1 kHz linearity turn at tt, four mismatch samples in each mode (about 1 CPU hour) |
| `signoff sim signoff/roctan.toml model --corner tt --out DIR` | runs the model bench at tt in both modes, two mismatch samples each, and prints the block figures and `yield_pct` of each run (1 to 2 CPU minutes a run) |

The project needs these tools on the machine: ngspice with `d_cosim`, Icarus Verilog, Yosys, OpenROAD with its flow scripts (`$FLOW_HOME`), KLayout with its Python module (`$PYTHON_EXE`, for the kit's PCells), Magic and Netgen (for sign-off's LVS and extraction), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row. Its last line is the verdict, and only SIGNOFF PASS is signed off. `.ci/run` installs the pinned Python packages of `requirements.txt`, calls `make test` and prints `signoff/pending`.

## Run time

Every whole-converter deck starts with `uic` and no operating point after a 1 us supply ramp, and the linearity turn has no clock in the analog run. It records the ten buffered comparator outputs, and `benches/turn_post.py` forms the code from their mid-rail crossings with the encoder RTL in Icarus (`benches/replay.sv`). The figures below are ngspice's own counts from `rusage all`, each run on one core while up to twelve other simulations shared the 8 cores, so the CPU times are high by up to about a third.

| turn | before | after |
|---|---|---|
| rotate, tt, fast mode, 100 kHz | about 13 CPU min, operating point 28,000 of 45,000 Newton iterations in a 2 us piece, 4,078 of 8,303 time points rejected | 8.5 CPU min, 122,000 iterations, 25,500 accepted and 12,000 rejected time points |
| rotate, tt, low-power mode, 10 kHz | about 20 CPU min | 5.7 CPU min |
| linearity, tt, fast mode, 1 kHz | about 18 CPU min, clocked at 10 MHz | 6.3 to 6.6 CPU min, about 93,000 iterations, 19,000 accepted and 8,800 rejected time points |
| linearity, tt, low-power mode, 1 kHz | not run | 8.7 to 10 CPU min, about 125,000 iterations, 25,000 to 27,000 accepted and 12,000 rejected time points |

The rotate figures after the change were taken with `reltol=3e-4`, before the turns went back to the sign-off `reltol` of 1e-4 and `vntol` was raised (see the failure notes), and the linearity fast-mode figures with `reltol=3e-4` as well. Every turn is still over the plan's 5 CPU minutes. Each comparator edge costs about 300 time points, because XSPICE devices, or in their absence our own `trtol=1`, hold the truncation tolerance at 1. The 24 linearity runs of `signoff run` come to about 200 CPU minutes. Two whole CI runs (`.ci/run` on clean clones of commits b81fb2b and 8a5e453 with an empty HOME, 8 cores) took 36.6 and 44.6 minutes of wall time and 262 and 322 CPU minutes. The second ended SIGNOFF OPEN, with every failure on the pending list. In those runs the two standstill runs at ss_cold spent their whole time-out, which they no longer do (76 and 107 s with the nodeset start on the schematic core, see the failure notes), and the linearity rows are about two thirds of the CPU time.

The last `signoff run signoff/roctan.toml` before the final commit (six workers, with two more simulations sharing the 8 cores) took 55 minutes of wall time and 313 CPU minutes. A linearity turn took 7.1 to 11.2 CPU minutes (ngspice's analysis time), a rotate turn 6.4 to 10.1. With the extracted core in place of its schematic the low-power linearity turns ran past 16 CPU minutes, about twice as long, which is one reason the converter benches still simulate the core's schematic. The clean-clone CI run of commit a3a0166 (`.ci/run` with an empty HOME, 8 cores) took 54.3 minutes of wall time and 388 CPU minutes, over the 45-minute target. It ended SIGNOFF PASS for the core and SIGNOFF OPEN for the converter, with every failure on the pending list.

With the drawn core and comparator extracted in every converter bench, one rotate turn at tt took 10.8 CPU minutes in fast mode and 8.6 in low-power mode (wall time of `signoff sim` on one core, extraction included), and the 24 linearity turns took 458 to 748 s of ngspice analysis time each (7.6 to 12.5 CPU minutes, ss_cold the longest). The clean-clone CI run of commit 680666f (`.ci/run` with an empty HOME, 8 cores) took 45.1 minutes of wall time and 342 CPU minutes. It ended SIGNOFF PASS for the comparator, SIGNOFF OPEN for the core and SIGNOFF FAIL for the converter, whose standstill deck still named the core's schematic nets in its nodeset and whose ss_cold low-power transition was not yet listed as open. Both are mended or listed in the commits after it, which were not run through a whole CI run again.

The clean-clone CI run of commit d25d7de (`.ci/run` with an empty HOME, 8 cores), the first with the model bench, the agreement figure and the segment trim fault, took 85.0 minutes of wall time and 549 CPU minutes, over the 60 minute aim. The spec check alone took 71 minutes and the faults 11. It ended SIGNOFF PASS for the comparator, SIGNOFF OPEN for the core (lag_spread) and SIGNOFF FAIL for the converter on two items: the model_agreement row was met everywhere while still listed as pending, and one patched run of the dead start-up fault (ss_cold, low-power, 1 ms ramp) passed the start-up bench's 3 minutes, which made the row an error and not a catch. The row was taken off the list and the bench's limit raised to 8 minutes in the next commit, which was not run through a whole CI run again.

The landing CI run of commit 9894da8 took 4794 s (80 minutes). In a nominal fast-mode linearity turn at tt (`signoff sim signoff/roctan.toml linearity --corner tt --at fast=1 --samples 0`, 713 s of analysis), 627 s went into loading the 848 transistors, so the cost is time points times devices. About 85 bursts of short steps hold 23,500 of its 28,800 accepted points: the start from zero (about 5,000 points), the 64 code edges and the octant edges. Looser truncation and charge tolerances stopped that turn at its first edges, the trapezoidal method saved iterations but no CPU time, a rotate turn without the clock took as many time points as the clocked one, and a start from the operating point at rest failed in low-power mode at ss_cold. The failure notes give the figures, and the CI time stays on the pending list.

A clean-clone CI run of commit ad3b29d, which held a clamped lockout in the fold, was stopped after 90 minutes, before its spec check had ended. By then two low-power linearity turns at ss_cold stopped with "timestep too small" and the model bench's noise decks at ss_cold lost their operating point, so the fold went back to the lockout of commit 9894da8 (see the failure notes). The commits since then were not run through a whole CI run.

Since the linearity deck also writes the nodes of the model fit, a low-power turn at tt took 703.6 and 704.7 s of ngspice analysis time (31,000 accepted and 14,300 rejected time points, `signoff sim signoff/roctan.toml linearity --corner tt --samples 2 -j 2`), inside the 458 to 748 s that the 24 turns took before, and a fast-mode turn 571.9 and 579.7 s. The comparator block run of the post script adds about 36 s. The same turn without the saves was not rerun on the same machine load, so the change is not yet measured against its own baseline.

The clean-clone CI run of commit 8476498 (`.ci/run` with an empty HOME and shared/ beside the clone, 8 cores) took 73.6 minutes of wall time and 485 CPU minutes, with exit 0: SIGNOFF PASS for the converter and the comparator, SIGNOFF OPEN for the core (lag_spread). The converter's spec check took 61.5 minutes and its faults 8.6. A rotate turn took 711 to 916 s of analysis and its encoder side run about 2 minutes, a standstill run 124 to 179 s.

The clean-clone CI run of commit f4c57ef, which added the converter-loaded loop bench and held the 35 kOhm nulling resistors, took 112.7 minutes of wall time and 756 CPU minutes and exited 2: SIGNOFF PASS for the comparator, SIGNOFF OPEN for the core (lag_spread), and SIGNOFF FAIL for the converter, whose spec check (93.2 minutes) had three low-power linearity turns at ss_cold stop with "timestep too small", so the DNL, INL and model agreement rows gave no value there; its faults passed 4 of 4 in 13.9 minutes. Its rotate turns took the same numbers of time points as earlier runs at 1.3 to 1.45 times the CPU time, and a loop run took 4.7 to 7.3 minutes. The amplifier went back to 22 kOhm and the small_miller fault to the lumped-load row in the commit after it. The landing CI run of its last commit, d84fdde, took 5138 s (85.6 minutes).

The clean-clone CI run of commit a980de4 (`.ci/run` with an empty HOME and shared/ beside the clone, 8 cores), with the 35 kOhm nulling resistors and the linearity deck's 1 TOhm node shunt, took 87.7 minutes of wall time and 578 CPU minutes, with exit 0: SIGNOFF PASS for the converter and the comparator, SIGNOFF OPEN for the core (lag_spread). The converter's spec check took 73.7 minutes and its faults 9.7; all 24 linearity turns ran to their end.

The clean-clone CI run of commit 8466e73, which ran the comparator's right tie column the full height, took 102.4 minutes of wall time and 665 CPU minutes and exited 2: SIGNOFF PASS for the comparator, SIGNOFF OPEN for the core (lag_spread), and SIGNOFF FAIL for the converter, whose loop settle at ss_cold in low-power mode stopped with "timestep too small" at 16.2 us, so the two phase-margin rows gave no value there. The loop bench settles with 5 ns steps since (see the failure notes). The clean-clone CI run of commit 0352896 (`.ci/run` with an empty HOME and shared/ beside the clone, 8 cores) took 97.3 minutes of wall time and 627 CPU minutes, with exit 0: SIGNOFF PASS for the converter and the comparator, SIGNOFF OPEN for the core (lag_spread). The converter's spec check took 81.9 minutes and its faults 10.9; a loop settle took 220 to 413 s of analysis.

## Documents

- `doc/datasheet.md` gives the pins, the conversion, every row of the specification with its worst figure, and the plots.
- `doc/design_review.rst` holds the review of the plan, with the run that covers each finding.
- `doc/design_failures.rst` keeps a note for each design failure met so far, with its cause and fix.
