.subckt core vdd vss f1p f1n f2p f2n ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7
+ icas1 icas2 icas3 icas4 icas5 icas6 icas7 t1 t2 t3 t4 t5 t6 t7

xladder f1p f1n f2p f2n a1 a2 a3 a4 a5 a6 a7 b1 b2 b3 b4 b5 b6 b7 vss ladder

* FINE COMPARATORS
* Each takes its hysteresis from its own output, a Schmitt trigger on the tap pair.
xcmp1 vdd vss a1 b1 t1 t1 ibias1 icas1 comparator
xcmp2 vdd vss a2 b2 t2 t2 ibias2 icas2 comparator
xcmp3 vdd vss a3 b3 t3 t3 ibias3 icas3 comparator
xcmp4 vdd vss a4 b4 t4 t4 ibias4 icas4 comparator
xcmp5 vdd vss a5 b5 t5 t5 ibias5 icas5 comparator
xcmp6 vdd vss a6 b6 t6 t6 ibias6 icas6 comparator
xcmp7 vdd vss a7 b7 t7 t7 ibias7 icas7 comparator

.ends core
