# Roctan

Roctan is an angle-to-digital converter IP for AMR position sensors on IHP SG13G2 at 1.2 V. It takes the sine and cosine bridges of the sensor and returns a 6-bit absolute angle, 64 codes per electrical period, independently of the signal amplitude. Two fully differential channel amplifiers lift the bridge signals, a transmission-gate fold maps them into the first octant, and two nonlinear rppd strings with seven continuous-time comparators resolve the angle inside the octant. Three octant comparators steer the fold, and a clocked encoder forms the code.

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

## Status

The converter is being built block by block. Every row of the specification and every part that is not built yet stands in `signoff/pending`, which CI prints at the end of each run. No figure is claimed yet.

## Use

| command | what it does |
|---|---|
| `make` | builds everything from source |
| `make test` | runs the pytest cases, then `signoff run` on every configuration in `signoff/` |

The project needs these tools on the machine: ngspice, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row. Its last line is the verdict, and only SIGNOFF PASS is signed off. `.ci/run` installs the pinned Python packages of `requirements.txt` and calls `make test`.
