.subckt core vdd vss f1p f1n f2p f2n ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7
+ icas1 icas2 icas3 icas4 icas5 icas6 icas7 t1 t2 t3 t4 t5 t6 t7
xladder f1p f1n f2p f2n a1 a2 a3 a4 a5 a6 a7 b1 b2 b3 b4 b5 b6 b7 vss ladder

* TAP DELAY MATCHING
* Each tap lags by its Elmore delay along the string, 90 kOhm times the comparator input
* capacitance at tap 1 and 227 kOhm at taps 5 and 6. Series rppd ahead of the other
* comparators brings every input to the 227 kOhm of tap 6, so the seven lags match in
* both modes and at every corner, whatever the input capacitance. Pieces are 100 um
* (12.96 kOhm at tt), drawn as listed.
xsa1_1 a1      sa1_1   vss rppd w=2u l=100u b=0
xsa1_2 sa1_1   sa1_2   vss rppd w=2u l=100u b=0
xsa1_3 sa1_2   sa1_3   vss rppd w=2u l=100u b=0
xsa1_4 sa1_3   sa1_4   vss rppd w=2u l=100u b=0
xsa1_5 sa1_4   sa1_5   vss rppd w=2u l=100u b=0
xsa1_6 sa1_5   sa1_6   vss rppd w=2u l=100u b=0
xsa1_7 sa1_6   sa1_7   vss rppd w=2u l=100u b=0
xsa1_8 sa1_7   sa1_8   vss rppd w=2u l=100u b=0
xsa1_9 sa1_8   sa1_9   vss rppd w=2u l=100u b=0
xsa1_10 sa1_9   sa1_10  vss rppd w=2u l=100u b=0
xsa1_11 sa1_10  a1_in   vss rppd w=2u l=100u b=0
xsb1_1 b1      sb1_1   vss rppd w=2u l=100u b=0
xsb1_2 sb1_1   sb1_2   vss rppd w=2u l=100u b=0
xsb1_3 sb1_2   sb1_3   vss rppd w=2u l=100u b=0
xsb1_4 sb1_3   sb1_4   vss rppd w=2u l=100u b=0
xsb1_5 sb1_4   sb1_5   vss rppd w=2u l=100u b=0
xsb1_6 sb1_5   sb1_6   vss rppd w=2u l=100u b=0
xsb1_7 sb1_6   sb1_7   vss rppd w=2u l=100u b=0
xsb1_8 sb1_7   sb1_8   vss rppd w=2u l=100u b=0
xsb1_9 sb1_8   sb1_9   vss rppd w=2u l=100u b=0
xsb1_10 sb1_9   sb1_10  vss rppd w=2u l=100u b=0
xsb1_11 sb1_10  b1_in   vss rppd w=2u l=100u b=0
xsa2_1 a2      sa2_1   vss rppd w=2u l=100u b=0
xsa2_2 sa2_1   sa2_2   vss rppd w=2u l=100u b=0
xsa2_3 sa2_2   sa2_3   vss rppd w=2u l=100u b=0
xsa2_4 sa2_3   sa2_4   vss rppd w=2u l=100u b=0
xsa2_5 sa2_4   sa2_5   vss rppd w=2u l=100u b=0
xsa2_6 sa2_5   a2_in   vss rppd w=2u l=100u b=0
xsb2_1 b2      sb2_1   vss rppd w=2u l=100u b=0
xsb2_2 sb2_1   sb2_2   vss rppd w=2u l=100u b=0
xsb2_3 sb2_2   sb2_3   vss rppd w=2u l=100u b=0
xsb2_4 sb2_3   sb2_4   vss rppd w=2u l=100u b=0
xsb2_5 sb2_4   sb2_5   vss rppd w=2u l=100u b=0
xsb2_6 sb2_5   b2_in   vss rppd w=2u l=100u b=0
xsa3_1 a3      sa3_1   vss rppd w=2u l=100u b=0
xsa3_2 sa3_1   sa3_2   vss rppd w=2u l=100u b=0
xsa3_3 sa3_2   a3_in   vss rppd w=2u l=100u b=0
xsb3_1 b3      sb3_1   vss rppd w=2u l=100u b=0
xsb3_2 sb3_1   sb3_2   vss rppd w=2u l=100u b=0
xsb3_3 sb3_2   b3_in   vss rppd w=2u l=100u b=0
xsa4_1 a4      a4_in   vss rppd w=2u l=100u b=0
xsb4_1 b4      b4_in   vss rppd w=2u l=100u b=0
xsa7_1 a7      a7_in   vss rppd w=2u l=100u b=0
xsb7_1 b7      b7_in   vss rppd w=2u l=100u b=0

* FINE COMPARATORS
* Each takes its hysteresis from its own output, a Schmitt trigger on the tap pair.
xcmp1 vdd vss a1_in b1_in t1 t1 ibias1 icas1 comparator
xcmp2 vdd vss a2_in b2_in t2 t2 ibias2 icas2 comparator
xcmp3 vdd vss a3_in b3_in t3 t3 ibias3 icas3 comparator
xcmp4 vdd vss a4_in b4_in t4 t4 ibias4 icas4 comparator
xcmp5 vdd vss a5 b5 t5 t5 ibias5 icas5 comparator
xcmp6 vdd vss a6 b6 t6 t6 ibias6 icas6 comparator
xcmp7 vdd vss a7_in b7_in t7 t7 ibias7 icas7 comparator

.ends core
