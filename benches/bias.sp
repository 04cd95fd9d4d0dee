Roctan bias side bench

.param fast=0

* SUPPLY AND MODE
vvdd vdd 0 pwl(0 0 1u {vdd})
vfast fast 0 pwl(0 0 1u {fast*vdd})

xdut vdd 0 fast
+ iamp1 iamp2 ifold icmp1 icmp2 icmp3 icmp4 icmp5 icmp6 icmp7 icmp8 icmp9 icmp10
+ icas1 icas2 icas3 icas4 icas5 icas6 icas7 icas8 icas9 icas10 imon
+ bias

* CONSUMER DIODES
vm1 iamp1 load1 0
xd1 load1 load1 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm2 iamp2 load2 0
xd2 load2 load2 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm3 ifold load3 0
xd3 load3 load3 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm4 icmp1 load4 0
xd4 load4 load4 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm5 icmp2 load5 0
xd5 load5 load5 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm6 icmp3 load6 0
xd6 load6 load6 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm7 icmp4 load7 0
xd7 load7 load7 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm8 icmp5 load8 0
xd8 load8 load8 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm9 icmp6 load9 0
xd9 load9 load9 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm10 icmp7 load10 0
xd10 load10 load10 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm11 icmp8 load11 0
xd11 load11 load11 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm12 icmp9 load12 0
xd12 load12 load12 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm13 icmp10 load13 0
xd13 load13 load13 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm14 icas1 load14 0
xd14 load14 load14 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm15 icas2 load15 0
xd15 load15 load15 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm16 icas3 load16 0
xd16 load16 load16 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm17 icas4 load17 0
xd17 load17 load17 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm18 icas5 load18 0
xd18 load18 load18 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm19 icas6 load19 0
xd19 load19 load19 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm20 icas7 load20 0
xd20 load20 load20 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm21 icas8 load21 0
xd21 load21 load21 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm22 icas9 load22 0
xd22 load22 load22 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm23 icas10 load23 0
xd23 load23 load23 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm24 imon load24 0
xd24 load24 load24 lift 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* The imon diode is lifted by 0.3 V once the currents have settled, which moves
* that output from the bottom to the top of the consumers' diode range.
vlift lift 0 pwl(0 0 150u 0 200u 0.3)

.control
set num_threads=1

foreach mode 0 1
  if $mode = 0
    set label = low
  else
    set label = fast
    alterparam fast=1
    reset
  end
  tran 0.1u 250u 0 1u uic

* Window means are taken from the vectors, not by meas, so that the log holds the figures
* alone and an empty window stops the run with a divide error.
  let settled = (time ge 120e-6) * (time le 150e-6)
  let lifted = (time ge 230e-6) * (time le 250e-6)

* OUTPUT CURRENTS
  let iu_min = 1
  let iu_max = 0
  let iu_sum = 0
  let k = 1
  while k <= 24
    let iout = mean(i(vm{$&k}) * settled) / mean(settled)
    let iu_sum = iu_sum + iout
    if iout < iu_min
      let iu_min = iout
    end
    if iout > iu_max
      let iu_max = iout
    end
    let k = k + 1
  end
  let iu_min_ua = iu_min * 1e6
  let iu_max_ua = iu_max * 1e6
  let iu_mean_ua = iu_sum * 1e6 / 24
  let iu_spread_pct = 100 * (iu_max - iu_min) / iu_min
  echo "iu_min_ua_$label = $&iu_min_ua"
  echo "iu_max_ua_$label = $&iu_max_ua"
  echo "iu_mean_ua_$label = $&iu_mean_ua"
  echo "iu_spread_pct_$label = $&iu_spread_pct"

* SUPPLY CURRENT
  let idd_total_ua = -mean(i(vvdd) * settled) / mean(settled) * 1e6
  let idd_ua = idd_total_ua - iu_sum * 1e6
  echo "idd_total_ua_$label = $&idd_total_ua"
  echo "idd_ua_$label = $&idd_ua"

* OUTPUT VOLTAGE RANGE
  let imon_bottom = mean(i(vm24) * settled) / mean(settled)
  let imon_top = mean(i(vm24) * lifted) / mean(lifted)
  let imon_shift_pct = 100 * (imon_top - imon_bottom) / imon_bottom
  echo "imon_shift_pct_$label = $&imon_shift_pct"

* MODE RATIO
  if $mode = 0
    set mean_low = "$&iu_mean_ua"
  else
    let mode_ratio = iu_mean_ua / $mean_low
    echo "mode_ratio = $&mode_ratio"
  end
end
.endc

.end
