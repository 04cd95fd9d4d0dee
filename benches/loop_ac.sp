Loop gains of both channel amplifiers at one settled sensor angle

* benches/loop_post.py runs this control section on the netlist of the loop bench's run, with
* the nodeset that the bench settled at angle_deg, and takes the figures that it prints.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
* Newton starts from the settled node voltages; the post script checks that the solution
* holds the settled state before it reads a margin.
op
wrnodev operating.ic
let half = v(vdd)/2
let bit_s = v(s) gt half
let bit_c = v(c) gt half
let bit_m = v(m) gt half
let fine = (v(t1) gt half) + (v(t2) gt half) + (v(t3) gt half) + (v(t4) gt half)
let fine = fine + (v(t5) gt half) + (v(t6) gt half) + (v(t7) gt half)
let sine_mv = 1000*(v(sp) - v(sn))
let cosine_mv = 1000*(v(cp) - v(cn))
let f1_mv = 1000*(v(f1p) - v(f1n))
let f2_mv = 1000*(v(f2p) - v(f2n))
echo "bit_s = $&bit_s"
echo "bit_c = $&bit_c"
echo "bit_m = $&bit_m"
echo "fine_count = $&fine"
echo "sine_mv = $&sine_mv"
echo "cosine_mv = $&cosine_mv"
echo "f1_mv = $&f1_mv"
echo "f2_mv = $&f2_mv"

setplot new
set summary = $curplot

foreach amp s c

  * DIFFERENTIAL LOOP, VOLTAGE INJECTION
  alter vbreakp_$amp acmag = 1
  alter vbreakn_$amp acmag = 1
  alter vbreakn_$amp acphase = 180
  ac dec 40 10k 100meg
  let tv = -(v(drive_{$amp}p) - v(drive_{$amp}n))/(v({$amp}p) - v({$amp}n))
  set voltage_plot = $curplot

  * DIFFERENTIAL LOOP, CURRENT INJECTION
  alter vbreakp_$amp acmag = 0
  alter vbreakn_$amp acmag = 0
  alter iinjp_$amp acmag = 1
  alter iinjn_$amp acmag = 1
  alter iinjn_$amp acphase = 180
  ac dec 40 10k 100meg
  let iload = i(vbreakn_$amp) - i(vbreakp_$amp)
  let ti = (2 - iload)/iload
  let tv = {$voltage_plot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let t_mag = mag(t)
  let t_deg = 180/pi*cph(t)
  wrdata loop_dm_{$amp}.dat t_mag t_deg
  let ugf = -1
  meas ac ugf when t_mag=1 fall=1
  if ugf gt 0
    meas ac phase find t_deg at=$&ugf
    let pm = 180 + phase
    let ugf_mhz = ugf/1e6
    echo "pm_dm_$amp = $&pm"
    echo "ugf_dm_$amp = $&ugf_mhz"
  else
    echo "error: the differential loop gain of amplifier $amp never crosses unity"
  end

  * COMMON-MODE LOOP, VOLTAGE INJECTION
  alter iinjp_$amp acmag = 0
  alter iinjn_$amp acmag = 0
  alter iinjn_$amp acphase = 0
  alter vbreakp_$amp acmag = 1
  alter vbreakn_$amp acmag = 1
  alter vbreakn_$amp acphase = 0
  ac dec 40 10k 100meg
  let tv = -(v(drive_{$amp}p) + v(drive_{$amp}n))/(v({$amp}p) + v({$amp}n))
  set voltage_plot = $curplot

  * COMMON-MODE LOOP, CURRENT INJECTION
  alter vbreakp_$amp acmag = 0
  alter vbreakn_$amp acmag = 0
  alter iinjp_$amp acmag = 1
  alter iinjn_$amp acmag = 1
  ac dec 40 10k 100meg
  let iload = -(i(vbreakp_$amp) + i(vbreakn_$amp))
  let ti = (2 - iload)/iload
  let tv = {$voltage_plot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let t_mag = mag(t)
  let t_deg = 180/pi*cph(t)
  wrdata loop_cm_{$amp}.dat t_mag t_deg
  let ugf = -1
  meas ac ugf when t_mag=1 fall=1
  if ugf gt 0
    meas ac phase find t_deg at=$&ugf
    let pm = 180 + phase
    let ugf_mhz = ugf/1e6
    echo "pm_cm_$amp = $&pm"
    echo "ugf_cm_$amp = $&ugf_mhz"
  else
    echo "error: the common-mode loop gain of amplifier $amp never crosses unity"
  end
  alter iinjp_$amp acmag = 0
  alter iinjn_$amp acmag = 0
  setplot $summary
end
rusage all
.endc
.end
