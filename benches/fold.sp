Roctan fold: routing in the eight octants, gate resistance and lockout hold

.param fast=0

* SUPPLY AND REFERENCES
vvdd vdd 0 {vdd}
vcmref cmref 0 {vdd/2}
iib vdd ibias {0.5u + 1.5u*fast}
rib vdd ibias 100meg   $ output resistance of the bias mirror; an ideal source alone stalls the time step

* CHANNEL OUTPUTS
* Mid-octant angles 22.5 + 45 k deg at 200 mV peak, one octant each 10 us, from 200 Ohm (Ro).
vsp sp_src cmref pwl(0.0000u 0.038268 10.0000u 0.038268 10.0100u 0.092388 20.0000u 0.092388 20.0100u 0.092388 30.0000u 0.092388 30.0100u 0.038268 40.0000u 0.038268 40.0100u -0.038268 50.0000u -0.038268 50.0100u -0.092388 60.0000u -0.092388 60.0100u -0.092388 70.0000u -0.092388 70.0100u -0.038268 80.0000u -0.038268)
vsn sn_src cmref pwl(0.0000u -0.038268 10.0000u -0.038268 10.0100u -0.092388 20.0000u -0.092388 20.0100u -0.092388 30.0000u -0.092388 30.0100u -0.038268 40.0000u -0.038268 40.0100u 0.038268 50.0000u 0.038268 50.0100u 0.092388 60.0000u 0.092388 60.0100u 0.092388 70.0000u 0.092388 70.0100u 0.038268 80.0000u 0.038268)
vcp cp_src cmref pwl(0.0000u 0.092388 10.0000u 0.092388 10.0100u 0.038268 20.0000u 0.038268 20.0100u -0.038268 30.0000u -0.038268 30.0100u -0.092388 40.0000u -0.092388 40.0100u -0.092388 50.0000u -0.092388 50.0100u -0.038268 60.0000u -0.038268 60.0100u 0.038268 70.0000u 0.038268 70.0100u 0.092388 80.0000u 0.092388)
vcn cn_src cmref pwl(0.0000u -0.092388 10.0000u -0.092388 10.0100u -0.038268 20.0000u -0.038268 20.0100u 0.038268 30.0000u 0.038268 30.0100u 0.092388 40.0000u 0.092388 40.0100u 0.092388 50.0000u 0.092388 50.0100u 0.038268 60.0000u 0.038268 60.0100u -0.038268 70.0000u -0.038268 70.0100u -0.092388 80.0000u -0.092388)
rsp sp_src sp 200
rsn sn_src sn 200
rcp cp_src cp 200
rcn cn_src cn 200

* OCTANT DECISIONS
* At 80 us s_raw pulses high for 0.5 us, which the lockout must stretch to one hold.
vsraw s_raw 0 pwl(0.0000u {vdd} 10.0000u {vdd} 10.0100u {vdd} 20.0000u {vdd} 20.0100u {vdd} 30.0000u {vdd} 30.0100u {vdd} 40.0000u {vdd} 40.0100u 0 50.0000u 0 50.0100u 0 60.0000u 0 60.0100u 0 70.0000u 0 70.0100u 0 80.0000u 0 80.0100u {vdd} 80.5000u {vdd} 80.5100u 0 100.0000u 0)
vcraw c_raw 0 pwl(0.0000u {vdd} 10.0000u {vdd} 10.0100u {vdd} 20.0000u {vdd} 20.0100u 0 30.0000u 0 30.0100u 0 40.0000u 0 40.0100u 0 50.0000u 0 50.0100u 0 60.0000u 0 60.0100u {vdd} 70.0000u {vdd} 70.0100u {vdd} 80.0000u {vdd})
vmraw m_raw 0 pwl(0.0000u 0 10.0000u 0 10.0100u {vdd} 20.0000u {vdd} 20.0100u {vdd} 30.0000u {vdd} 30.0100u 0 40.0000u 0 40.0100u 0 50.0000u 0 50.0100u {vdd} 60.0000u {vdd} 60.0100u {vdd} 70.0000u {vdd} 70.0100u 0 80.0000u 0)

xdut vdd 0 sp sn cp cn s_raw c_raw m_raw ibias ap an bp bn f1p f1n f2p f2n s c m mp mn fold
* The strings are drawn inside the core, so their schematic is read here.
.include $ROOT/ip/ladder.sp
xladder f1p f1n f2p f2n a1 a2 a3 a4 a5 a6 a7 b1 b2 b3 b4 b5 b6 b7 0 ladder

* GATE RESISTANCE
* One gate, and a string end of two gates in series, switched on at mid-rail and 150 mV
* either side, each carrying 1 uA like a string.
vgon gon 0 {vdd}
vgoff goff 0 0
vgm gm_in 0 {vdd/2}
vgl gl_in 0 {vdd/2 - 0.15}
vgh gh_in 0 {vdd/2 + 0.15}
igm gm_out 0 1u
igl gl_out 0 1u
igh gh_out 0 1u
xgm gm_in gm_out gon goff vdd 0 fold_gate
xgl gl_in gl_out gon goff vdd 0 fold_gate
xgh gh_in gh_out gon goff vdd 0 fold_gate
vem em_in 0 {vdd/2}
vel el_in 0 {vdd/2 - 0.15}
veh eh_in 0 {vdd/2 + 0.15}
iem em_out 0 1u
iel el_out 0 1u
ieh eh_out 0 1u
xem_abs em_in em_mid gon goff vdd 0 fold_gate
xem_swap em_mid em_out gon goff vdd 0 fold_gate
xel_abs el_in el_mid gon goff vdd 0 fold_gate
xel_swap el_mid el_out gon goff vdd 0 fold_gate
xeh_abs eh_in eh_mid gon goff vdd 0 fold_gate
xeh_swap eh_mid eh_out gon goff vdd 0 fold_gate

.control
set num_threads=1
tran 20n 100u

* ROUTING
* Mid-octant folded outputs at 200 mV peak are 76.5 mV and 184.8 mV.
let fone = v(f1p) - v(f1n)
let ftwo = v(f2p) - v(f2n)
let errors = 0
let octant = 0
while octant lt 8
  let at = octant * 10u + 9.5u
  meas tran f1 find fone at=$&at
  meas tran f2 find ftwo at=$&at
  if (abs(f1 - 0.07654) gt 0.005) or (abs(f2 - 0.18478) gt 0.005)
    echo "octant $&octant misrouted: f1 $&f1, f2 $&f2"
    let errors = errors + 1
  end
  let octant = octant + 1
end

* LOCKOUT HOLD
* A failed measure keeps its old value, so both edges start from -1 and are checked.
let held_rise = -1
let held_fall = -1
let half = v(vdd)[0] / 2
meas tran held_rise when v(s)=$&half rise=1 from=79u
meas tran held_fall when v(s)=$&half fall=1 from=79u
let failed = (held_rise lt 0) + (held_fall lt 0)
echo "failed_measures = $&failed"
echo "route_errors = $&errors"
if failed eq 0
  let hold = (held_fall - held_rise) * 1e6
  echo "hold_us = $&hold"
end

* GATE AND END RESISTANCE
let rgate_mid = (v(gm_in) - v(gm_out)) / 1u / 1k
let rgate_low = (v(gl_in) - v(gl_out)) / 1u / 1k
let rgate_high = (v(gh_in) - v(gh_out)) / 1u / 1k
let rend_mid = (v(em_in) - v(em_out)) / 1u / 1k
let rend_low = (v(el_in) - v(el_out)) / 1u / 1k
let rend_high = (v(eh_in) - v(eh_out)) / 1u / 1k
meas tran rgate_mid_kohm avg rgate_mid from=50u to=60u
meas tran rgate_low_kohm avg rgate_low from=50u to=60u
meas tran rgate_high_kohm avg rgate_high from=50u to=60u
meas tran rend_mid_kohm avg rend_mid from=50u to=60u
meas tran rend_low_kohm avg rend_low from=50u to=60u
meas tran rend_high_kohm avg rend_high from=50u to=60u
let rend_max = max(rend_mid_kohm, max(rend_low_kohm, rend_high_kohm))
let rend_min = min(rend_mid_kohm, min(rend_low_kohm, rend_high_kohm))
let rend_spread = rend_max - rend_min
let rgate_max = max(rgate_mid_kohm, max(rgate_low_kohm, rgate_high_kohm))
echo "rgate_max_kohm = $&rgate_max"
echo "rend_max_kohm = $&rend_max"
echo "rend_spread_kohm = $&rend_spread"

* SUPPLY CURRENT
meas tran idd avg i(vvdd) from=40u to=79u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
