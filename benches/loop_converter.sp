Roctan channel amplifier loops loaded by the converter

.param fast=0 bridge_mv=20
.param deflection={bridge_mv*1m/vdd}

* SUPPLIES
* The bridges and the vcm divider run from a bench supply of their own.
vvdd vdd 0 {vdd}
vbridge bridge 0 {vdd}
vfast fast 0 {fast*vdd}

* SENSOR AT REST
* Each output is the Thevenin equivalent of its half bridge, 1 kOhm behind a B source.
vangle angle 0 dc 3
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
set wr_singlescale
set wr_vecnames

* OPERATING POINT
* Newton alone leaves the Schmitt comparators and lockout latches undecided, and a failed
* operating point falls back to a transient without a word. Every operating point, those of
* the ac runs included, is therefore a 20 us transient from zero, which settles the bias,
* the amplifiers, the bits and the lockouts. Each takes about a minute. With 50 ns steps
* the transient stopped at ff_hot with "timestep too small", so the step is 10 ns.
optran 0 0 0 10n 20u 0
save vdd s c m t1 t2 t3 t4 t5 t6 t7 sp sn cp cn f1p f1n f2p f2n
save drive_sp drive_sn drive_cp drive_cn
save vbreakp_s#branch vbreakn_s#branch vbreakp_c#branch vbreakn_c#branch

setplot new
set summary = $curplot
let pm_dm_worst = 1000
let pm_cm_worst = 1000
let ugf_dm_worst = 0
let ugf_cm_worst = 0
let states_ok = 1

foreach deg 3 47 86
  alter vangle dc = $deg

  * STATE
  * At these angles both signs are positive. m is high where |S| > |C|, and then the fold
  * puts C on f1, the smaller magnitude.
  op
  let half = v(vdd)/2
  let bit_s = v(s) gt half
  let bit_c = v(c) gt half
  let bit_m = v(m) gt half
  let fine = (v(t1) gt half) + (v(t2) gt half) + (v(t3) gt half) + (v(t4) gt half)
  let fine = fine + (v(t5) gt half) + (v(t6) gt half) + (v(t7) gt half)
  let sine_mv = 1000*(v(sp) - v(sn))
  let cosine_mv = 1000*(v(cp) - v(cn))
  let f1_mv = 1000*(v(f1p) - v(f1n))
  let f2_mv = 1000*(v(f2p) - v(f2n))
  let expect_m = abs(sin($deg*pi/180)) gt abs(cos($deg*pi/180))
  let smaller_mv = expect_m ? abs(cosine_mv) : abs(sine_mv)
  let larger_mv = expect_m ? abs(sine_mv) : abs(cosine_mv)
  let route_ok = (abs(f1_mv - smaller_mv) lt 0.1*smaller_mv) and (abs(f2_mv - larger_mv) lt 0.05*larger_mv)
  let state_ok = bit_s and bit_c and (bit_m eq expect_m) and route_ok
  echo "state at $deg deg: s $&bit_s c $&bit_c m $&bit_m fine $&fine, S $&sine_mv mV C $&cosine_mv mV, f1 $&f1_mv mV f2 $&f2_mv mV"
  echo "state at $deg deg: s $&v(s) c $&v(c) m $&v(m) t $&v(t1) $&v(t2) $&v(t3) $&v(t4) $&v(t5) $&v(t6) $&v(t7) V"
  if state_ok eq 0
    echo "error: the converter does not hold the state of $deg deg"
  end

  set state_ok = $&state_ok
  setplot $summary
  let states_ok = states_ok and $state_ok

  foreach amp s c

    * DIFFERENTIAL LOOP, VOLTAGE INJECTION
    alter vbreakp_$amp acmag = 1
    alter vbreakn_$amp acmag = 1
    alter vbreakn_$amp acphase = 180
    ac dec 40 10k 100meg
    let tv = -(v(drive_{$amp}p) - v(drive_{$amp}n))/(v({$amp}p) - v({$amp}n))
    set voltage_plot = $curplot

    * DIFFERENTIAL LOOP, CURRENT INJECTION
    alter vbreakp_$amp acmag = 0
    alter vbreakn_$amp acmag = 0
    alter iinjp_$amp acmag = 1
    alter iinjn_$amp acmag = 1
    alter iinjn_$amp acphase = 180
    ac dec 40 10k 100meg
    let iload = i(vbreakn_$amp) - i(vbreakp_$amp)
    let ti = (2 - iload)/iload
    let tv = {$voltage_plot}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let t_mag = mag(t)
    let t_deg = 180/pi*cph(t)
    let ugf = -1
    meas ac ugf when t_mag=1 fall=1
    if ugf gt 0
      meas ac phase find t_deg at=$&ugf
      let pm = 180 + phase
      let ugf_mhz = ugf/1e6
      echo "pm_dm_{$amp}_{$deg}_deg = $&pm"
      echo "ugf_dm_{$amp}_{$deg}_mhz = $&ugf_mhz"
    else
      let pm = -1000
      let ugf_mhz = 0
      echo "error: differential loop gain of amplifier $amp never crosses unity at $deg deg"
    end
    set loop_plot = $curplot
    setplot $summary
    let candidate = {$loop_plot}.pm
    if candidate lt pm_dm_worst
      let pm_dm_worst = candidate
      let ugf_dm_worst = {$loop_plot}.ugf_mhz
    end

    * COMMON-MODE LOOP, VOLTAGE INJECTION
    alter iinjp_$amp acmag = 0
    alter iinjn_$amp acmag = 0
    alter iinjn_$amp acphase = 0
    alter vbreakp_$amp acmag = 1
    alter vbreakn_$amp acmag = 1
    alter vbreakn_$amp acphase = 0
    ac dec 40 10k 100meg
    let tv = -(v(drive_{$amp}p) + v(drive_{$amp}n))/(v({$amp}p) + v({$amp}n))
    set voltage_plot = $curplot

    * COMMON-MODE LOOP, CURRENT INJECTION
    alter vbreakp_$amp acmag = 0
    alter vbreakn_$amp acmag = 0
    alter vbreakn_$amp acphase = 0
    alter iinjp_$amp acmag = 1
    alter iinjn_$amp acmag = 1
    ac dec 40 10k 100meg
    let iload = -(i(vbreakp_$amp) + i(vbreakn_$amp))
    let ti = (2 - iload)/iload
    let tv = {$voltage_plot}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let t_mag = mag(t)
    let t_deg = 180/pi*cph(t)
    let ugf = -1
    meas ac ugf when t_mag=1 fall=1
    if ugf gt 0
      meas ac phase find t_deg at=$&ugf
      let pm = 180 + phase
      let ugf_mhz = ugf/1e6
      echo "pm_cm_{$amp}_{$deg}_deg = $&pm"
      echo "ugf_cm_{$amp}_{$deg}_mhz = $&ugf_mhz"
    else
      let pm = -1000
      let ugf_mhz = 0
      echo "error: common-mode loop gain of amplifier $amp never crosses unity at $deg deg"
    end
    alter iinjp_$amp acmag = 0
    alter iinjn_$amp acmag = 0
    set loop_plot = $curplot
    setplot $summary
    let candidate = {$loop_plot}.pm
    if candidate lt pm_cm_worst
      let pm_cm_worst = candidate
      let ugf_cm_worst = {$loop_plot}.ugf_mhz
    end
  end
end

* WORST STATE
* A margin is only reported once every state held, and every loop crossed unity.
setplot $summary
if states_ok and (pm_dm_worst gt -1000) and (pm_cm_worst gt -1000)
  let pm_dm_deg = pm_dm_worst
  let pm_cm_deg = pm_cm_worst
  echo "pm_dm_deg = $&pm_dm_deg"
  echo "ugf_dm_mhz = $&ugf_dm_worst"
  echo "pm_cm_deg = $&pm_cm_deg"
  echo "ugf_cm_mhz = $&ugf_cm_worst"
end
rusage all
.endc
.end
