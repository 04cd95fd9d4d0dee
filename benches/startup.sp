Roctan bias start-up from a zero state

.param ramp_us=1 fast=0
.param ramp_end={ramp_us*1u} first_step={ramp_us*1u + 320u} second_step={ramp_us*1u + 570u}
.param stop_time={ramp_us*1u + 820u} mode_edge=10n
.param start_level={fast*vdd} other_level={(1 - fast)*vdd}

* SUPPLY RAMP AND MODE
* The mode pin steps to the other mode and back once the bias has settled. Each window
* is longer than the 200 us that the settle measure needs after its edge.
vvdd vdd 0 pwl(0 0 {ramp_end} {vdd})
vfast fast 0 pwl(0 0 {ramp_end} {start_level} {first_step} {start_level} {first_step + mode_edge} {other_level}
+ {second_step} {other_level} {second_step + mode_edge} {start_level})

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
vmon imon load24 0
xd24 load24 load24 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* REFERENCE COPY
* A second bias starts from its running gate voltages with its kick node held low, so it
* settles to the running current at this corner even where the start-up circuit fails.
* Its mode pin steps with the main one, so it gives the running current of each window.
* The presets are keyed on the corner supply (1.14 V ss_cold, 1.2 V tt, 1.32 V ff_hot).
.param ngate_preset={vdd < 1.17 ? 0.291 : (vdd < 1.26 ? 0.236 : 0.176)}
.param pgate_preset={vdd - (vdd < 1.17 ? 0.532 : (vdd < 1.26 ? 0.500 : 0.465))}
vvdd_ref vdd_ref 0 {vdd}
vfast_ref fast_ref 0 pwl(0 {start_level} {first_step} {start_level} {first_step + mode_edge} {other_level}
+ {second_step} {other_level} {second_step + mode_edge} {start_level})
vkick_ref xref.kick 0 0

xref vdd_ref 0 fast_ref
+ iamp1_ref iamp2_ref ifold_ref icmp1_ref icmp2_ref icmp3_ref icmp4_ref icmp5_ref icmp6_ref icmp7_ref icmp8_ref icmp9_ref icmp10_ref
+ icas1_ref icas2_ref icas3_ref icas4_ref icas5_ref icas6_ref icas7_ref icas8_ref icas9_ref icas10_ref imon_ref
+ bias

.ic v(xref.ngate)={ngate_preset} v(xref.pgate)={pgate_preset}

* REFERENCE DIODES
vmr1 iamp1_ref load1_ref 0
xdr1 load1_ref load1_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr2 iamp2_ref load2_ref 0
xdr2 load2_ref load2_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr3 ifold_ref load3_ref 0
xdr3 load3_ref load3_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr4 icmp1_ref load4_ref 0
xdr4 load4_ref load4_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr5 icmp2_ref load5_ref 0
xdr5 load5_ref load5_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr6 icmp3_ref load6_ref 0
xdr6 load6_ref load6_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr7 icmp4_ref load7_ref 0
xdr7 load7_ref load7_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr8 icmp5_ref load8_ref 0
xdr8 load8_ref load8_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr9 icmp6_ref load9_ref 0
xdr9 load9_ref load9_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr10 icmp7_ref load10_ref 0
xdr10 load10_ref load10_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr11 icmp8_ref load11_ref 0
xdr11 load11_ref load11_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr12 icmp9_ref load12_ref 0
xdr12 load12_ref load12_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr13 icmp10_ref load13_ref 0
xdr13 load13_ref load13_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr14 icas1_ref load14_ref 0
xdr14 load14_ref load14_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr15 icas2_ref load15_ref 0
xdr15 load15_ref load15_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr16 icas3_ref load16_ref 0
xdr16 load16_ref load16_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr17 icas4_ref load17_ref 0
xdr17 load17_ref load17_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr18 icas5_ref load18_ref 0
xdr18 load18_ref load18_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr19 icas6_ref load19_ref 0
xdr19 load19_ref load19_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr20 icas7_ref load20_ref 0
xdr20 load20_ref load20_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr21 icas8_ref load21_ref 0
xdr21 load21_ref load21_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr22 icas9_ref load22_ref 0
xdr22 load22_ref load22_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmr23 icas10_ref load23_ref 0
xdr23 load23_ref load23_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vmrmon imon_ref load24_ref 0
xdr24 load24_ref load24_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* The run starts from an operating point without uic, because .ic under uic is not applied
* to nodes that only the compact models touch. The main supply is 0 V at that point, so the
* main copy still starts from its zero state and its own start-up circuit must lift it.
.tran 20n {stop_time} 0 1u

.control
set num_threads=1
run
* A dead core drives the time step down to tens of fs, which the default five digits of
* wrdata print as repeated times.
set wr_singlescale
set numdgt=15
wrdata startup.dat v(vdd) i(vmon) i(vmrmon) v(fast)
.endc

.end
