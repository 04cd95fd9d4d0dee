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
.param settle_s=30u
.param clock_hz=1e6
.param dither_v={fast > 0.5 ? 56u : 47u}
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
* Each output is the Thevenin equivalent of its half bridge, 1 kOhm behind a B source.
.func phase() {v(angle) * pi / 180}
bsinp sinp_open 0 v = 0.5 * v(bridge) * (1 + {deflection} * sin(phase()))
bsinn sinn_open 0 v = 0.5 * v(bridge) * (1 - {deflection} * sin(phase()))
bcosp cosp_open 0 v = 0.5 * v(bridge) * (1 + {deflection} * cos(phase()))
bcosn cosn_open 0 v = 0.5 * v(bridge) * (1 - {deflection} * cos(phase()))
rsinp sinp_open sinp_dither 1k
rsinn sinn_open sinn 1k
rcosp cosp_open cosp 1k
rcosn cosn_open cosn 1k

* DITHER
* The dither stands for the front end's noise at the sign comparator inputs, the upper end of
* each mode's .noise estimate (0.47 mV rms low-power, 0.56 mV rms fast, 10 Hz to 100 MHz).
* S is ten times the arm difference, so the dither on one arm is a tenth of that figure.
vdither sinp_dither sinp dc 0 trrandom(2 1u 0 {dither_v})

* MID-RAIL REFERENCE
rvcm1 bridge vcm 500k
rvcm2 vcm 0 500k

* CLOCK AND RESET
* The slow clock lets the analog step grow to 100 ns, under the encoder's output latency.
* Its edges fall a quarter period off the whole microseconds, where the sensor control steps.
aclk 0 clk_digital clock_source
.model clock_source d_osc cntl_array=[-1 1] freq_array=[{clock_hz} {clock_hz}] duty_cycle=0.5
+ init_phase=90 rise_delay=10p fall_delay=10p
aclk_out [clk_digital] [clk_source] clock_driver
.model clock_driver dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 {3.5/clock_hz} 0 {3.5/clock_hz + 20n} {vdd})
rrst rst_source rst_n 1k

.include $ROOT/ip/encoder.sp
.include $ROOT/ip/roctan.sp
xdut vdd 0 sinp sinn cosp cosn vcm fast clk rst_n code0 code1 code2 code3 code4 code5 roctan latency=300n

* NUMERICS
* The operating point starts from a nodeset of the state at rest (standstill_start.sp, written
* by standstill_nodeset.py from the operating points at tt and ss_cold), in which every bit,
* latch, lockout and comparator stage holds its value at the start angle. Newton cannot find
* the seven Schmitt loops without it, and the transient fallback can end with the sign lockout
* in a state that the converter never reaches at rest.
* The 1 TOhm shunt on every node (1 pA at 1 V) gives floating nets a DC path, as in the
* comparator bench. On the extracted core Newton failed without it, even from the settled state.
.include $ROOT/benches/standstill_start.sp
.option abstol=1e-12 chgtol=1e-15 rshunt=1e12

.control
set num_threads=1
save vdd since stopped xdut.s xdut.xanalog.sp xdut.xanalog.sn
tran $&step_s $&stop_s
rusage all
eprvcd code0 code1 code2 code3 code4 code5 > code.vcd
meas tran since_end find v(since) at=$&stop_s
echo "$&settle_s $&hold_s $&since_end" > standstill_params.txt
let s_mv = (v(xdut.xanalog.sp) - v(xdut.xanalog.sn)) * 1000
meas tran flip when v(xdut.s)=0.6 rise=1 from=$&settle_s
if flip gt 0
  meas tran stop_offset_mv find s_mv at=$&flip
end
.endc

.end
