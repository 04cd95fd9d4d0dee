Roctan whole converter turning at rotation_hz

* The clock runs at the encoder clock of the mode. One turn is recorded after the bias has
* started and the amplifiers and one lockout hold have settled.
.param fast=1 rotation_hz=100k bridge_mv=20
.param start_deg=2.8
.include $ROOT/benches/clock.sp
* In low-power mode the channel amplifiers' output common mode climbs to about 1.09 V after
* the uic start and settles only after about 25 us at ss_cold, so that mode settles 50 us,
* as in the linearity turn.
.param settle_s={fast > 0.5 ? 15u : 50u}
.param mode_step_deg=-1
.param mode_step_s={mode_step_deg < 0 ? settle_s + 2/rotation_hz : settle_s + mode_step_deg/(360*rotation_hz)}
.csparam rotation_hz={rotation_hz}
.csparam start_deg={start_deg}
.csparam stop_s={settle_s + 1/rotation_hz}
.csparam step_s={0.25/clock_hz}
.csparam clock_hz={clock_hz}
.csparam from_s={settle_s}

* SUPPLIES
* The bridges and the vcm divider run from a bench supply of their own, so vvdd carries the converter alone.
* Every node starts at 0 V under uic, so the supplies rise over 1 us.
vvdd vdd 0 pwl(0 0 1u {vdd})
vbridge bridge 0 pwl(0 0 1u {vdd})

* MODE PIN
* With mode_step_deg at zero or above, the pin steps to the other mode that many degrees
* into the recorded turn. The default of -1 puts the step after the end of the run.
vfast fast 0 pwl(0 0 1u {fast*vdd} {mode_step_s} {fast*vdd} {mode_step_s + 10n} {(1 - fast)*vdd})

* SENSOR
xsensor bridge sinp sinn cosp cosn sensor deflection={bridge_mv*1m/vdd} start_deg={start_deg} rotation_hz={rotation_hz}

* MID-RAIL REFERENCE
rvcm1 bridge vcm 500k
rvcm2 vcm 0 500k

* CLOCK AND RESET
* The clock reaches its pin from a digital oscillator through a bridge with 0.2 ns edges and
* 100 Ohm, because a pulse source's breakpoints took 2.3 times the time points of this driver.
aclk 0 clk_digital clock_source
.model clock_source d_osc cntl_array=[-1 1] freq_array=[{clock_hz} {clock_hz}] duty_cycle=0.5
+ init_phase=0 rise_delay=10p fall_delay=10p
aclk_out [clk_digital] [clk_source] clock_driver
.model clock_driver dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 {3/clock_hz} 0 {3/clock_hz + 1n} {vdd})
rrst rst_source rst_n 1k

.include $ROOT/benches/sensor.sp
.include $ROOT/ip/encoder.sp
.include $ROOT/ip/roctan.sp
xdut vdd 0 sinp sinn cosp cosn vcm fast clk rst_n code0 code1 code2 code3 code4 code5 roctan

* NUMERICS
* The run starts with uic and no operating point, with the tolerances of the linearity turn.
* The analog step stays under the encoder's 30 ns output latency.
.option abstol=1e-12 chgtol=1e-15 vntol=1e-5

.control
set num_threads=1
save vdd vvdd#branch
tran $&step_s $&stop_s 0 20n uic
rusage all
eprvcd code0 code1 code2 code3 code4 code5 > code.vcd
echo "$&start_deg $&rotation_hz $&stop_s" > turn_params.txt
echo "$&clock_hz" > clock.txt
meas tran idd avg i(vvdd) from=$&from_s to=$&stop_s
let idd_analog_ua = -idd * 1e6
echo "idd_analog_ua = $&idd_analog_ua"
.endc

.end
