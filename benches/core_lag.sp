Roctan core: lag of the fine comparators at the rotation slew

.param fast=1
.param mode={fast}
.param iu={0.5u + 1.5u*mode}
.param peak=150m
.param octant=0.785398
.param turn={1.25u + 11.25u*(1 - mode)}   $ one octant, 100 kHz fast or 10 kHz low-power
.param ramp={100u + 300u*(1 - mode)}   $ the trip bench's static ramp
.param hold=20u
.param step={ramp/1000}

* TIMELINE
.param t_up={hold}
.param t_down={2*hold + 3*turn}
.param t_static={3*hold + 7*turn}
.param t_turn_back={4*hold + 7*turn + ramp}
.param t_stop={4*hold + 7*turn + 2*ramp}

* SUPPLY AND MID-RAIL
* The run starts from zero with uic under a 1 us supply ramp, as in the trip bench.
vvdd vdd 0 pwl(0 0 1u {vdd})
bcm cm 0 v = v(vdd)/2

* ANGLE
* The turn runs from -45 to 90 deg and back at the rotation slew, so every tap has been
* moving for at least one octant before its comparator trips and the tap lags have settled.
* The angle then returns to 0 and repeats the slow ramp of the trip bench, which gives the
* static trip angles with their hysteresis and offset. That ramp still lags by 1/80 of the
* turn's lag in angle (1/32 in low-power mode), and the lag figures read low by that much.
vphi phi 0 pwl(
+ 0 {-octant}
+ {t_up} {-octant}
+ {t_up + 3*turn} {2*octant}
+ {t_down} {2*octant}
+ {t_down + 3*turn} {-octant}
+ {t_down + 4*turn} 0
+ {t_static} 0
+ {t_static + ramp} {octant}
+ {t_turn_back} {octant}
+ {t_stop} 0)

* FOLD OUTPUTS
* 600 Ohm at each end stands for the amplifier output and two fold gates.
bf1p f1p_drive 0 v = v(cm) + peak/2*sin(v(phi))
bf1n f1n_drive 0 v = v(cm) - peak/2*sin(v(phi))
bf2p f2p_drive 0 v = v(cm) + peak/2*cos(v(phi))
bf2n f2n_drive 0 v = v(cm) - peak/2*cos(v(phi))
rf1p f1p_drive f1p 600
rf1n f1n_drive f1n 600
rf2p f2p_drive f2p 600
rf2n f2n_drive f2n 600

* BIAS
ib1 vdd ibias1 {iu}
ib2 vdd ibias2 {iu}
ib3 vdd ibias3 {iu}
ib4 vdd ibias4 {iu}
ib5 vdd ibias5 {iu}
ib6 vdd ibias6 {iu}
ib7 vdd ibias7 {iu}
ic1 vdd icas1 {iu}
ic2 vdd icas2 {iu}
ic3 vdd icas3 {iu}
ic4 vdd icas4 {iu}
ic5 vdd icas5 {iu}
ic6 vdd icas6 {iu}
ic7 vdd icas7 {iu}

xdut vdd 0 f1p f1n f2p f2n ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7
+ icas1 icas2 icas3 icas4 icas5 icas6 icas7 t1 t2 t3 t4 t5 t6 t7 core

.option rshunt=1e12

.csparam turn_time={turn}
.csparam up_time={t_up}
.csparam down_time={t_down}
.csparam static_time={t_static}
.csparam turn_back_time={t_turn_back}
.csparam stop_time={t_stop}

.tran 20n {t_stop} 0 {step} uic
.save v(phi) v(vdd) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)

.control
set num_threads=1
run
rusage all

let half = v(vdd)[length(v(vdd)) - 1] / 2
let rate = pi / 4 / turn_time
let deg = 180 / pi
let failed = 0
let largest = -1e9
let smallest = 1e9

* CROSSINGS
* A failed measure keeps its old value, so each crossing starts from -1 rad, below the
* sweep, and is checked. Each edge is sought in its own sweep and direction.
let k = 1
while k lt 8
  let turn_up = -1
  let turn_down = -1
  let static_up = -1
  let static_down = -1
  meas tran turn_up find v(phi) when v(t{$&k})=$&half rise=1 from=$&up_time to=$&down_time
  meas tran turn_down find v(phi) when v(t{$&k})=$&half fall=1 from=$&down_time to=$&static_time
  meas tran static_up find v(phi) when v(t{$&k})=$&half rise=1 from=$&static_time to=$&turn_back_time
  meas tran static_down find v(phi) when v(t{$&k})=$&half fall=1 from=$&turn_back_time to=$&stop_time
  if turn_up lt -0.9 or turn_down lt -0.9 or static_up lt -0.9 or static_down lt -0.9
    echo "missing crossing: comparator $&k"
    let failed = failed + 1
  else
    let lag = ((turn_up - turn_down) - (static_up - static_down)) / 2
    let lag_ns = lag / rate * 1e9
    let lag_lsb = lag * deg / 5.625
    echo "lag{$&k}_ns = $&lag_ns"
    echo "lag{$&k}_lsb = $&lag_lsb"
    if lag_lsb gt largest
      let largest = lag_lsb
    end
    if lag_lsb lt smallest
      let smallest = lag_lsb
    end
  end
  let k = k + 1
end

echo "failed_measures = $&failed"
if failed eq 0
  let spread = largest - smallest
  echo "lag_spread_lsb = $&spread"
end
.endc

.end
