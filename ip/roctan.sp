.subckt roctan_analog vdd vss sinp sinn cosp cosn vcm fast s c m t1 t2 t3 t4 t5 t6 t7

* BIAS
xbias vdd vss fast iamp_s iamp_c ifold icmp1 icmp2 icmp3 icmp4 icmp5 icmp6 icmp7 icmp_s icmp_c icmp_m
+ icas1 icas2 icas3 icas4 icas5 icas6 icas7 icas_s icas_c icas_m imon bias
ximon imon imon vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u   $ spare output, parked on a diode

* CHANNEL AMPLIFIERS
* The bridge's minus side feeds the network's plus input, so S = +10 (sinp - sinn).
xnet_s sinn sinp sp sn sum_sp sum_sn vss gain_network
xamp_s vdd vss sum_sn sum_sp sp sn sp sn vcm iamp_s ota
xnet_c cosn cosp cp cn sum_cp sum_cn vss gain_network
xamp_c vdd vss sum_cn sum_cp cp cn cp cn vcm iamp_c ota

* OCTANT DECISIONS
* The sign and magnitude comparators take their hysteresis from the held bit (R11).
* The fine comparators lag by the Elmore delay of their taps, 90 to 227 kOhm times the
* comparator's input capacitance, 189 kOhm on average. Series rppd gives the octant
* comparators, the same drawn cell, a source resistance 54 kOhm short of that mean (the
* subtraction pair's midpoints present 50 kOhm, the amplifiers almost none), so the fold
* switches 0.2 LSB ahead of the mean fine decision in fast mode and the taps have settled
* on the new fold before the first fine transition of the octant. Matched exactly, that
* transition came 0.6 LSB late. The sign comparators get 10 kOhm more, because S crosses
* zero 1.3 times steeper than the mean tap and the comparator answers a steeper ramp sooner.
xrs_p sp sp_in vss rppd w=2u l=1122u b=0
xrs_n sn sn_in vss rppd w=2u l=1122u b=0
xrc_p cp cp_in vss rppd w=2u l=1122u b=0
xrc_n cn cn_in vss rppd w=2u l=1122u b=0
xrm_p mp mp_in vss rppd w=2u l=657u b=0
xrm_n mn mn_in vss rppd w=2u l=657u b=0
xcmp_s vdd vss sp_in sn_in s s_raw icmp_s icas_s comparator
xcmp_c vdd vss cp_in cn_in c c_raw icmp_c icas_c comparator
xcmp_m vdd vss mp_in mn_in m m_raw icmp_m icas_m comparator

* FOLD
xfold vdd vss sp sn cp cn s_raw c_raw m_raw ifold ap an bp bn f1p f1n f2p f2n s c m mp mn fold

* CORE
xcore vdd vss f1p f1n f2p f2n icmp1 icmp2 icmp3 icmp4 icmp5 icmp6 icmp7
+ icas1 icas2 icas3 icas4 icas5 icas6 icas7 t1 t2 t3 t4 t5 t6 t7 core

.ends roctan_analog


.subckt roctan vdd vss sinp sinn cosp cosn vcm fast clk rst_n code0 code1 code2 code3 code4 code5 latency=30n
xanalog vdd vss sinp sinn cosp cosn vcm fast s c m t1 t2 t3 t4 t5 t6 t7 roctan_analog
xencoder vdd vss clk rst_n s c m t1 t2 t3 t4 t5 t6 t7 code0 code1 code2 code3 code4 code5 encoder_digital latency={latency}
.ends roctan
