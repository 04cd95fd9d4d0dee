Roctan sensor at rest just past a sign edge

* The sensor creeps up from inside code 63 until the held sign bit flips, stops there
* for ten lockout times, then moves S on by 0.25 mV three times with the same hold.
.param fast=0 bridge_mv=30
.param deflection={bridge_mv*1m/vdd}
.param amplitude_mv={10*bridge_mv}
.param start_deg=-2
.param creep_deg_per_s={0.2/amplitude_mv*57.2957795*1e6}
.param step_deg={0.25/amplitude_mv*57.2957795}
.param hold_s=50u
.param settle_s=20u
.param clock_hz=1e6
.param dither_v=25u
.csparam settle_s={settle_s}
.csparam hold_s={hold_s}
.csparam stop_s={settle_s + 110u + 4*hold_s}
.csparam step_s=100n

* SUPPLIES
vvdd vdd 0 {vdd}
vbridge bridge 0 {vdd}
vfast fast 0 {fast*vdd}

* SENSOR CONTROL
* travel integrates the creep in degrees until the held sign bit has been high for 0.5 us,
* since counts the seconds after that, and every hold_s of it adds one step of 0.25 mV of S.
bcreep 0 travel i = {creep_deg_per_s} * (time > {settle_s}) * (v(stopped) < 0.5)
ctravel travel 0 1
rtravel travel 0 1e15
bstop 0 stopped i = 1e6 * (time > {settle_s}) * (v(xdut.s) > 0.5 * v(vdd))
cstopped stopped 0 1
rstopped stopped 0 1e15
bsince 0 since i = (v(stopped) > 0.5)
csince since 0 1
rsince since 0 1e15
.func lift(k) {0.5 * (1 + tanh((v(since) - k * hold_s) / 1e-7))}
bangle angle 0 v = {start_deg} + v(travel) + {step_deg} * (lift(1) + lift(2) + lift(3))

* BRIDGES
* 2 kOhm arms. The dither stands for the front end's noise, 0.25 mV rms at S, taken from
* the noise budget of the plan and not yet from a .noise run of the converter.
.func phase() {v(angle) * pi / 180}
rs1 bridge sinpb r = '2k*(1 - deflection*sin(phase()))'
rs2 sinpb 0      r = '2k*(1 + deflection*sin(phase()))'
rs3 bridge sinn  r = '2k*(1 + deflection*sin(phase()))'
rs4 sinn 0       r = '2k*(1 - deflection*sin(phase()))'
rc1 bridge cosp  r = '2k*(1 - deflection*cos(phase()))'
rc2 cosp 0       r = '2k*(1 + deflection*cos(phase()))'
rc3 bridge cosn  r = '2k*(1 + deflection*cos(phase()))'
rc4 cosn 0       r = '2k*(1 - deflection*cos(phase()))'
vdither sinpb sinp dc 0 trrandom(2 1u 0 {dither_v})

* MID-RAIL REFERENCE
rvcm1 bridge vcm 500k
rvcm2 vcm 0 500k

* CLOCK AND RESET
* The slow clock lets the analog step grow to 100 ns, under the encoder's output latency.
aclk 0 clk clock_source
.model clock_source d_osc cntl_array=[-1 1] freq_array=[{clock_hz} {clock_hz}] duty_cycle=0.5
+ init_phase=0 rise_delay=10p fall_delay=10p
vrst rst_n 0 pwl(0 0 {3.5/clock_hz} 0 {3.5/clock_hz + 20n} {vdd})

.include $ROOT/ip/encoder.sp
.include $ROOT/ip/core.sp
.include $ROOT/ip/roctan.sp
xdut vdd 0 sinp sinn cosp cosn vcm fast clk rst_n code0 code1 code2 code3 code4 code5 roctan latency=300n

.control
set num_threads=1
save vdd since stopped xdut.s xdut.sp xdut.sn
tran $&step_s $&stop_s
eprvcd code0 code1 code2 code3 code4 code5 > code.vcd
meas tran since_end find v(since) at=$&stop_s
echo "$&settle_s $&hold_s $&since_end" > standstill_params.txt
let s_mv = (v(xdut.sp) - v(xdut.sn)) * 1000
meas tran flip when v(xdut.s)=0.6 rise=1 from=$&settle_s
if flip gt 0
  meas tran stop_offset_mv find s_mv at=$&flip
end
.endc

.end
