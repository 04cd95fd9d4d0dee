channel amplifier loop stability with a lumped load

* The amplifier alone, each output loaded by a lumped 67 kOhm and 1 pF a side in place of the
* converter. It runs in seconds, so the small_miller fault is judged here, while the locked
* phase margin rows come from the converter-loaded loop bench.
.param fast=0

* SUPPLIES
vamp vdda 0 {vdd}
vaux vddb 0 {vdd}
vbridge bsup 0 {vdd}
rvcmtop vddb vcm 200k
rvcmbottom vcm 0 200k
ibias vdda ibias {0.5u + 1.5u*fast}

* CIRCUIT AROUND THE AMPLIFIER
* The sense ports sit on the load side of the break with the gain network,
* so an in-phase drive opens the CMFB loop as well as the resistive one.
rarm1 bsup bridgep 2k
rarm2 bridgep 0 2k
rarm3 bsup bridgen 2k
rarm4 bridgen 0 2k
xnetwork bridgep bridgen outp outn sump sumn 0 gain_network
xdut vdda 0 sumn sump drivep driven outp outn vcm ibias ota
rload outp outn 67k
cloadp outp 0 1p
cloadn outn 0 1p

* LOOP BREAK
* Zero-volt sources in series with the outputs and current sources on the
* amplifier side leave the operating point of the closed loop unchanged.
vbreakp outp drivep dc 0 ac 0
vbreakn outn driven dc 0 ac 0
iinjp 0 drivep dc 0 ac 0
iinjn 0 driven dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* DIFFERENTIAL LOOP, VOLTAGE INJECTION
alter vbreakp acmag = 1
alter vbreakn acmag = 1
alter vbreakn acphase = 180
ac dec 40 1k 1g
let tv = -(v(drivep) - v(driven))/(v(outp) - v(outn))

* DIFFERENTIAL LOOP, CURRENT INJECTION
alter vbreakp acmag = 0
alter vbreakn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
alter iinjn acphase = 180
ac dec 40 1k 1g
let iload = i(vbreakn) - i(vbreakp)
let ti = (2 - iload)/iload
let tvdm = ac1.tv
let tdm = (tvdm*ti - 1)/(tvdm + ti + 2)
let tdm_mag = mag(tdm)
let tdm_deg = 180/pi*cph(tdm)
wrdata loop_dm.dat tdm_mag tdm_deg
meas ac ugf_dm when tdm_mag=1 fall=1
if ugf_dm > 0
  meas ac phase_dm find tdm_deg at=$&ugf_dm
  let pm_dm_deg = 180 + phase_dm
  let ugf_dm_mhz = ugf_dm/1e6
  echo "pm_dm_deg = $&pm_dm_deg"
  echo "ugf_dm_mhz = $&ugf_dm_mhz"
else
  echo "error: differential loop gain never crosses unity"
end

* COMMON-MODE LOOP, VOLTAGE INJECTION
alter iinjp acmag = 0
alter iinjn acmag = 0
alter iinjn acphase = 0
alter vbreakp acmag = 1
alter vbreakn acmag = 1
alter vbreakn acphase = 0
ac dec 40 1k 1g
let tv = -(v(drivep) + v(driven))/(v(outp) + v(outn))

* COMMON-MODE LOOP, CURRENT INJECTION
alter vbreakp acmag = 0
alter vbreakn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 40 1k 1g
let iload = -(i(vbreakp) + i(vbreakn))
let ti = (2 - iload)/iload
let tvcm = ac3.tv
let tcm = (tvcm*ti - 1)/(tvcm + ti + 2)
let tcm_mag = mag(tcm)
let tcm_deg = 180/pi*cph(tcm)
wrdata loop_cm.dat tcm_mag tcm_deg
meas ac ugf_cm when tcm_mag=1 fall=1
if ugf_cm > 0
  meas ac phase_cm find tcm_deg at=$&ugf_cm
  let pm_cm_deg = 180 + phase_cm
  let ugf_cm_mhz = ugf_cm/1e6
  echo "pm_cm_deg = $&pm_cm_deg"
  echo "ugf_cm_mhz = $&ugf_cm_mhz"
else
  echo "error: common-mode loop gain never crosses unity"
end
.endc
.end
