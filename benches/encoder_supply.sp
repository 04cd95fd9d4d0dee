Roctan encoder on the kit's cells drawing its supply at its clock

* A turn of 1000 clocks brings 64 code steps, one every 15.6 clocks. The current is averaged
* over 16 clocks that hold one code step, t4 tripping from code 3, so the inputs change as often
* as in a turn. Most of the current is the clock's, which every period draws alike. The post
* script of the turn sets clock_hz.
.param period={1/clock_hz}
.param edge=1n
.csparam from_s={6*period}
.csparam to_s={22*period}
.csparam stop_s={22.5*period}
.csparam max_step={period/20}
.csparam mid_rail={vdd/2}

* SUPPLY
vvdd vdd 0 {vdd}

* CLOCK AND RESET
vclk clk_source 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2 - 0.2n} {period})
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 {3.5*period} 0 {3.5*period + edge} {vdd})
rrst rst_source rst_n 1k

* COMPARATOR OUTPUTS
vhigh high 0 {vdd}
vlow low 0 0
rs  high s  1k
rc  high c  1k
rm  low  m  1k
rt1 high t1 1k
rt2 high t2 1k
rt3 high t3 1k
vt4 t4_source 0 pwl(0 0 {14.3*period} 0 {14.3*period + edge} {vdd})
rt4 t4_source t4 1k
rt5 low  t5 1k
rt6 low  t6 1k
rt7 low  t7 1k

* ENCODER
* The routed netlist, written by flow/encoder/netlist.py from the stock flow's run.
.include $ROOT/build/encoder/encoder_cells.sp
xdut vdd 0 clk rst_n s c m t1 t2 t3 t4 t5 t6 t7 code0 code1 code2 code3 code4 code5 encoder_cells
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
ccode5 code5 0 10f

.control
set num_threads=1
save vdd vvdd#branch code0 code1 code2 code3 code4 code5
tran $&max_step $&stop_s 0 $&max_step
rusage all
meas tran idd avg i(vvdd) from=$&from_s to=$&to_s
let idd_encoder_ua = -idd * 1e6
echo "idd_encoder_ua = $&idd_encoder_ua"
meas tran level0 find v(code0) at=$&stop_s
meas tran level1 find v(code1) at=$&stop_s
meas tran level2 find v(code2) at=$&stop_s
meas tran level3 find v(code3) at=$&stop_s
meas tran level4 find v(code4) at=$&stop_s
meas tran level5 find v(code5) at=$&stop_s
let code_end = (level0 gt $&mid_rail) + 2*(level1 gt $&mid_rail) + 4*(level2 gt $&mid_rail) + 8*(level3 gt $&mid_rail) + 16*(level4 gt $&mid_rail) + 32*(level5 gt $&mid_rail)
echo "code_end = $&code_end"
.endc

.end
