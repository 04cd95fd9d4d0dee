.subckt bias_output vdd gate switch out
xm1 out gate vdd vdd sg13_lv_pmos w=2u l=5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ unit finger, 0.5 uA at gm/ID 10
xm2 switched gate vdd vdd sg13_lv_pmos w=2u l=5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xm3 switched gate vdd vdd sg13_lv_pmos w=2u l=5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xm4 switched gate vdd vdd sg13_lv_pmos w=2u l=5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xsw out switch switched vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ drain switch, long against its leakage at ff_hot
.ends bias_output

.subckt bias vdd vss fast iamp1 iamp2 ifold icmp1 icmp2 icmp3 icmp4 icmp5 icmp6 icmp7 icmp8 icmp9 icmp10
+ icas1 icas2 icas3 icas4 icas5 icas6 icas7 icas8 icas9 icas10 imon

* BETA MULTIPLIER
xp1a ngate pgate vdd vdd sg13_lv_pmos w=2u l=5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ two unit fingers, 1 uA a branch
xp1b ngate pgate vdd vdd sg13_lv_pmos w=2u l=5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xp2a pgate pgate vdd vdd sg13_lv_pmos w=2u l=5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xp2b pgate pgate vdd vdd sg13_lv_pmos w=2u l=5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xn1 ngate ngate vss vss sg13_lv_nmos w=6u l=5u ng=1 ad=1.8p as=1.8p pd=12.6u ps=12.6u $ weak inversion at 1 uA, long against the drain step to xn2
xn2a pgate ngate nres vss sg13_lv_nmos w=6u l=5u ng=1 ad=1.8p as=1.8p pd=12.6u ps=12.6u $ four copies of xn1, K = 4
xn2b pgate ngate nres vss sg13_lv_nmos w=6u l=5u ng=1 ad=1.8p as=1.8p pd=12.6u ps=12.6u
xn2c pgate ngate nres vss sg13_lv_nmos w=6u l=5u ng=1 ad=1.8p as=1.8p pd=12.6u ps=12.6u
xn2d pgate ngate nres vss sg13_lv_nmos w=6u l=5u ng=1 ad=1.8p as=1.8p pd=12.6u ps=12.6u
xr1 nres nr1 vss rppd w=2u l=120u b=0 $ 4 x 15.7 kOhm sets 1 uA at tt
xr2 nr1 nr2 vss rppd w=2u l=120u b=0
xr3 nr2 nr3 vss rppd w=2u l=120u b=0
xr4 nr3 vss vss rppd w=2u l=120u b=0

* START-UP
* The kick node is held high by a weak pull-up until xsload draws current from ngate. A
* detector that compares two copies of the core current is avoided because at ss_cold the
* leakage of the stopped core alone reads as running.
xspulla pull vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u $ two in series, about 60 nA at tt
xspullb kick vss pull vdd sg13_lv_pmos w=0.15u l=40u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u
xsload kick ngate vss vss sg13_lv_nmos w=2u l=5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ a third of xn1, beats the pull-up three times at ss_cold
xskick pgate kick ngate vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ pulls pgate onto ngate while kicking

* MODE SWITCH
* The fast fingers stay on pgate and are switched in their drain path. Gate switching
* dumped the parked gates' charge onto pgate at each mode step, and an NMOS finger
* switched at its gate still leaks up to 40% at ff_hot.
xfinvp fastb fast vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ drives the 24 drain switches
xfinvn fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* STEP COMPENSATION
* The switched fingers' channels change with their drains at a step and pull pgate
* (4 us to settle at ss_cold). A PMOS capacitor on pgate with its channel driven the other
* way by a copy of the pin takes that charge back.
xcinvp fastc fastb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xcinvn fastc fastb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xcomp fastc pgate fastc vdd sg13_lv_pmos w=40u l=10u ng=1 ad=12p as=12p pd=80.6u ps=80.6u $ sized at tt, 0.86 us left at ss_cold

* OUTPUTS
xo1 vdd pgate fastb iamp1 bias_output
xo2 vdd pgate fastb iamp2 bias_output
xo3 vdd pgate fastb ifold bias_output
xo4 vdd pgate fastb icmp1 bias_output
xo5 vdd pgate fastb icmp2 bias_output
xo6 vdd pgate fastb icmp3 bias_output
xo7 vdd pgate fastb icmp4 bias_output
xo8 vdd pgate fastb icmp5 bias_output
xo9 vdd pgate fastb icmp6 bias_output
xo10 vdd pgate fastb icmp7 bias_output
xo11 vdd pgate fastb icmp8 bias_output
xo12 vdd pgate fastb icmp9 bias_output
xo13 vdd pgate fastb icmp10 bias_output
xo14 vdd pgate fastb icas1 bias_output
xo15 vdd pgate fastb icas2 bias_output
xo16 vdd pgate fastb icas3 bias_output
xo17 vdd pgate fastb icas4 bias_output
xo18 vdd pgate fastb icas5 bias_output
xo19 vdd pgate fastb icas6 bias_output
xo20 vdd pgate fastb icas7 bias_output
xo21 vdd pgate fastb icas8 bias_output
xo22 vdd pgate fastb icas9 bias_output
xo23 vdd pgate fastb icas10 bias_output
xo24 vdd pgate fastb imon bias_output
.ends bias
