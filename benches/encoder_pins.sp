Roctan encoder read through its pins

* The comparator inputs step through five held states, ten clock periods each, and
* encoder_pins_post.py reads the code one period before each step. Every pin is driven through a source resistance with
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
.csparam step_s={period/100}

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
.param t2={release + hold} t3={release + 2*hold} t4={release + 3*hold} t5={release + 4*hold}
vs  s_source 0 pwl(0 {vdd} {t3} {vdd} {t3 + edge} 0)
vc  c_source 0 pwl(0 {vdd} {t3} {vdd} {t3 + edge} 0 {t4} 0 {t4 + edge} {vdd} {t5} {vdd} {t5 + edge} 0)
vm  m_source 0 pwl(0 0 {t2} 0 {t2 + edge} {vdd} {t4} {vdd} {t4 + edge} 0)
vt1 t1_source 0 pwl(0 {vdd} {t4} {vdd} {t4 + edge} 0)
vt2 t2_source 0 pwl(0 {vdd} {t3} {vdd} {t3 + edge} 0)
vt3 t3_source 0 pwl(0 {vdd} {t3} {vdd} {t3 + edge} 0)
vt4 t4_source 0 pwl(0 0 {t2} 0 {t2 + edge} {vdd} {t3} {vdd} {t3 + edge} 0)
vt5 t5_source 0 pwl(0 0 {t2} 0 {t2 + edge} {vdd} {t3} {vdd} {t3 + edge} 0)
vt6 t6_source 0 0
vt7 t7_source 0 0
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

.control
set num_threads=1
save vdd
tran $&step_s $&stop_s
eprvcd code0 code1 code2 code3 code4 code5 > code.vcd
echo "$&release $&hold $&period 3 10 46 63 32" > pins_params.txt
.endc

.end
