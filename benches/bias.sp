Roctan bias side bench

.param fast=0

* SUPPLY AND MODE
vvdd vdd 0 pwl(0 0 1u {vdd})
vfast fast 0 pwl(0 0 1u {fast*vdd})

xdut vdd 0 fast
+ iamp1 iamp2 ifold icmp1 icmp2 icmp3 icmp4 icmp5 icmp6 icmp7 icmp8 icmp9 icmp10
+ ihys1 ihys2 ihys3 ihys4 ihys5 ihys6 ihys7 ihys8 ihys9 ihys10 imon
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
vm14 ihys1 load14 0
xd14 load14 load14 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm15 ihys2 load15 0
xd15 load15 load15 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm16 ihys3 load16 0
xd16 load16 load16 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm17 ihys4 load17 0
xd17 load17 load17 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm18 ihys5 load18 0
xd18 load18 load18 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm19 ihys6 load19 0
xd19 load19 load19 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm20 ihys7 load20 0
xd20 load20 load20 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm21 ihys8 load21 0
xd21 load21 load21 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm22 ihys9 load22 0
xd22 load22 load22 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm23 ihys10 load23 0
xd23 load23 load23 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vm24 imon load24 0
xd24 load24 load24 lift 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* The imon diode is lifted by 0.3 V once the currents have settled, which moves
* that output from the bottom to the top of the consumers' diode range.
vlift lift 0 pwl(0 0 150u 0 200u 0.3)

.control
set num_threads=1
tran 0.1u 250u 0 1u uic

* OUTPUT CURRENTS
let iu_min = 1
let iu_max = 0
let iu_sum = 0
let k = 1
while k <= 24
  meas tran iout avg i(vm{$&k}) from=120u to=150u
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
let iu_spread_pct = 100 * (iu_max - iu_min) / iu_min
echo "iu_min_ua = $&iu_min_ua"
echo "iu_max_ua = $&iu_max_ua"
echo "iu_spread_pct = $&iu_spread_pct"

* SUPPLY CURRENT
meas tran idd_total avg i(vvdd) from=120u to=150u
let idd_total_ua = -idd_total * 1e6
let idd_ua = idd_total_ua - iu_sum * 1e6
echo "idd_total_ua = $&idd_total_ua"
echo "idd_ua = $&idd_ua"

* OUTPUT VOLTAGE RANGE
meas tran vmon_low_v avg v(imon) from=120u to=150u
meas tran vmon_high_v avg v(imon) from=230u to=250u
meas tran imon_low avg i(vm24) from=120u to=150u
meas tran imon_high avg i(vm24) from=230u to=250u
let imon_shift_pct = 100 * (imon_high - imon_low) / imon_low
echo "imon_shift_pct = $&imon_shift_pct"
.endc

.end
