Roctan whole converter turning at rotation_hz

* The clock runs at 1000 times the rotation and at least 10 MHz, so that a 1 kHz
* linearity turn is resolved to 0.0064 LSB. One turn is recorded after a settling time.
.param fast=1 rotation_hz=100k bridge_mv=20
.param start_deg=2.8
.param deflection={bridge_mv*1m/vdd}
.param clock_hz={max(1000*rotation_hz, 1e7)}
.param settle_s={min(0.25/rotation_hz, 2e-5)}
.csparam rotation_hz={rotation_hz}
.csparam start_deg={start_deg}
.csparam stop_s={settle_s + 1/rotation_hz}
.csparam step_s={0.25/clock_hz}
.csparam from_s={settle_s}

* SUPPLIES
* The bridges and the vcm divider run from a bench supply of their own, so vvdd carries the converter alone.
vvdd vdd 0 {vdd}
vbridge bridge 0 {vdd}
vfast fast 0 {fast*vdd}

* SENSOR
* Wheatstone bridges of 2 kOhm arms, 1 kOhm from each output, turning from start_deg.
.func phase() {2*pi*rotation_hz*time + start_deg*pi/180}
rs1 bridge sinp r = '2k*(1 - deflection*sin(phase()))'
rs2 sinp 0      r = '2k*(1 + deflection*sin(phase()))'
rs3 bridge sinn r = '2k*(1 + deflection*sin(phase()))'
rs4 sinn 0      r = '2k*(1 - deflection*sin(phase()))'
rc1 bridge cosp r = '2k*(1 - deflection*cos(phase()))'
rc2 cosp 0      r = '2k*(1 + deflection*cos(phase()))'
rc3 bridge cosn r = '2k*(1 + deflection*cos(phase()))'
rc4 cosn 0      r = '2k*(1 - deflection*cos(phase()))'

* MID-RAIL REFERENCE
rvcm1 bridge vcm 500k
rvcm2 vcm 0 500k

* CLOCK AND RESET
aclk 0 clk clock_source
.model clock_source d_osc cntl_array=[-1 1] freq_array=[{clock_hz} {clock_hz}] duty_cycle=0.5
+ init_phase=0 rise_delay=10p fall_delay=10p
vrst rst_n 0 pwl(0 0 {3/clock_hz} 0 {3/clock_hz + 1n} {vdd})

.include $ROOT/ip/encoder.sp
.include $ROOT/ip/core.sp
.include $ROOT/ip/roctan.sp
xdut vdd 0 sinp sinn cosp cosn vcm fast clk rst_n code0 code1 code2 code3 code4 code5 roctan

.control
set num_threads=1
save vdd vvdd#branch
tran $&step_s $&stop_s
eprvcd code0 code1 code2 code3 code4 code5 > code.vcd
echo "$&start_deg $&rotation_hz $&stop_s" > turn_params.txt
meas tran idd avg i(vvdd) from=$&from_s to=$&stop_s
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc

.end
