Roctan fold: sign lockout under a raw bit that toggles faster than a hold

.param fast=0

* SUPPLY AND REFERENCES
* The supply rises over 1 us under uic, because the operating point fails at ss_cold.
vvdd vdd 0 pwl(0 0 1u {vdd})
iib vdd ibias {0.5u + 1.5u*fast}
rib vdd ibias 100meg   $ output resistance of the bias mirror, as in the fold bench

* CHANNEL OUTPUTS
* Octant 0 at 200 mV peak, held still from 200 Ohm (Ro).
vcmref cmref 0 {vdd/2}
vsp sp_src cmref 0.038268
vsn sn_src cmref -0.038268
vcp cp_src cmref 0.092388
vcn cn_src cmref -0.092388
rsp sp_src sp 200
rsn sn_src sn 200
rcp cp_src cp 200
rcn cn_src cn 200

* OCTANT DECISIONS
* Pulses of 0.2 us at rest give the hold after a rise of the held bit (12 us) and after a fall
* (36 us). From 48 us s_raw toggles every half period, faster than a hold, so the latch
* mostly reopens with the raw bit already the other way.
.param period={2u - 1.5u*fast}
.param window={30u - 20u*fast}
.csparam toggle_end={48u + window}
.csparam stop={49u + window}
vsrest s_rest 0 pwl(0 0 12u 0 12.002u {vdd} 12.2u {vdd} 12.202u 0 24u 0 24.002u {vdd} 36u {vdd} 36.002u 0 36.2u 0 36.202u {vdd})
vtoggle s_rest s_raw pulse(0 {vdd} 48u 2n 2n {period/2 - 2n} {period})
vcraw c_raw 0 {vdd}
vmraw m_raw 0 0

xdut vdd 0 sp sn cp cn s_raw c_raw m_raw ibias ap an bp bn f1p f1n f2p f2n s c m mp mn fold

.control
set num_threads=1
save v(vdd) v(s) v(s_raw) v(xdut.xlock_s.ramp) v(xdut.xlock_s.gate)
tran 20n $&stop 0 5n uic

* HOLDS AT REST
let rise_start = -1
let rise_end = -1
let fall_start = -1
let fall_end = -1
let last = length(time) - 1
let half = v(vdd)[last] / 2
meas tran rise_start when v(s)=$&half rise=1 from=11u to=23u
meas tran rise_end when v(s)=$&half fall=1 from=11u to=23u
meas tran fall_start when v(s)=$&half fall=1 from=35u to=47u
meas tran fall_end when v(s)=$&half rise=1 from=35u to=47u
let failed = (rise_start lt 0) + (rise_end lt 0) + (fall_start lt 0) + (fall_end lt 0)

* SHORTEST HOLD
* Every crossing of the held bit while s_raw toggles, with the hold between each pair.
* The ramp must stand at its rail whenever the latch opens, so the largest gap is kept too.
let t = time
let held = v(s)
let ramp = v(xdut.xlock_s.ramp)
let gate = v(xdut.xlock_s.gate)
let points = length(t)
let edges = 0
let openings = 0
let last_edge = -1
let shortest = 1
let worst_gap = 0
let index = 1
while index lt points
  let before = index - 1
  if (gate[before] lt half) and (gate[index] ge half) and (t[index] gt 48u) and (t[index] lt toggle_end)
    let level = ramp[before] + (half - gate[before]) / (gate[index] - gate[before]) * (ramp[index] - ramp[before])
    let worst_gap = max(worst_gap, min(level, 2 * half - level) / (2 * half))
    let openings = openings + 1
  end
  if (held[before] lt half) ne (held[index] lt half)
    let share = (half - held[before]) / (held[index] - held[before])
    let edge = t[before] + share * (t[index] - t[before])
    if (edge gt 48u) and (edge lt toggle_end)
      if last_edge gt 0
        let shortest = min(shortest, edge - last_edge)
      end
      let last_edge = edge
      let edges = edges + 1
    end
  end
  let index = index + 1
end

* A lockout that never lets go gives fewer than three edges. A failed run prints no share,
* so that sign-off reads it as missing rather than as a figure.
if edges lt 3
  let failed = failed + 1
end
echo "failed_measures = $&failed"
echo "toggle_edges = $&edges"
if failed eq 0
  let rest_high = (rise_end - rise_start) * 1e6
  let rest_low = (fall_end - fall_start) * 1e6
  let min_hold = shortest * 1e6
  let min_share = min_hold / min(rest_high, rest_low)
  echo "rest_high_us = $&rest_high"
  echo "rest_low_us = $&rest_low"
  echo "min_hold_us = $&min_hold"
  echo "min_hold_share = $&min_share"
end
echo "latch_openings = $&openings"
echo "ramp_gap_at_open = $&worst_gap"
meas tran ramp_max max v(xdut.xlock_s.ramp) from=48u to=$&toggle_end
meas tran ramp_min min v(xdut.xlock_s.ramp) from=48u to=$&toggle_end
.endc
.end
