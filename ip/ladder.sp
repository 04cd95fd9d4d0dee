.subckt ladder f1p f1n f2p f2n a1 a2 a3 a4 a5 a6 a7 b1 b2 b3 b4 b5 b6 b7 vss

* Tap k sits at x_k = 1/(1 + cot(k * 5.625 deg)) of 200 kOhm from the f1 end.
* rppd 2 um wide measures 35 Ohm + 129.22 Ohm/um at tt, so l = (R - 35 Ohm) / 129.22 Ohm/um.
* Both end segments are 0.6 kOhm short, the nominal series resistance of two fold
* gates and the amplifier output, so that the taps sit right as seen from the amplifier.

* STRING A, f1p to f2n
xra1 f1p a1  vss rppd w=2u l=133.86u b=0   $ 17.332 kOhm, 17.932 less the end resistance
xra2 a1  a2  vss rppd w=2u l=117.74u b=0   $ 15.250 kOhm
xra3 a2  a3  vss rppd w=2u l=103.17u b=0   $ 13.367 kOhm
xra4 a3  a4  vss rppd w=2u l=92.83u  b=0   $ 12.030 kOhm
xra5 a4  a5  vss rppd w=2u l=85.53u  b=0   $ 11.087 kOhm
xra6 a5  a6  vss rppd w=2u l=80.54u  b=0   $ 10.443 kOhm
xra7 a6  a7  vss rppd w=2u l=77.44u  b=0   $ 10.042 kOhm
xra8 a7  f2n vss rppd w=2u l=845.18u b=0   $ 109.249 kOhm, 109.849 less the end resistance

* STRING B, f1n to f2p
xrb1 f1n b1  vss rppd w=2u l=133.86u b=0
xrb2 b1  b2  vss rppd w=2u l=117.74u b=0
xrb3 b2  b3  vss rppd w=2u l=103.17u b=0
xrb4 b3  b4  vss rppd w=2u l=92.83u  b=0
xrb5 b4  b5  vss rppd w=2u l=85.53u  b=0
xrb6 b5  b6  vss rppd w=2u l=80.54u  b=0
xrb7 b6  b7  vss rppd w=2u l=77.44u  b=0
xrb8 b7  f2p vss rppd w=2u l=845.18u b=0

.ends ladder
