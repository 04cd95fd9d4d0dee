Roctan channel amplifier loops loaded by the converter

* Each channel amplifier is broken at its output pins inside the converter, with the fold,
* the strings and fine comparators, the octant comparators, the encoder's input buffers, the
* gain network and the CMFB sense on the load side. This deck settles the converter at each
* sensor angle and writes its node voltages; benches/loop_post.py then solves the operating
* point from them and reads both loops of both amplifiers there (benches/loop_ac.sp).
.param fast=0 bridge_mv=20 angle_deg=3
.param deflection={bridge_mv*1m/vdd}

* SETTLE
* In low-power mode the amplifiers' output common mode settles only after about 25 us at
* ss_cold, so that mode rests 50 us at the first angle and 25 us at each further one.
.param settle_s={fast > 0.5 ? 20u : 50u}
.param hold_s={fast > 0.5 ? 10u : 25u}
.param turn_s=2u
.param rest1_s={settle_s}
.param rest2_s={rest1_s + turn_s + hold_s}
.csparam rest1_s={rest1_s}
.csparam rest2_s={rest2_s}
.csparam rest3_s={rest2_s + turn_s + hold_s}
* The settle took at most 12,969 time points in fast mode and 24,341 in low-power mode (ss_cold).
* An amplifier that rings through the settle takes many more, so a settle stops as failed at
* about twice these counts.
.csparam max_points={fast > 0.5 ? 26000 : 49000}

* SETTLE COMPENSATION
* Only while the bench settles, 5 pF more across each amplifier's Miller capacitor holds the
* loops still whatever their own compensation; capacitors leave the operating point as it is.
* The loop runs set settle_cap to 0. The nodes are the amplifier's own, as in ip/ota.sp.
.param settle_cap=5p
csettlep_s xamp_s.zerop drive_sp {settle_cap}
csettlen_s xamp_s.zeron drive_sn {settle_cap}
csettlep_c xamp_c.zerop drive_cp {settle_cap}
csettlen_c xamp_c.zeron drive_cn {settle_cap}

* NUMERICS
* The 1 TOhm shunt on every node (1 pA at 1 V) gives floating nets a DC path, as in the
* standstill bench: on the extracted core Newton fails without it, even from the settled state.
.option abstol=1e-12 chgtol=1e-15 rshunt=1e12

* SUPPLIES
* The bridges and the vcm divider run from a bench supply of their own. Every node starts at
* 0 V in the settle, so the supplies rise over 1 us.
vvdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vbridge bridge 0 dc {vdd} pwl(0 0 1u {vdd})
vfast fast 0 dc {fast*vdd} pwl(0 0 1u {fast*vdd})

* SENSOR
* Each output is the Thevenin equivalent of its half bridge, 1 kOhm behind a B source. In the
* settle the sensor turns forward and rests at each angle of the loop runs; each loop run
* holds it at angle_deg. Keep the angles in step with ANGLES in roctan_meas/loop.py.
vangle angle 0 dc {angle_deg} pwl(0 3 {rest1_s} 3 {rest1_s + turn_s} 47 {rest2_s} 47 {rest2_s + turn_s} 86)
.func phase() {v(angle) * pi / 180}
bsinp sinp_open 0 v = 0.5 * v(bridge) * (1 + {deflection} * sin(phase()))
bsinn sinn_open 0 v = 0.5 * v(bridge) * (1 - {deflection} * sin(phase()))
bcosp cosp_open 0 v = 0.5 * v(bridge) * (1 + {deflection} * cos(phase()))
bcosn cosn_open 0 v = 0.5 * v(bridge) * (1 - {deflection} * cos(phase()))
rsinp sinp_open sinp 1k
rsinn sinn_open sinn 1k
rcosp cosp_open cosp 1k
rcosn cosn_open cosn 1k

* MID-RAIL REFERENCE
rvcm1 bridge vcm 100k
rvcm2 vcm 0 100k

* CONVERTER
* This repeats roctan_analog in ip/roctan.sp with both amplifiers broken at their outputs.
* Keep the two in step. Everything but the amplifier itself, its own CMFB sense pins
* included, stays on the load side of the break.
xbias vdd 0 fast iamp_s iamp_c ifold icmp1 icmp2 icmp3 icmp4 icmp5 icmp6 icmp7 icmp_s icmp_c icmp_m
+ icas1 icas2 icas3 icas4 icas5 icas6 icas7 icas_s icas_c icas_m imon bias
ximon imon imon 0 0 sg13_lv_nmos w=2u l=4u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

xnet_s sinn sinp sp sn sum_sp sum_sn 0 gain_network
xamp_s vdd 0 sum_sn sum_sp drive_sp drive_sn sp sn vcm iamp_s ota
xnet_c cosn cosp cp cn sum_cp sum_cn 0 gain_network
xamp_c vdd 0 sum_cn sum_cp drive_cp drive_cn cp cn vcm iamp_c ota

xrs_p sp sp_in 0 rppd w=2u l=1122u b=0
xrs_n sn sn_in 0 rppd w=2u l=1122u b=0
xrc_p cp cp_in 0 rppd w=2u l=1122u b=0
xrc_n cn cn_in 0 rppd w=2u l=1122u b=0
xrm_p mp mp_in 0 rppd w=2u l=657u b=0
xrm_n mn mn_in 0 rppd w=2u l=657u b=0
xcmp_s vdd 0 sp_in sn_in s s_raw icmp_s icas_s comparator
xcmp_c vdd 0 cp_in cn_in c c_raw icmp_c icas_c comparator
xcmp_m vdd 0 mp_in mn_in m m_raw icmp_m icas_m comparator

xfold vdd 0 sp sn cp cn s_raw c_raw m_raw ifold ap an bp bn f1p f1n f2p f2n s c m mp mn fold

xcore vdd 0 f1p f1n f2p f2n icmp1 icmp2 icmp3 icmp4 icmp5 icmp6 icmp7
+ icas1 icas2 icas3 icas4 icas5 icas6 icas7 t1 t2 t3 t4 t5 t6 t7 core

* ENCODER INPUTS
xbuffers vdd 0 s c m t1 t2 t3 t4 t5 t6 t7 s_buf c_buf m_buf t1_buf t2_buf t3_buf t4_buf t5_buf t6_buf t7_buf
+ encoder_buffers

* LOOP BREAKS
* Zero-volt sources in series with the outputs and current sources on the amplifier side
* leave the operating point of the closed loops unchanged.
vbreakp_s sp drive_sp dc 0 ac 0
vbreakn_s sn drive_sn dc 0 ac 0
iinjp_s 0 drive_sp dc 0 ac 0
iinjn_s 0 drive_sn dc 0 ac 0
vbreakp_c cp drive_cp dc 0 ac 0
vbreakn_c cn drive_cn dc 0 ac 0
iinjp_c 0 drive_cp dc 0 ac 0
iinjn_c 0 drive_cn dc 0 ac 0

.include $ROOT/ip/encoder.sp

.control
set num_threads=1

* SETTLING
* Newton alone leaves the Schmitt comparators and lockout latches undecided. So the state at
* each angle comes from a transient from zero, which starts the bias and settles the
* amplifiers, the bits and the lockouts, and its node voltages at the end of each rest are
* the nodeset of the loop runs. The step is 5 ns: with 20 ns the settle stopped at tt in fast
* mode, and with 10 ns at ss_cold in low-power mode, with "timestep too small", the second as
* the sign comparator's output rose into its lockout latch during the start from zero.
let points = 0
save vdd
stop after $&max_points
stop when time > $&rest1_s
tran 5n $&rest3_s 0 5n uic
let points = length(time)
if points < max_points
  wrnodev settled_3.ic
  delete all
  stop after $&max_points
  stop when time > $&rest2_s
  resume
  let points = length(time)
end
if points < max_points
  wrnodev settled_47.ic
  delete all
  stop after $&max_points
  resume
  let points = length(time)
end
let reached = time[length(time) - 1]
if (points < max_points) and (reached > 0.999999*rest3_s)
  wrnodev settled_86.ic
else
  echo "error: the settle stopped at $&reached s after $&max_points time points"
end
echo "settle_points = $&points"
rusage all
.endc
.end
