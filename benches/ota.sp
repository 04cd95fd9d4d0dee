channel amplifier side bench
.param fast=0

* SUPPLIES
vamp vdda 0 {vdd}
vaux vddb 0 {vdd}
vbridge bsup 0 {vdd}
rvcmtop vddb vcm 200k
rvcmbottom vcm 0 200k
ibias vdda ibias {0.5u + 1.5u*fast}

* BRIDGE
* Each lower arm returns to a source that moves its half of the sensor
* signal, which leaves 1 kOhm on each side around half the bridge supply.
rarm1 bsup bridgep 2k
rarm2 bridgep sigp 2k
rarm3 bsup bridgen 2k
rarm4 bridgen sign 2k
vsigp sigp 0 dc 0 ac 1 sin(0 20m 1k)
vsign sign 0 dc 0 ac 1 180 sin(0 -20m 1k)

* AMPLIFIER
xnetwork bridgep bridgen outp outn sump sumn 0 gain_network
xdut vdda 0 sumn sump outp outn outp outn vcm ibias ota

* LOAD
rload outp outn 67k
cloadp outp 0 1p
cloadn outn 0 1p

* OUTPUT TEST CURRENTS
itestp 0 outp dc 0 ac 0
itestn 0 outn dc 0 ac 0 180

.control
set num_threads=1

* OPERATING POINT
op
let vocm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
echo "vocm_mv = $&vocm_mv"
let voutdiff = v(outp) - v(outn)

* SUPPLY CURRENT
* Taken over one period of the 20 mV bridge signal, after 1 ms of settling.
tran 1u 2m 1m
linearize i(vamp)
let idd_ua = -1e6*mean(i(vamp))
echo "idd_ua = $&idd_ua"

* CLOSED-LOOP GAIN AND BANDWIDTH
* The gain is referred to the open-circuit bridge signal, so the bridge's own
* 1 kOhm on each side counts as part of the input resistance.
ac dec 50 100 100meg
let diff = mag(v(outp) - v(outn))
meas ac gain find diff at=1k
let target = gain/sqrt(2)
meas ac bw_hz when diff=target fall=1
if bw_hz > 0
  let bw_mhz = bw_hz/1e6
  echo "bw_mhz = $&bw_mhz"
else
  echo "error: closed-loop bandwidth not found"
end

* INPUT OFFSET
* The bridge is balanced at the operating point, so the output there is the
* offset of the amplifier and its network, referred back through the gain.
if gain > 0
  let offset_mv = 1000*op1.voutdiff/gain
  echo "offset_mv = $&offset_mv"
else
  echo "error: closed-loop gain not found"
end

* OUTPUT RESISTANCE
* The test currents push in at outp and pull out at outn, so half the
* differential voltage per ampere is the resistance of one side.
alter vsigp acmag = 0
alter vsign acmag = 0
alter itestp acmag = 1
alter itestn acmag = 1
ac lin 1 1k 1k
let ro_ohm = mag(v(outp) - v(outn))/2
echo "ro_ohm = $&ro_ohm"
.endc
.end
