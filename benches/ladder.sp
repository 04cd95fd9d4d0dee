Roctan ladder: tap ratios seen from the amplifier outputs

* A 0.6 kOhm source at every string end stands for the fold gates and the amplifier output.
vvdd vdd 0 {vdd}
vtop top 0 1
rsa1 top f1p 600
rsa2 f2n 0 600
rsb1 top f1n 600
rsb2 f2p 0 600
xdut f1p f1n f2p f2n a1 a2 a3 a4 a5 a6 a7 b1 b2 b3 b4 b5 b6 b7 0 ladder

.control
set num_threads=1
op
let worst = 0
let k = 1
while k lt 8
  let x = 1 - v(a{$&k})
  let phi = atan(x / (1 - x)) * 180 / pi
  let error = (phi - k * 5.625) / 5.625
  let mismatch = v(a{$&k}) - v(b{$&k})
  echo "tap_error_lsb = $&error"
  if abs(error) gt worst
    let worst = abs(error)
  end
  let k = k + 1
end
echo "tap_error_worst_lsb = $&worst"
echo "string_mismatch_v = $&mismatch"
.endc
.end
