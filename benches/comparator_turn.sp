Roctan comparators at the linearity turn's tap slew, for the model agreement

* The linearity post script runs this deck in the turn's run folder, after the turn's own header
* (its corner, vdd and fast, with the mismatch libraries swapped for the nominal ones) and a
* line that sets tap_slew in V/s.
.param iu={0.5u + 1.5u*fast}
.param span=12m
.param slow_slew={tap_slew/10}
.param tap_time={2*span/tap_slew}
.param slow_time={2*span/slow_slew}
.param rest=40u
.csparam stop_s={4*rest + 2*tap_time + 2*slow_time + 10u}
.csparam max_step={tap_time/200}
.param r_tap=189k       $ mean Elmore resistance of a fine tap
.param r_octant=145k    $ series rppd ahead of an octant comparator

* SUPPLY AND MID-RAIL
vvdd vdd 0 {vdd}
r_top vdd vcm 100k
r_bottom vcm 0 100k
e_vcm vcm_drive 0 vcm 0 1

* RAMP
* Up and down at the tap slew, then up and down ten times slower for the static trips.
v_ramp ramp 0 pwl(0 {-span} {rest} {-span} {rest + tap_time} {span}
+ {2*rest + tap_time} {span} {2*rest + 2*tap_time} {-span}
+ {3*rest + 2*tap_time} {-span} {3*rest + 2*tap_time + slow_time} {span}
+ {4*rest + 2*tap_time + slow_time} {span} {4*rest + 2*tap_time + 2*slow_time} {-span})
e_ramp_p ramp_p vcm_drive ramp 0 0.5
e_ramp_n ramp_n vcm_drive ramp 0 -0.5

* FINE COMPARATOR, HYS TIED TO OUT
r_tied_p ramp_p inp_tied {r_tap}
r_tied_n ramp_n inn_tied {r_tap}
i_tied_bias vdd ibias_tied {iu}
i_tied_cas vdd icas_tied {iu}
x_tied vdd 0 inp_tied inn_tied out_tied out_tied ibias_tied icas_tied comparator
x_tied_load buf_tied out_tied vdd 0 sg13g2_buf_1

* OCTANT COMPARATOR, HYS HELD LOW
r_low_p ramp_p inp_low {r_octant}
r_low_n ramp_n inn_low {r_octant}
i_low_bias vdd ibias_low {iu}
i_low_cas vdd icas_low {iu}
x_low vdd 0 inp_low inn_low 0 out_low ibias_low icas_low comparator
x_low_load buf_low out_low vdd 0 sg13g2_buf_1

* OCTANT COMPARATOR, HYS HELD HIGH
r_high_p ramp_p inp_high {r_octant}
r_high_n ramp_n inn_high {r_octant}
i_high_bias vdd ibias_high {iu}
i_high_cas vdd icas_high {iu}
x_high vdd 0 inp_high inn_high vdd out_high ibias_high icas_high comparator
x_high_load buf_high out_high vdd 0 sg13g2_buf_1

* The held copies stalled gear at second order in the comparator bench, so the same backward
* Euler and 1 TOhm shunt are used here.
.option rshunt=1e12 maxord=1

.control
set num_threads=1
save ramp out_tied out_low out_high
tran $&max_step $&stop_s 0 $&max_step
set wr_singlescale
set wr_vecnames
wrdata comparator_turn.dat ramp out_tied out_low out_high
.endc

.end
