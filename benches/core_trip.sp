Roctan core: static trip error of the fine comparators

.param fast=1
.param mode={fast}
.param iu={0.5u + 1.5u*mode}
.param peak=150m
.param ramp={100u + 300u*(1 - mode)}
.param hold=20u

* SUPPLY AND MID-RAIL
* The run starts from zero with uic under a 1 us supply ramp, because the operating point of
* seven Schmitt loops is found only by ngspice's transient fallback.
vvdd vdd 0 pwl(0 0 1u {vdd})
bcm cm 0 v = v(vdd)/2

* ANGLE
* Octant 0 and back at a fixed amplitude. The trip angle is the mean of the two
* crossings, so the hysteresis and most of the delay cancel.
vphi phi 0 pwl(0 0 {hold} 0 {hold + ramp} 0.7854 {2*hold + ramp} 0.7854 {2*hold + 2*ramp} 0)

* FOLD OUTPUTS
* 600 Ohm at each end stands for the amplifier output and two fold gates, the nominal
* end resistance that the strings' end segments leave out.
bf1p f1p_drive 0 v = v(cm) + peak/2*sin(v(phi))
bf1n f1n_drive 0 v = v(cm) - peak/2*sin(v(phi))
bf2p f2p_drive 0 v = v(cm) + peak/2*cos(v(phi))
bf2n f2n_drive 0 v = v(cm) - peak/2*cos(v(phi))
rf1p f1p_drive f1p 600
rf1n f1n_drive f1n 600
rf2p f2p_drive f2p 600
rf2n f2n_drive f2n 600

* BIAS
* One unit of the bias block a comparator input, as in the converter.
ib1 vdd ibias1 {iu}
ib2 vdd ibias2 {iu}
ib3 vdd ibias3 {iu}
ib4 vdd ibias4 {iu}
ib5 vdd ibias5 {iu}
ib6 vdd ibias6 {iu}
ib7 vdd ibias7 {iu}
ih1 vdd icas1 {iu}
ih2 vdd icas2 {iu}
ih3 vdd icas3 {iu}
ih4 vdd icas4 {iu}
ih5 vdd icas5 {iu}
ih6 vdd icas6 {iu}
ih7 vdd icas7 {iu}

xdut vdd 0 f1p f1n f2p f2n ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7
+ icas1 icas2 icas3 icas4 icas5 icas6 icas7 t1 t2 t3 t4 t5 t6 t7 core

* A 1 TOhm shunt on every node, as in the comparator bench. Backward Euler is left out here,
* because on the extracted core it took seven times the CPU of second-order gear.
.option rshunt=1e12

.csparam hold_time={hold}
.csparam ramp_time={ramp}

.tran 20n {2*hold + 2*ramp} 0 {ramp/1000} uic
.save v(phi) v(vdd) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)

.control
set num_threads=1
run

let half = v(vdd)[length(v(vdd)) - 1] / 2
let start = 0.5 * hold_time
let turn_back = 2 * hold_time + ramp_time
let deg = 180 / pi
let failed = 0
let worst = 0
let widest = 0

* TRIPS
* A failed measure keeps its old value, so each crossing starts from -1 and is checked.
let k = 1
while k lt 8
  let up = -1
  let down = -1
  meas tran up find v(phi) when v(t{$&k})=$&half cross=1 from=$&start
  meas tran down find v(phi) when v(t{$&k})=$&half cross=1 from=$&turn_back
  if up lt 0 or down lt 0
    echo "missing trip: comparator $&k"
    let failed = failed + 1
  else
    let error = ((up + down) / 2 * deg - k * 5.625) / 5.625
    let width = (up - down) * deg / 5.625
    echo "trip{$&k}_error_lsb = $&error"
    echo "trip{$&k}_hysteresis_lsb = $&width"
    if abs(error) gt worst
      let worst = abs(error)
    end
    if width gt widest
      let widest = width
    end
  end
  let k = k + 1
end

echo "failed_measures = $&failed"
if failed eq 0
  echo "trip_error_worst_lsb = $&worst"
  echo "hysteresis_widest_lsb = $&widest"
end
.endc

.end
