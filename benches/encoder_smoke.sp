Roctan encoder smoke test through the d_cosim wrapper

.include $ROOT/ip/encoder.sp

* SUPPLY AND RESET
vvdd vdd 0 {vdd}
vrst rst_n 0 pwl(0 0 50n 0 51n {vdd})

* CLOCK
* The oscillator's control input reads ground only, so the clock touches no analog node.
aclk 0 clk clock_100m
.model clock_100m d_osc cntl_array=[-1 1] freq_array=[100meg 100meg] duty_cycle=0.5
+ init_phase=0 rise_delay=10p fall_delay=10p

* STIMULUS
* Every 100 ns slot from 100 ns holds one code (0 to 63), then a bubble that reads 3, then 0.
vs s 0 pwl(0 {vdd} 3300n {vdd} 3301n 0 6500n 0 6501n {vdd})
vc c 0 pwl(0 {vdd} 1700n {vdd} 1701n 0 4900n 0 4901n {vdd})
vm m 0 pwl(0 0 900n 0 901n {vdd} 2500n {vdd} 2501n 0 4100n 0 4101n {vdd} 5700n {vdd} 5701n 0)
vt1 t1 0 pwl(0 0 200n 0 201n {vdd} 1600n {vdd} 1601n 0 1800n 0 1801n {vdd} 3200n {vdd} 3201n 0 3400n 0 3401n {vdd} 4800n {vdd} 4801n 0 5000n 0 5001n {vdd} 6400n {vdd} 6401n 0 6500n 0 6501n {vdd} 6600n {vdd} 6601n 0)
vt2 t2 0 pwl(0 0 300n 0 301n {vdd} 1500n {vdd} 1501n 0 1900n 0 1901n {vdd} 3100n {vdd} 3101n 0 3500n 0 3501n {vdd} 4700n {vdd} 4701n 0 5100n 0 5101n {vdd} 6300n {vdd} 6301n 0 6500n 0 6501n {vdd} 6600n {vdd} 6601n 0)
vt3 t3 0 pwl(0 0 400n 0 401n {vdd} 1400n {vdd} 1401n 0 2000n 0 2001n {vdd} 3000n {vdd} 3001n 0 3600n 0 3601n {vdd} 4600n {vdd} 4601n 0 5200n 0 5201n {vdd} 6200n {vdd} 6201n 0)
vt4 t4 0 pwl(0 0 500n 0 501n {vdd} 1300n {vdd} 1301n 0 2100n 0 2101n {vdd} 2900n {vdd} 2901n 0 3700n 0 3701n {vdd} 4500n {vdd} 4501n 0 5300n 0 5301n {vdd} 6100n {vdd} 6101n 0 6500n 0 6501n {vdd} 6600n {vdd} 6601n 0)
vt5 t5 0 pwl(0 0 600n 0 601n {vdd} 1200n {vdd} 1201n 0 2200n 0 2201n {vdd} 2800n {vdd} 2801n 0 3800n 0 3801n {vdd} 4400n {vdd} 4401n 0 5400n 0 5401n {vdd} 6000n {vdd} 6001n 0)
vt6 t6 0 pwl(0 0 700n 0 701n {vdd} 1100n {vdd} 1101n 0 2300n 0 2301n {vdd} 2700n {vdd} 2701n 0 3900n 0 3901n {vdd} 4300n {vdd} 4301n 0 5500n 0 5501n {vdd} 5900n {vdd} 5901n 0)
vt7 t7 0 pwl(0 0 800n 0 801n {vdd} 1000n {vdd} 1001n 0 2400n 0 2401n {vdd} 2600n {vdd} 2601n 0 4000n 0 4001n {vdd} 4200n {vdd} 4201n 0 5600n 0 5601n {vdd} 5800n {vdd} 5801n 0)

xdut vdd 0 clk rst_n s c m t1 t2 t3 t4 t5 t6 t7 code0 code1 code2 code3 code4 code5 encoder_digital

.control
set num_threads=1
tran 0.5n 6.8u
let high = 0.7 * v(vdd)
let low = 0.3 * v(vdd)
let undefined = 0
let code = 0
let bit = 0
while bit < 6
  let level = v(code{$&bit})
  let undefined = undefined + (level gt low) * (level lt high)
  let code = code + (level gt 0.5 * v(vdd)) * 2^bit
  let bit = bit + 1
end
let failures = 0
let slot = 0
while slot < 67
  if slot = 0
    let probe = 45n
    let expected = 0
  else
    let probe = 95n + slot * 100n
    let expected = slot - 1
  end
  if slot = 65
    let expected = 3
  end
  if slot = 66
    let expected = 0
  end
  meas tran found find code at=$&probe
  meas tran bad find undefined at=$&probe
  if (found ne expected) or (bad gt 0)
    echo "mismatch at $&probe: read $&found, expected $&expected"
    let failures = failures + 1
  end
  let slot = slot + 1
end
echo "failures = $&failures"
.endc

.end
