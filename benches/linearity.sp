Roctan whole converter turning once at rotation_hz with no clock

* The analog run records the ten comparator outputs that the encoder reads, after its input
* buffers, and the post script replays their mid-rail crossings through the encoder RTL in
* Icarus at the encoder clock of the mode to form the code. The model agreement is fitted
* from the amplifier outputs, the fold outputs and the fine taps, written at the 1 us maximum
* step to keep the record small.
.param fast=1 rotation_hz=1k bridge_mv=20
.param start_deg=2.8
.param settle_s={fast > 0.5 ? 20u : 50u}
.param max_step=1u
.csparam rotation_hz={rotation_hz}
.csparam start_deg={start_deg}
.csparam stop_s={settle_s + 1/rotation_hz}
.csparam max_step={max_step}
.include $ROOT/benches/clock.sp
.csparam clock_hz={clock_hz}

* SUPPLIES
* The bridges and the vcm divider run from a bench supply of their own.
* Every node starts at 0 V under uic, so the supplies rise over 1 us.
vvdd vdd 0 pwl(0 0 1u {vdd})
vbridge bridge 0 pwl(0 0 1u {vdd})
vfast fast 0 pwl(0 0 1u {fast*vdd})

* SENSOR
xsensor bridge sinp sinn cosp cosn sensor deflection={bridge_mv*1m/vdd} start_deg={start_deg} rotation_hz={rotation_hz}

* MID-RAIL REFERENCE
rvcm1 bridge vcm 500k
rvcm2 vcm 0 500k

.include $ROOT/benches/sensor.sp
.include $ROOT/ip/encoder.sp
.include $ROOT/ip/roctan.sp
xdut vdd 0 sinp sinn cosp cosn vcm fast s c m t1 t2 t3 t4 t5 t6 t7 roctan_analog
xbuffers vdd 0 s c m t1 t2 t3 t4 t5 t6 t7 s_buf c_buf m_buf t1_buf t2_buf t3_buf t4_buf t5_buf t6_buf t7_buf encoder_buffers

* NUMERICS
* The run starts with uic and no operating point. A charge tolerance ten times looser than the
* sign-off options takes time points out of a turn. The current tolerance stays at the sign-off
* 0.1 pA: at 1 pA the step grew to its 1 us maximum into a low-power comparator edge, the Newton
* step failed there and no shorter step recovered. A truncation tolerance above 1 made the Newton
* steps fail at the comparator edges, and reltol=3e-4 let a held octant bit flip by itself within
* one step in low-power mode, so both stay tight. Runs at ss_cold and ff_hot stopped at the
* default vntol of 1 uV. The 1 TOhm shunt at every node (1 pA at 1 V, as in the loop and noise
* benches) keeps the low-power turns at ss_cold running: without it they stopped with "timestep
* too small" where an octant comparator's output falls through the lockout latch's input
* threshold, and no shorter step recovered.
.option chgtol=1e-15 trtol=1 vntol=1e-5 rshunt=1e12

.control
set num_threads=1
save vdd s_buf c_buf m_buf t1_buf t2_buf t3_buf t4_buf t5_buf t6_buf t7_buf
save xdut.sp xdut.sn xdut.cp xdut.cn xdut.f1p xdut.f1n xdut.f2p xdut.f2n
save xdut.xcore.a1 xdut.xcore.a2 xdut.xcore.a3 xdut.xcore.a4 xdut.xcore.a5 xdut.xcore.a6 xdut.xcore.a7
save xdut.xcore.b1 xdut.xcore.b2 xdut.xcore.b3 xdut.xcore.b4 xdut.xcore.b5 xdut.xcore.b6 xdut.xcore.b7
tran $&max_step $&stop_s 0 $&max_step uic
rusage all
set wr_singlescale
set wr_vecnames
wrdata comparators.dat vdd s_buf c_buf m_buf t1_buf t2_buf t3_buf t4_buf t5_buf t6_buf t7_buf

* MODEL FIT RECORD
linearize xdut.sp xdut.sn xdut.cp xdut.cn xdut.f1p xdut.f1n xdut.f2p xdut.f2n
+ xdut.xcore.a1 xdut.xcore.a2 xdut.xcore.a3 xdut.xcore.a4 xdut.xcore.a5 xdut.xcore.a6 xdut.xcore.a7
+ xdut.xcore.b1 xdut.xcore.b2 xdut.xcore.b3 xdut.xcore.b4 xdut.xcore.b5 xdut.xcore.b6 xdut.xcore.b7
wrdata nodes.dat xdut.sp xdut.sn xdut.cp xdut.cn xdut.f1p xdut.f1n xdut.f2p xdut.f2n
+ xdut.xcore.a1 xdut.xcore.a2 xdut.xcore.a3 xdut.xcore.a4 xdut.xcore.a5 xdut.xcore.a6 xdut.xcore.a7
+ xdut.xcore.b1 xdut.xcore.b2 xdut.xcore.b3 xdut.xcore.b4 xdut.xcore.b5 xdut.xcore.b6 xdut.xcore.b7
echo "$&start_deg $&rotation_hz $&stop_s" > turn_params.txt
echo "$&clock_hz" > clock.txt
.endc

.end
