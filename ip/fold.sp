.subckt fold vdd vss sp sn cp cn s_raw c_raw m_raw ibias ap an bp bn f1p f1n f2p f2n s c m mp mn

* LOCKOUT
* Each octant decision is held for the kick recovery of the channel amplifier (R3, R13),
* and the held bit also sets the hysteresis of its own comparator.
xlock_s vdd vss s_raw s ibias pcharge fold_lockout
xlock_c vdd vss c_raw c ibias pcharge fold_lockout
xlock_m vdd vss m_raw m ibias pcharge fold_lockout

* HOLD CURRENT
* 0.1 uA in low-power mode, 0.4 uA in fast mode, from the bias unit current.
xmnd   ibias ibias vss   vss sg13_lv_nmos w=5u l=4u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u $ diode, Iu
xmnp   pcharge ibias vss   vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u   $ Iu / 5 into the PMOS diode
xmpd   pcharge pcharge vdd   vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* GATE DRIVERS
xinv_s sb s vdd vss sg13g2_inv_1
xbuf_s sd s vdd vss sg13g2_buf_1
xinv_c cb c vdd vss sg13g2_inv_1
xbuf_c cd c vdd vss sg13g2_buf_1
xinv_m mb m vdd vss sg13g2_inv_1
xbuf_m md m vdd vss sg13g2_buf_1

* ABS STAGE
* S > 0 passes sp to ap, S < 0 crosses the pair over; likewise for C.
xg1 sp ap sd sb vdd vss fold_gate
xg2 sn an sd sb vdd vss fold_gate
xg3 sn ap sb sd vdd vss fold_gate
xg4 sp an sb sd vdd vss fold_gate
xg5 cp bp cd cb vdd vss fold_gate
xg6 cn bn cd cb vdd vss fold_gate
xg7 cn bp cb cd vdd vss fold_gate
xg8 cp bn cb cd vdd vss fold_gate

* SWAP STAGE
* f1 takes the smaller magnitude, f2 the larger.
xg9  ap f1p mb md vdd vss fold_gate
xg10 an f1n mb md vdd vss fold_gate
xg11 bp f2p mb md vdd vss fold_gate
xg12 bn f2n mb md vdd vss fold_gate
xg13 bp f1p md mb vdd vss fold_gate
xg14 bn f1n md mb vdd vss fold_gate
xg15 ap f2p md mb vdd vss fold_gate
xg16 an f2n md mb vdd vss fold_gate

* SUBTRACTION PAIR
* mp - mn = (|S| - |C|) / 2 for the magnitude comparator, from 50 kOhm like tap 7 (R2, R21).
xrs1 ap mp vss rppd w=2u l=773.6u b=0   $ 100 kOhm
xrs2 mp bn vss rppd w=2u l=773.6u b=0
xrs3 bp mn vss rppd w=2u l=773.6u b=0
xrs4 mn an vss rppd w=2u l=773.6u b=0

.ends fold


.subckt fold_gate a b on off vdd vss
* NMOS at 0.5 um, where the threshold stays near 0.3 V at ss_cold (R18)
* The PMOS carries the upper half of the swing at ss_cold, where the NMOS is nearly off.
* Keep its fingers at 20 um: a single 60 um finger reads as off in the kit's model.
xmn a on  b vss sg13_lv_nmos w=20u l=0.5u  ng=1 ad=6p as=6p pd=40.6u ps=40.6u
xmp a off b vdd sg13_lv_pmos w=80u l=0.13u ng=4 ad=24p as=24p pd=161.6u ps=161.6u $ four times the NMOS width, same gate area
.ends fold_gate


.subckt fold_lockout vdd vss raw held ncharge pcharge

* LATCH
* Transparent while the held bit and its delayed copy agree, closed for one hold after each change.
xlatch held raw open vdd vss sg13g2_dlhq_1
xopen  open held delayed_b vdd vss sg13g2_xor2_1

* STARVED DELAY
xmps  psrc pcharge vdd  vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u   $ Iu / 5
xmpsw ramp held    psrc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmnsw ramp held    nsrc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmns  nsrc ncharge vss  vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u   $ Iu / 5
xcram ramp vss cap_cmim w=15u l=15u   $ hold of about 4 us at 0.1 uA, 1 us in fast mode

* A long inverter reads the slow ramp, to keep its crossing current under 1 uA.
xmpl  delayed ramp vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmnl  delayed ramp vss vss sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xinvl delayed_b delayed vdd vss sg13g2_inv_1

.ends fold_lockout
