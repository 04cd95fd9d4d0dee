.subckt encoder_buffers vdd vss s c m t1 t2 t3 t4 t5 t6 t7 s_buf c_buf m_buf t1_buf t2_buf t3_buf t4_buf t5_buf t6_buf t7_buf

* INPUT BUFFERS
xbuf_s  s_buf  s  vdd vss sg13g2_buf_1
xbuf_c  c_buf  c  vdd vss sg13g2_buf_1
xbuf_m  m_buf  m  vdd vss sg13g2_buf_1
xbuf_t1 t1_buf t1 vdd vss sg13g2_buf_1
xbuf_t2 t2_buf t2 vdd vss sg13g2_buf_1
xbuf_t3 t3_buf t3 vdd vss sg13g2_buf_1
xbuf_t4 t4_buf t4 vdd vss sg13g2_buf_1
xbuf_t5 t5_buf t5 vdd vss sg13g2_buf_1
xbuf_t6 t6_buf t6 vdd vss sg13g2_buf_1
xbuf_t7 t7_buf t7 vdd vss sg13g2_buf_1

.ends encoder_buffers


.subckt encoder_digital vdd vss clk rst_n s c m t1 t2 t3 t4 t5 t6 t7 code0 code1 code2 code3 code4 code5 latency=30n
xbuffers vdd vss s c m t1 t2 t3 t4 t5 t6 t7 s_buf c_buf m_buf t1_buf t2_buf t3_buf t4_buf t5_buf t6_buf t7_buf encoder_buffers

* ANALOG TO DIGITAL
* One threshold at mid-rail for every digital input, the clock and reset pins included, so that
* a clock edge during a comparator edge samples 0 or 1, never X.
abridge_in [clk rst_n s_buf c_buf m_buf t1_buf t2_buf t3_buf t4_buf t5_buf t6_buf t7_buf]
+ [clk_d rst_n_d s_d c_d m_d t1_d t2_d t3_d t4_d t5_d t6_d t7_d] encoder_adc
.model encoder_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* RTL
* Vector ports are flattened most significant bit first. The code stays digital, so no
* analog edge follows the clock. The output delay (latency) must be longer than the longest
* analog time step of the bench, because the co-simulator cannot step back and would
* otherwise cut the analog step short after every code change.
acosim [clk_d rst_n_d s_d c_d m_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d]
+ [code5 code4 code3 code2 code1 code0] encoder_rtl
.model encoder_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/encoder.vvp"] delay={latency}

.ends encoder_digital
