Roctan noise at the comparator inputs, an estimate from .noise

.param fast=0 bridge_mv=20
.csparam bridge_mv={bridge_mv}
.param angle_deg=23
.param radians={angle_deg*3.14159265358979/180}
.param deflection={bridge_mv*1m/vdd}
.param mode={fast}
.param iu={0.5u + 1.5u*mode}

* SUPPLIES
* The bridges and the mid-rail divider run from a bench supply of their own.
vvdd vdd 0 {vdd}
vbridge bridge 0 dc {vdd} ac 1

* SENSOR AT A FIXED ANGLE
* Wheatstone bridges of 2 kOhm arms, 1 kOhm from each output, at angle_deg to start.
rs1 bridge sinp r = {2k*(1 - deflection*sin(radians))}
rs2 sinp 0      r = {2k*(1 + deflection*sin(radians))}
rs3 bridge sinn r = {2k*(1 + deflection*sin(radians))}
rs4 sinn 0      r = {2k*(1 - deflection*sin(radians))}
rc1 bridge cosp r = {2k*(1 - deflection*cos(radians))}
rc2 cosp 0      r = {2k*(1 + deflection*cos(radians))}
rc3 bridge cosn r = {2k*(1 + deflection*cos(radians))}
rc4 cosn 0      r = {2k*(1 - deflection*cos(radians))}

* MID-RAIL REFERENCE
rvcm1 bridge vcm 500k
rvcm2 vcm 0 500k

* BIAS CURRENTS
* Ideal sources replace the bias block, so its own noise is left out of the estimate.
iamp_s vdd iamp_s {iu}
iamp_c vdd iamp_c {iu}
ifold vdd ifold {iu}
icmp_s vdd icmp_s {iu}
icmp_c vdd icmp_c {iu}
icmp_m vdd icmp_m {iu}
icas_s vdd icas_s {iu}
icas_c vdd icas_c {iu}
icas_m vdd icas_m {iu}
icmp1 vdd icmp1 {iu}
icmp2 vdd icmp2 {iu}
icmp3 vdd icmp3 {iu}
icmp4 vdd icmp4 {iu}
icmp5 vdd icmp5 {iu}
icmp6 vdd icmp6 {iu}
icmp7 vdd icmp7 {iu}
icas1 vdd icas1 {iu}
icas2 vdd icas2 {iu}
icas3 vdd icas3 {iu}
icas4 vdd icas4 {iu}
icas5 vdd icas5 {iu}
icas6 vdd icas6 {iu}
icas7 vdd icas7 {iu}

* CHANNEL AMPLIFIERS
xnet_s sinn sinp sp sn sum_sp sum_sn 0 gain_network
xamp_s vdd 0 sum_sn sum_sp sp sn sp sn vcm iamp_s ota
xnet_c cosn cosp cp cn sum_cp sum_cn 0 gain_network
xamp_c vdd 0 sum_cn sum_cp cp cn cp cn vcm iamp_c ota

* OCTANT COMPARATORS
* Octant 0 at both angles, so s = c = 1 and m = 0 are held by sources and no latch can flip.
vhigh high 0 {vdd}
vlow low 0 0
xrs_p sp sp_in 0 rppd w=2u l=1122u b=0
xrs_n sn sn_in 0 rppd w=2u l=1122u b=0
xrc_p cp cp_in 0 rppd w=2u l=1122u b=0
xrc_n cn cn_in 0 rppd w=2u l=1122u b=0
xrm_p mp mp_in 0 rppd w=2u l=657u b=0
xrm_n mn mn_in 0 rppd w=2u l=657u b=0
xcmp_s vdd 0 sp_in sn_in high out_s icmp_s icas_s comparator
xcmp_c vdd 0 cp_in cn_in high out_c icmp_c icas_c comparator
xcmp_m vdd 0 mp_in mn_in low out_m icmp_m icas_m comparator

* FOLD AND STRINGS
* The fine comparators take hys from sources set to their state at the angle, in place of
* their own outputs, so the operating point has one solution.
xfold vdd 0 sp sn cp cn high high low ifold ap an bp bn f1p f1n f2p f2n s c m mp mn fold
* The strings are drawn inside the core, so their schematic is read here.
.include $ROOT/ip/ladder.sp
xladder f1p f1n f2p f2n a1 a2 a3 a4 a5 a6 a7 b1 b2 b3 b4 b5 b6 b7 0 ladder
xcmp1 vdd 0 a1 b1 hys1 out1 icmp1 icas1 comparator
xcmp2 vdd 0 a2 b2 hys2 out2 icmp2 icas2 comparator
xcmp3 vdd 0 a3 b3 hys3 out3 icmp3 icas3 comparator
xcmp4 vdd 0 a4 b4 hys4 out4 icmp4 icas4 comparator
xcmp5 vdd 0 a5 b5 hys5 out5 icmp5 icas5 comparator
xcmp6 vdd 0 a6 b6 hys6 out6 icmp6 icas6 comparator
xcmp7 vdd 0 a7 b7 hys7 out7 icmp7 icas7 comparator
vhys1 hys1 0 {vdd*(angle_deg > 5.625)}
vhys2 hys2 0 {vdd*(angle_deg > 11.25)}
vhys3 hys3 0 {vdd*(angle_deg > 16.875)}
vhys4 hys4 0 {vdd*(angle_deg > 22.5)}
vhys5 hys5 0 {vdd*(angle_deg > 28.125)}
vhys6 hys6 0 {vdd*(angle_deg > 33.75)}
vhys7 hys7 0 {vdd*(angle_deg > 39.375)}

* RPPD NOISE CHECK
* Two equal dividers, one of rppd and one of ideal resistors, compare the kit's rppd noise
* with 4kTR at the corner temperature.
vcheck check 0 dc 0.2 ac 1
xrcheck1 check check_rppd 0 rppd w=2u l=77.44u b=0
xrcheck2 check_rppd 0 0 rppd w=2u l=77.44u b=0
vcheck_ideal check_supply 0 dc 0.2 ac 1
rcheck1 check_supply check_ideal 10k
rcheck2 check_ideal 0 10k

* At ss_cold the operating point went to NaN, and gmin stepping, source stepping and the
* transient start failed or ran for minutes. A 1 TOhm shunt on every node (1 pA at 1 V, and
* far too little noise to count) lets it converge directly.
.option rshunt=1e12

.control
set num_threads=1
echo "note: every noise figure is an estimate from .noise, integrated from 10 Hz to 100 MHz"

* RPPD CHECK
* Ratio of the rppd divider's noise to that of ideal resistors of the same value, 1 when rppd is noisy.
* Results are kept in the const plot, which every later plot can see.
setplot const
let r_half = 0
let psd_rppd = 0
let supply = 0
op
let const.supply = v(bridge)
let const.r_half = v(check_rppd) / (-i(vcheck)) / 2
noise v(check_rppd) vcheck dec 5 100k 1meg
let const.psd_rppd = onoise_total ^ 2
noise v(check_ideal) vcheck_ideal dec 5 100k 1meg
let rppd_noise_ratio = (psd_rppd / r_half) / (onoise_total ^ 2 / 5k)
echo "rppd_noise_ratio = $&rppd_noise_ratio"

* NOISE AT EACH COMPARATOR INPUT
* Every input is read near the tap 4 transition, and the octant comparator inputs again near
* the sine's sign edge, keeping the worst. The worst values live in the const plot, which every
* noise plot can see. A noise run that fails leaves no onoise_total, so each input also counts
* its good runs, and each operating point counts too.
* The arms are moved by alter, and through 10, 5 and 3 deg, so that each operating point starts
* from the last. After alterparam and reset the point at 1.5 deg failed from scratch at ss_cold.
setplot const
let worst = vector(10) * 0
let done = vector(10) * 0
let needed = vector(10) * 0 + 1
let needed[0] = 2
let needed[1] = 2
let needed[2] = 2
let wrong_state = 0
let points = 0
let deflection = bridge_mv * 1e-3 / supply
foreach angle 23 10 5 3 1.5
  let radians = $angle * pi / 180
  let up_s = 2k * (1 - deflection * sin(radians))
  let down_s = 2k * (1 + deflection * sin(radians))
  let up_c = 2k * (1 - deflection * cos(radians))
  let down_c = 2k * (1 + deflection * cos(radians))
  alter rs1 = $&up_s
  alter rs2 = $&down_s
  alter rs3 = $&down_s
  alter rs4 = $&up_s
  alter rc1 = $&up_c
  alter rc2 = $&down_c
  alter rc3 = $&down_c
  alter rc4 = $&up_c
  op
  let const.points = points + (v(vdd) gt 0)
  let const.wrong_state = wrong_state + (v(s) lt v(vdd) / 2) + (v(c) lt v(vdd) / 2) + (v(m) gt v(vdd) / 2)
  let channel_s = v(sp) - v(sn)
  let channel_c = v(cp) - v(cn)
  echo "angle $angle deg: S $&channel_s V, C $&channel_c V"
  if ($angle eq 23) or ($angle eq 1.5)
    noise v(sp_in, sn_in) vbridge dec 5 10 100meg
    let const.worst[0] = max(worst[0], onoise_total * 1e6)
    let const.done[0] = done[0] + (onoise_total gt 0)
    noise v(cp_in, cn_in) vbridge dec 5 10 100meg
    let const.worst[1] = max(worst[1], onoise_total * 1e6)
    let const.done[1] = done[1] + (onoise_total gt 0)
    noise v(mp_in, mn_in) vbridge dec 5 10 100meg
    let const.worst[2] = max(worst[2], onoise_total * 1e6)
    let const.done[2] = done[2] + (onoise_total gt 0)
  end
  if $angle eq 23
    foreach k 1 2 3 4 5 6 7
      noise v(a$k, b$k) vbridge dec 5 10 100meg
      let const.worst[$k + 2] = max(worst[$k + 2], onoise_total * 1e6)
      let const.done[$k + 2] = done[$k + 2] + (onoise_total gt 0)
    end
  end
end

* FIGURES
* Figures are printed only when every operating point converged with the fold held in octant 0
* and every input got all of its runs.
let failed = wrong_state + (points lt 5)
let largest = 0
let index = 0
while index lt 10
  let failed = failed + (done[index] lt needed[index])
  let largest = max(largest, worst[index])
  let index = index + 1
end
echo "failed_measures = $&failed"
if failed eq 0
  let sign_s = worst[0]
  let sign_c = worst[1]
  let magnitude = worst[2]
  echo "noise_sign_s_uv_rms = $&sign_s"
  echo "noise_sign_c_uv_rms = $&sign_c"
  echo "noise_magnitude_uv_rms = $&magnitude"
  foreach k 1 2 3 4 5 6 7
    let tap = worst[$k + 2]
    echo "noise_tap{$k}_uv_rms = $&tap"
  end
  echo "noise_uv_rms = $&largest"
end
.endc

.end
