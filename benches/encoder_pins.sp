Roctan encoder read through its pins

* The comparator inputs step through five held states, ten clock periods each, and the code
* is read one period before each step. Every pin is driven through a source resistance with
* real edges, the clock as the chip's clock is driven.
.param clock_hz=100meg
.param period={1/clock_hz}
.param edge=0.2n
.param hold={10*period}
.param release=0.2u
.csparam release={release}
.csparam hold={hold}
.csparam period={period}
.csparam stop_s={release + 5*hold}

* SUPPLY
vvdd vdd 0 {vdd}

* CLOCK AND RESET
vclk clk_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 {release} 0 {release + edge} {vdd})
rrst rst_source rst_n 1k

* COMPARATOR STATES
* state    s c m  t7..t1   octant  code
* 1        1 1 0  0000111  0        3
* 2        1 1 1  0011111  1        10
* 3        0 0 1  0000001  5        46
* 4        0 1 0  0000000  7        63
* 5        0 0 0  0000000  4        32
.func level(a, b, c, d, e) {vdd * (a*(time < t2) + b*(time >= t2)*(time < t3) + c*(time >= t3)*(time < t4) + d*(time >= t4)*(time < t5) + e*(time >= t5))}
.param t2={release + hold} t3={release + 2*hold} t4={release + 3*hold} t5={release + 4*hold}
bs  s_source  0 v = level(1, 1, 0, 0, 0)
bc  c_source  0 v = level(1, 1, 0, 1, 0)
bm  m_source  0 v = level(0, 1, 1, 0, 0)
bt1 t1_source 0 v = level(1, 1, 1, 0, 0)
bt2 t2_source 0 v = level(1, 1, 0, 0, 0)
bt3 t3_source 0 v = level(1, 1, 0, 0, 0)
bt4 t4_source 0 v = level(0, 1, 0, 0, 0)
bt5 t5_source 0 v = level(0, 1, 0, 0, 0)
bt6 t6_source 0 v = 0
bt7 t7_source 0 v = 0
rs  s_source  s  1k
rc  c_source  c  1k
rm  m_source  m  1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k
rt3 t3_source t3 1k
rt4 t4_source t4 1k
rt5 t5_source t5 1k
rt6 t6_source t6 1k
rt7 t7_source t7 1k

.include $ROOT/ip/encoder.sp
xdut vdd 0 clk rst_n s c m t1 t2 t3 t4 t5 t6 t7 code0 code1 code2 code3 code4 code5 encoder_digital

* CODE READ-BACK
abits [code0 code1 code2 code3 code4 code5] [bit0 bit1 bit2 bit3 bit4 bit5] bit_level
.model bit_level dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

.control
set num_threads=1
save bit0 bit1 bit2 bit3 bit4 bit5
tran 0.1n $&stop_s
let expected = vector(5)
let expected[0] = 3
let expected[1] = 10
let expected[2] = 46
let expected[3] = 63
let expected[4] = 32
let errors = 0
let state = 0
while state < 5
  let when = $&release + (state + 1)*$&hold - $&period
  meas tran b0 find v(bit0) at=$&when
  meas tran b1 find v(bit1) at=$&when
  meas tran b2 find v(bit2) at=$&when
  meas tran b3 find v(bit3) at=$&when
  meas tran b4 find v(bit4) at=$&when
  meas tran b5 find v(bit5) at=$&when
  let code = (b0 gt 0.5) + 2*(b1 gt 0.5) + 4*(b2 gt 0.5) + 8*(b3 gt 0.5) + 16*(b4 gt 0.5) + 32*(b5 gt 0.5)
  echo "state $&state: code $&code"
  if code ne expected[state]
    let errors = errors + 1
  end
  let state = state + 1
end
echo "code_errors = $&errors"
.endc

.end
