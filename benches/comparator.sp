Roctan comparator side bench: trip points, hysteresis, levels, delay and current

.param fast=0
.param mode={fast}
.param iu={0.5u + 1.5u*mode}
.param stretch={10 - 9*mode}
.param slow_span=30m
.param slow_time={150u*stretch}
.param tap_span=80m
.param tap_time={0.8u*stretch}
.param unit={1u*stretch}

* SUPPLY AND MID-RAIL
vvdd vdd 0 {vdd}
r_top vdd vcm 100k
r_bottom vcm 0 100k
e_vcm vcm_drive 0 vcm 0 1

* RAMPS
* The slow ramp runs at 0.2 mV/us in fast mode and 0.02 mV/us in low-power mode. The Schmitt copy first sees
* one edge each way at the tap slew (0.1 V/us and 0.01 V/us), then the same slow ramp as the held copies.
v_slow slow 0 pwl(0 {-slow_span/2} {40*unit} {-slow_span/2} {40*unit + slow_time} {slow_span/2}
+ {60*unit + slow_time} {slow_span/2} {60*unit + 2*slow_time} {-slow_span/2})
v_sweep sweep 0 pwl(0 {-tap_span/2} {10*unit} {-tap_span/2} {10*unit + tap_time} {tap_span/2}
+ {25*unit} {tap_span/2} {25*unit + tap_time} {-tap_span/2} {30*unit} {-tap_span/2} {31*unit} {-slow_span/2}
+ {40*unit} {-slow_span/2} {40*unit + slow_time} {slow_span/2}
+ {60*unit + slow_time} {slow_span/2} {60*unit + 2*slow_time} {-slow_span/2})
e_slow_p slow_p vcm_drive slow 0 0.5
e_slow_n slow_n vcm_drive slow 0 -0.5
e_sweep_p sweep_p vcm_drive sweep 0 0.5
e_sweep_n sweep_n vcm_drive sweep 0 -0.5

* HYS HELD LOW
r_low_p slow_p inp_low 50k
r_low_n slow_n inn_low 50k
i_low_bias vdd ibias_low {iu}
i_low_hys vdd icas_low {iu}
x_low vdd 0 inp_low inn_low 0 out_low ibias_low icas_low comparator
x_low_load buf_low out_low vdd 0 sg13g2_buf_1

* HYS HELD HIGH
r_high_p slow_p inp_high 50k
r_high_n slow_n inn_high 50k
i_high_bias vdd ibias_high {iu}
i_high_hys vdd icas_high {iu}
x_high vdd 0 inp_high inn_high vdd out_high ibias_high icas_high comparator
x_high_load buf_high out_high vdd 0 sg13g2_buf_1

* HYS TIED TO OUT
* This copy alone has its own supply source, which carries its bias inputs too.
v_sense vdd vdd_sense 0
r_tied_p sweep_p inp_tied 50k
r_tied_n sweep_n inn_tied 50k
i_tied_bias vdd_sense ibias_tied {iu}
i_tied_hys vdd_sense icas_tied {iu}
x_tied vdd_sense 0 inp_tied inn_tied out_tied out_tied ibias_tied icas_tied comparator
x_tied_load buf_tied out_tied vdd 0 sg13g2_buf_1

* The held copies cross the load buffer's linear region slowly, and the Schmitt copy snaps. Both stalled
* gear at second order. Backward Euler and a 1 TOhm shunt on every node (1 pA at 1 V, against about 60 nA of
* hysteresis current in low-power mode) pass at all three corners.
.option rshunt=1e12 maxord=1

.tran {2n*stretch} {60*unit + 2*slow_time} 0 {0.1*unit}
.save v(slow) v(sweep) v(vdd) v(out_low) v(out_high) v(out_tied) i(v_sense)

.control
set num_threads=1
run

let half = v(vdd)[0] / 2
let unit = time[length(time) - 1] / 360
let t_slow = 35 * unit

* A failed measure keeps its old value, so every event measure starts from -1 and is checked.
foreach name t_low_up t_low_down t_high_up t_high_down t_tied_up t_tied_down t_ref_up t_out_up t_ref_down t_out_down
  let $name = -1
end

* TRIPS WITH HYS HELD
meas tran t_low_up when v(out_low)=$&half rise=1 from=$&t_slow
meas tran t_low_down when v(out_low)=$&half fall=1 from=$&t_low_up
meas tran v_low_up find v(slow) at=$&t_low_up
meas tran v_low_down find v(slow) at=$&t_low_down
meas tran t_high_up when v(out_high)=$&half rise=1 from=$&t_slow
meas tran t_high_down when v(out_high)=$&half fall=1 from=$&t_high_up
meas tran v_high_up find v(slow) at=$&t_high_up
meas tran v_high_down find v(slow) at=$&t_high_down

* TRIPS WITH HYS TIED
meas tran t_tied_up when v(out_tied)=$&half rise=1 from=$&t_slow
meas tran t_tied_down when v(out_tied)=$&half fall=1 from=$&t_tied_up
meas tran v_tied_up find v(sweep) at=$&t_tied_up
meas tran v_tied_down find v(sweep) at=$&t_tied_down

* DELAY FROM THE TRIP LEVEL
meas tran t_ref_up when v(sweep)=$&v_tied_up rise=1
meas tran t_out_up when v(out_tied)=$&half rise=1
meas tran t_ref_down when v(sweep)=$&v_tied_down fall=1
meas tran t_out_down when v(out_tied)=$&half fall=1

* LEVELS AND CURRENT
let t_low_from = 35 * unit
let t_low_to = 40 * unit
let t_high_from = 195 * unit
let t_high_to = 205 * unit
meas tran out_low_level avg v(out_tied) from=$&t_low_from to=$&t_low_to
meas tran out_high_level avg v(out_tied) from=$&t_high_from to=$&t_high_to
meas tran idd_low avg i(v_sense) from=$&t_low_from to=$&t_low_to
meas tran idd_high avg i(v_sense) from=$&t_high_from to=$&t_high_to

* EVENT CHECK
let failed = 0
foreach name t_low_up t_low_down t_high_up t_high_down t_tied_up t_tied_down t_ref_up t_out_up t_ref_down t_out_down
  if $name lt 0
    echo "missing event: $name"
    let failed = failed + 1
  end
end
echo "failed_measures = $&failed"

* FIGURES
* Input figures are differential, in mV. Figures are left out when an event is missing.
* The offset is the midpoint of the Schmitt copy's two slow trips, so one instance makes it.
if failed eq 0
  let trip_hys_low_mv = 500 * (v_low_up + v_low_down)
  let trip_hys_high_mv = 500 * (v_high_up + v_high_down)
  let hyst_held_mv = (trip_hys_low_mv - trip_hys_high_mv) / 2
  let trip_up_mv = 1000 * v_tied_up
  let trip_down_mv = 1000 * v_tied_down
  let offset_mv = (trip_up_mv + trip_down_mv) / 2
  let hyst_mv = (trip_up_mv - trip_down_mv) / 2
  let delay_up_ns = 1e9 * (t_out_up - t_ref_up)
  let delay_down_ns = 1e9 * (t_out_down - t_ref_down)
  let delay_ns = max(delay_up_ns, delay_down_ns)
  let swing_pct = 100 * (out_high_level - out_low_level) / v(vdd)[0]
  let idd_ua = 1e6 * max(idd_low, idd_high)
  echo "trip_up_mv = $&trip_up_mv"
  echo "trip_down_mv = $&trip_down_mv"
  echo "trip_hys_low_mv = $&trip_hys_low_mv"
  echo "trip_hys_high_mv = $&trip_hys_high_mv"
  echo "offset_mv = $&offset_mv"
  echo "hyst_mv = $&hyst_mv"
  echo "hyst_held_mv = $&hyst_held_mv"
  echo "delay_up_ns = $&delay_up_ns"
  echo "delay_down_ns = $&delay_down_ns"
  echo "delay_ns = $&delay_ns"
  echo "out_low_v = $&out_low_level"
  echo "out_high_v = $&out_high_level"
  echo "swing_pct = $&swing_pct"
  echo "idd_ua = $&idd_ua"
end
.endc

.end
