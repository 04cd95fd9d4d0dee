Roctan ladder: tap errors seen from the amplifier outputs through the fold

* SUPPLY AND MID-RAIL
vvdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vone one 0 {vdd}
vzero zero 0 0

* ANGLE
* The angle in radians is swept across octant 0 by a DC sweep of vphi.
vphi phi 0 0

* AMPLIFIER OUTPUTS
* Ideal sources stand at the amplifier output pins, so the tap ratio is taken from there and
* the end resistance is that of the real fold gates. Peak differential 150, 200 and 300 mV.
bsp150 sp150 0 v = v(cm) + 0.075*sin(v(phi))
bsn150 sn150 0 v = v(cm) - 0.075*sin(v(phi))
bcp150 cp150 0 v = v(cm) + 0.075*cos(v(phi))
bcn150 cn150 0 v = v(cm) - 0.075*cos(v(phi))
bsp200 sp200 0 v = v(cm) + 0.1*sin(v(phi))
bsn200 sn200 0 v = v(cm) - 0.1*sin(v(phi))
bcp200 cp200 0 v = v(cm) + 0.1*cos(v(phi))
bcn200 cn200 0 v = v(cm) - 0.1*cos(v(phi))
bsp300 sp300 0 v = v(cm) + 0.15*sin(v(phi))
bsn300 sn300 0 v = v(cm) - 0.15*sin(v(phi))
bcp300 cp300 0 v = v(cm) + 0.15*cos(v(phi))
bcn300 cn300 0 v = v(cm) - 0.15*cos(v(phi))

* FOLD AND STRINGS
* Octant 0 decisions (s = 1, c = 1, m = 0) come from DC sources.
i150 vdd ibias150 0.5u
i200 vdd ibias200 0.5u
i300 vdd ibias300 0.5u
xfold150 vdd 0 sp150 sn150 cp150 cn150 one one zero ibias150 ap150 an150 bp150 bn150
+ f1p150 f1n150 f2p150 f2n150 s150 c150 m150 mp150 mn150 fold
xfold200 vdd 0 sp200 sn200 cp200 cn200 one one zero ibias200 ap200 an200 bp200 bn200
+ f1p200 f1n200 f2p200 f2n200 s200 c200 m200 mp200 mn200 fold
xfold300 vdd 0 sp300 sn300 cp300 cn300 one one zero ibias300 ap300 an300 bp300 bn300
+ f1p300 f1n300 f2p300 f2n300 s300 c300 m300 mp300 mn300 fold

* HELD BITS
* The lockout latches can rest at mid-rail in a DC sweep, so their outputs are driven too.
vs150 s150 0 {vdd}
vc150 c150 0 {vdd}
vm150 m150 0 0
vs200 s200 0 {vdd}
vc200 c200 0 {vdd}
vm200 m200 0 0
vs300 s300 0 {vdd}
vc300 c300 0 {vdd}
vm300 m300 0 0

* STRINGS
* The strings are drawn inside the core, so their schematic is read here.
.include $ROOT/ip/ladder.sp
xladder150 f1p150 f1n150 f2p150 f2n150 a1_150 a2_150 a3_150 a4_150 a5_150 a6_150 a7_150
+ b1_150 b2_150 b3_150 b4_150 b5_150 b6_150 b7_150 0 ladder
xladder200 f1p200 f1n200 f2p200 f2n200 a1_200 a2_200 a3_200 a4_200 a5_200 a6_200 a7_200
+ b1_200 b2_200 b3_200 b4_200 b5_200 b6_200 b7_200 0 ladder
xladder300 f1p300 f1n300 f2p300 f2n300 a1_300 a2_300 a3_300 a4_300 a5_300 a6_300 a7_300
+ b1_300 b2_300 b3_300 b4_300 b5_300 b6_300 b7_300 0 ladder

.control
set num_threads=1
dc vphi 0 0.7854 0.0002

* TAP CROSSINGS
* Tap k must cross zero at k * 5.625 deg. A failed measure keeps its old value, so each
* crossing starts from -1 and is checked.
let failed = 0
let worst = 0
let deg = 180 / pi
foreach amplitude 150 200 300
  let k = 1
  while k lt 8
    let cross = -1
    let diff = v(a{$&k}_$amplitude) - v(b{$&k}_$amplitude)
    meas dc cross when diff=0 cross=1
    if cross lt 0
      echo "missing crossing: tap $&k at $amplitude mV"
      let failed = failed + 1
    else
      let error = (cross * deg - k * 5.625) / 5.625
      echo "tap{$&k}_error_{$amplitude}mv_lsb = $&error"
      if abs(error) gt worst
        let worst = abs(error)
      end
    end
    let k = k + 1
  end
end
echo "failed_measures = $&failed"
if failed eq 0
  echo "tap_error_worst_lsb = $&worst"
end
.endc
.end
