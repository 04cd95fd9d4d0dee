Roctan bias start-up from a zero state

.param ramp_us=1 fast=0
.param ramp_end={ramp_us*1u} stop_time={ramp_us*1u + 320u}

* SUPPLY RAMP AND MODE
vvdd vdd 0 pwl(0 0 {ramp_end} {vdd})
vfast fast 0 pwl(0 0 {ramp_end} {fast*vdd})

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
vmon imon load24 0
xd24 load24 load24 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* Every node starts at 0 V because of uic, so the start-up circuit alone takes the core out of its zero state.
.tran 20n {stop_time} 0 1u uic

.control
set num_threads=1
run
set wr_singlescale
wrdata startup.dat v(vdd) i(vmon)
.endc

.end
