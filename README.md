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
| channel amplifier | `ip/ota.sp` | `benches/ota.sp`, `benches/loop.sp` |
| gain network | `ip/gain_network.sp` | `benches/ota.sp` |
| comparator | `ip/comparator.sp` | `benches/comparator.sp` |
| fold and lockout | `ip/fold.sp` | `benches/fold.sp` |
| strings | `ip/ladder.sp` | `benches/ladder.sp` |
| core (strings and fine comparators) | `ip/core.sp` | |
| converter top | `ip/roctan.sp` (`roctan`, and `roctan_analog` without the encoder) | `benches/turn.sp`, `benches/linearity.sp`, `benches/standstill.sp`, `benches/noise.sp` |
| encoder | `rtl/encoder.sv`, `ip/encoder.sp` (input buffers and co-simulation wrapper) | `tests/rtl/`, `flow/encoder/`, `benches/replay.sv` |

The fold has two more ports than the plan's list, `mp` and `mn`, which carry the subtraction pair's midpoints to the magnitude comparator. The sign comparators read the amplifier outputs through 50 kOhm of rppd, the source resistance of tap 7, so that their input delay comes nearer to the other comparators' (see the failure notes).

## Results

Every figure below is from the schematic (no block is drawn yet). Unless the run column says otherwise, it comes from `signoff run signoff/roctan.toml` in a CI run on a clean clone, at every corner the row names (tt, ss_cold and ff_hot unless the row is held at tt alone), and the value is the worst of them. `signoff/pending` lists every row that is not met everywhere.

| figure | run | value | limit |
|---|---|---|---|
| codes in order, fast mode, 100 kHz | rotate, all corners | 64 | 64 |
| codes in order, low-power mode, 10 kHz | rotate, all corners | 64 | 64 |
| codes in order, low-power mode, 300 mV (our own row) | rotate, ss_cold | 64 | 64 |
| transition error, fast mode | rotate, all corners | 0.72 LSB (ff_hot) | 1 LSB |
| transition error, low-power mode | rotate, all corners | 0.16 LSB (ff_hot) | 1 LSB |
| supply current, fast mode | rotate, tt | 267 uA | 350 uA |
| supply current, low-power mode | rotate, tt | 72.4 uA | 80 uA |
| DNL, 4 mismatch samples, fast mode, 1 kHz | linearity, tt, `make linearity` outside CI | 0.10 to 0.17 LSB | 0.5 LSB |
| INL, 4 mismatch samples, fast mode, 1 kHz | linearity, tt, `make linearity` outside CI | 0.18 to 0.79 LSB | 1 LSB |
| code changes beyond the expected one, sensor at rest past the 63/0 edge, low-power mode, 300 mV (our own row) | standstill, tt and ss_cold (no value at ff_hot) | 0 | 0 |
| phase margin, differential loop | loop, all corners, both modes | 73.9 deg | 55 deg |
| phase margin, common-mode loop | loop, all corners, both modes | 69.5 deg | 55 deg |
| bias settling | startup, tt (no value at ss_cold and ff_hot) | 6.65 us | 100 us |
| encoder bench failures, unknown outputs after reset | encoder (Icarus, RTL) | 0, 0 | 0, 0 |
| encoder route violations, setup and hold slack at 100 MHz | flow (stock OpenROAD flow) | 0, 4.71 ns, 0.106 ns | 0, 0 ns, 0 ns |

The DNL and INL figures were taken before the sign comparators got their 50 kOhm input resistors.

The loop bench breaks the amplifier's loop with the gain network, the bridge and a lumped load of the strings (67 kOhm and 1 pF a side), not yet inside the whole converter. Its common-mode figure comes from the closed-loop response of the output common mode to `vcm`, which read 2 to 9 degrees higher than a Tian break at the CMFB sense gate made once outside CI (lowest by Tian: 65.7 degrees).

## Use

| command | what it does |
|---|---|
| `make` | builds everything from source (the encoder for ngspice's `d_cosim`) |
| `make test` | runs the pytest cases, then `signoff run` on every configuration in `signoff/` |
| `make rotate` | turns the whole converter once at tt in fast mode, prints the code sequence, DNL and INL, and writes `build/rotate.png` |
| `make linearity` | runs the 1 kHz linearity turn at tt, four mismatch samples in each mode (several CPU hours) |

The project needs these tools on the machine: ngspice with `d_cosim`, Icarus Verilog, Yosys, OpenROAD with its flow scripts (`$FLOW_HOME`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row. Its last line is the verdict, and only SIGNOFF PASS is signed off. `.ci/run` installs the pinned Python packages of `requirements.txt`, calls `make test` and prints `signoff/pending`.

## Run time

One whole-converter turn at tt took about 13 minutes in fast mode (100 kHz), about 20 minutes in low-power mode (10 kHz) and about 18 minutes for a 1 kHz linearity turn, each on one core with other simulations sharing the 8 cores. That is over the 5 CPU minutes the plan allows a turn. The whole CI run (`.ci/run` on a clean clone, 8 cores) took 18 minutes of wall time and 92 minutes of CPU. A 2 us piece of the fast turn spent half of its 190 s in the operating point (gmin stepping fails), and the transient rejects about half of its time points around the clock edges. The linearity rows need 24 such turns, so the linearity bench runs by `make linearity` and not in CI.

## Documents

- `doc/design_review.rst` holds the review of the plan, with the run that covers each finding.
- `doc/design_failures.rst` keeps a note for each design failure met so far, with its cause and fix.
