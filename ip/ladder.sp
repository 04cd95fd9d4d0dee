.subckt ladder f1p f1n f2p f2n a1 a2 a3 a4 a5 a6 a7 b1 b2 b3 b4 b5 b6 b7 vss

* Tap k sits at x_k = 1/(1 + cot(k * 5.625 deg)) of 200 kOhm from the f1 end. Both end
* segments are 0.6 kOhm short, the nominal series resistance of two fold gates and the
* amplifier output, so that the taps sit right as seen from the amplifier.
* Each segment is drawn as straight rppd pieces, 2 um wide, joined on Metal1: whole units of
* 34.955 um and at most one trim piece. A piece measures 35 Ohm + 129.22 Ohm/um at tt, so a
* unit is 4552 Ohm and every tap lies within 1 Ohm of its former resistance from the f1 end.
* The pieces are listed exactly as drawn, since LVS merges them back into one segment.

* STRING A, f1p to f2n
xra1_1 f1p     ra1_1   vss rppd w=2u l=34.955u b=0
xra1_2 ra1_1   ra1_2   vss rppd w=2u l=34.955u b=0
xra1_3 ra1_2   ra1_3   vss rppd w=2u l=34.955u b=0
xra1_4 ra1_3   a1      vss rppd w=2u l=28.18u b=0
xra2_1 a1      ra2_1   vss rppd w=2u l=34.955u b=0
xra2_2 ra2_1   ra2_2   vss rppd w=2u l=34.955u b=0
xra2_3 ra2_2   ra2_3   vss rppd w=2u l=34.955u b=0
xra2_4 ra2_3   a2      vss rppd w=2u l=12.06u b=0
xra3_1 a2      ra3_1   vss rppd w=2u l=34.955u b=0
xra3_2 ra3_1   ra3_2   vss rppd w=2u l=34.955u b=0
xra3_3 ra3_2   a3      vss rppd w=2u l=32.72u b=0
xra4_1 a3      ra4_1   vss rppd w=2u l=34.955u b=0
xra4_2 ra4_1   ra4_2   vss rppd w=2u l=34.955u b=0
xra4_3 ra4_2   a4      vss rppd w=2u l=22.38u b=0
xra5_1 a4      ra5_1   vss rppd w=2u l=34.955u b=0
xra5_2 ra5_1   ra5_2   vss rppd w=2u l=34.955u b=0
xra5_3 ra5_2   a5      vss rppd w=2u l=15.08u b=0
xra6_1 a5      ra6_1   vss rppd w=2u l=34.955u b=0
xra6_2 ra6_1   ra6_2   vss rppd w=2u l=34.955u b=0
xra6_3 ra6_2   a6      vss rppd w=2u l=10.09u b=0
xra7_1 a6      ra7_1   vss rppd w=2u l=34.955u b=0
xra7_2 ra7_1   ra7_2   vss rppd w=2u l=34.955u b=0
xra7_3 ra7_2   a7      vss rppd w=2u l=6.99u b=0
xra8_1 a7      ra8_1   vss rppd w=2u l=34.955u b=0
xra8_2 ra8_1   ra8_2   vss rppd w=2u l=34.955u b=0
xra8_3 ra8_2   ra8_3   vss rppd w=2u l=34.955u b=0
xra8_4 ra8_3   ra8_4   vss rppd w=2u l=34.955u b=0
xra8_5 ra8_4   ra8_5   vss rppd w=2u l=34.955u b=0
xra8_6 ra8_5   ra8_6   vss rppd w=2u l=34.955u b=0
xra8_7 ra8_6   ra8_7   vss rppd w=2u l=34.955u b=0
xra8_8 ra8_7   ra8_8   vss rppd w=2u l=34.955u b=0
xra8_9 ra8_8   ra8_9   vss rppd w=2u l=34.955u b=0
xra8_10 ra8_9   ra8_10  vss rppd w=2u l=34.955u b=0
xra8_11 ra8_10  ra8_11  vss rppd w=2u l=34.955u b=0
xra8_12 ra8_11  ra8_12  vss rppd w=2u l=34.955u b=0
xra8_13 ra8_12  ra8_13  vss rppd w=2u l=34.955u b=0
xra8_14 ra8_13  ra8_14  vss rppd w=2u l=34.955u b=0
xra8_15 ra8_14  ra8_15  vss rppd w=2u l=34.955u b=0
xra8_16 ra8_15  ra8_16  vss rppd w=2u l=34.955u b=0
xra8_17 ra8_16  ra8_17  vss rppd w=2u l=34.955u b=0
xra8_18 ra8_17  ra8_18  vss rppd w=2u l=34.955u b=0
xra8_19 ra8_18  ra8_19  vss rppd w=2u l=34.955u b=0
xra8_20 ra8_19  ra8_20  vss rppd w=2u l=34.955u b=0
xra8_21 ra8_20  ra8_21  vss rppd w=2u l=34.955u b=0
xra8_22 ra8_21  ra8_22  vss rppd w=2u l=34.955u b=0
xra8_23 ra8_22  ra8_23  vss rppd w=2u l=34.955u b=0
xra8_24 ra8_23  f2n     vss rppd w=2u l=34.955u b=0

* STRING B, f1n to f2p
xrb1_1 f1n     rb1_1   vss rppd w=2u l=34.955u b=0
xrb1_2 rb1_1   rb1_2   vss rppd w=2u l=34.955u b=0
xrb1_3 rb1_2   rb1_3   vss rppd w=2u l=34.955u b=0
xrb1_4 rb1_3   b1      vss rppd w=2u l=28.18u b=0
xrb2_1 b1      rb2_1   vss rppd w=2u l=34.955u b=0
xrb2_2 rb2_1   rb2_2   vss rppd w=2u l=34.955u b=0
xrb2_3 rb2_2   rb2_3   vss rppd w=2u l=34.955u b=0
xrb2_4 rb2_3   b2      vss rppd w=2u l=12.06u b=0
xrb3_1 b2      rb3_1   vss rppd w=2u l=34.955u b=0
xrb3_2 rb3_1   rb3_2   vss rppd w=2u l=34.955u b=0
xrb3_3 rb3_2   b3      vss rppd w=2u l=32.72u b=0
xrb4_1 b3      rb4_1   vss rppd w=2u l=34.955u b=0
xrb4_2 rb4_1   rb4_2   vss rppd w=2u l=34.955u b=0
xrb4_3 rb4_2   b4      vss rppd w=2u l=22.38u b=0
xrb5_1 b4      rb5_1   vss rppd w=2u l=34.955u b=0
xrb5_2 rb5_1   rb5_2   vss rppd w=2u l=34.955u b=0
xrb5_3 rb5_2   b5      vss rppd w=2u l=15.08u b=0
xrb6_1 b5      rb6_1   vss rppd w=2u l=34.955u b=0
xrb6_2 rb6_1   rb6_2   vss rppd w=2u l=34.955u b=0
xrb6_3 rb6_2   b6      vss rppd w=2u l=10.09u b=0
xrb7_1 b6      rb7_1   vss rppd w=2u l=34.955u b=0
xrb7_2 rb7_1   rb7_2   vss rppd w=2u l=34.955u b=0
xrb7_3 rb7_2   b7      vss rppd w=2u l=6.99u b=0
xrb8_1 b7      rb8_1   vss rppd w=2u l=34.955u b=0
xrb8_2 rb8_1   rb8_2   vss rppd w=2u l=34.955u b=0
xrb8_3 rb8_2   rb8_3   vss rppd w=2u l=34.955u b=0
xrb8_4 rb8_3   rb8_4   vss rppd w=2u l=34.955u b=0
xrb8_5 rb8_4   rb8_5   vss rppd w=2u l=34.955u b=0
xrb8_6 rb8_5   rb8_6   vss rppd w=2u l=34.955u b=0
xrb8_7 rb8_6   rb8_7   vss rppd w=2u l=34.955u b=0
xrb8_8 rb8_7   rb8_8   vss rppd w=2u l=34.955u b=0
xrb8_9 rb8_8   rb8_9   vss rppd w=2u l=34.955u b=0
xrb8_10 rb8_9   rb8_10  vss rppd w=2u l=34.955u b=0
xrb8_11 rb8_10  rb8_11  vss rppd w=2u l=34.955u b=0
xrb8_12 rb8_11  rb8_12  vss rppd w=2u l=34.955u b=0
xrb8_13 rb8_12  rb8_13  vss rppd w=2u l=34.955u b=0
xrb8_14 rb8_13  rb8_14  vss rppd w=2u l=34.955u b=0
xrb8_15 rb8_14  rb8_15  vss rppd w=2u l=34.955u b=0
xrb8_16 rb8_15  rb8_16  vss rppd w=2u l=34.955u b=0
xrb8_17 rb8_16  rb8_17  vss rppd w=2u l=34.955u b=0
xrb8_18 rb8_17  rb8_18  vss rppd w=2u l=34.955u b=0
xrb8_19 rb8_18  rb8_19  vss rppd w=2u l=34.955u b=0
xrb8_20 rb8_19  rb8_20  vss rppd w=2u l=34.955u b=0
xrb8_21 rb8_20  rb8_21  vss rppd w=2u l=34.955u b=0
xrb8_22 rb8_21  rb8_22  vss rppd w=2u l=34.955u b=0
xrb8_23 rb8_22  rb8_23  vss rppd w=2u l=34.955u b=0
xrb8_24 rb8_23  f2p     vss rppd w=2u l=34.955u b=0

.ends ladder
