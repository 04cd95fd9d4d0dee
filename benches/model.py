#!/usr/bin/env python3
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
WORK = pathlib.Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
FAST = float(os.environ["SIGNOFF_FAST"])
SEED = int(os.environ["SIGNOFF_SEED"])
HALF = float(os.environ["SIGNOFF_VDD"]) / 2

COMPARATOR_COPIES = 10
AMPLIFIER_COPIES = 8
AMPLITUDES_MV = (150, 200, 300)
TAPS = 7

# No bench measures the spread of one string segment yet, so the population takes the design
# figure of the static error budget: rppd 2 um wide, sigma 0.15% a segment.
SEGMENT_SIGMA_PCT = 0.15

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    pass


# DECKS

def deck(name, title, lines):
    path = WORK / f"{name}.sp"
    text = [title, f".include {HEADER}", f".include {NETLIST}", *lines, ".end", ""]
    path.write_text("\n".join(text))
    return path


def simulate(name, title, lines):
    """Runs one deck on one thread and returns its name = value lines. Any error voids the bench."""
    path = deck(name, title, lines)
    log = WORK / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=WORK, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE) or "no such vector" in line:
            raise BenchError(f"{name}: {line.strip()} (see {log})")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if figures.get("failed_measures") != 0:
        raise BenchError(f"{name}: a measure found no event, see {log}")
    return figures


def needed(figures, name, deck_name):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError(f"{deck_name}: no {name}")
    return figures[name]


def supplies():
    return ["vvdd vdd 0 {vdd}", ".param iu={0.5u + 1.5u*fast}"]


def control(body):
    return [".control", "set num_threads=1", *body, ".endc"]


def checked(measures):
    """meas lines, each result preset to -1 and counted as failed if it stays negative."""
    lines = [f"let {name} = -1" for name, _ in measures]
    lines += [line for _, line in measures]
    lines.append("let failed = 0")
    lines += [f"let failed = failed + ({name} lt 0)" for name, _ in measures]
    lines.append('echo "failed_measures = $&failed"')
    return lines


# COMPARATOR COPIES
# Ten comparators, each on its own 50 kOhm sources and bias inputs, so that each instance draws its
# own mismatch. Ideal switches take hys from a source for two DC sweeps, held low for the upper trip
# level and high for the lower one, and then tie it to out for a transient that drives one edge each
# way at the tap slew (0.1 V/us, a tenth of it in low-power mode). A DC sweep of the Schmitt copies
# themselves lost their state wherever a point needed gmin or source stepping.

def comparator_figures():
    stretch = 10 - 9 * FAST
    unit = 1e-6 * stretch
    tap_span, tap_time = 0.08, 0.8e-6 * stretch
    rise_start, fall_start, stop = 10 * unit, 25 * unit, 30 * unit
    points = [(0, -tap_span / 2), (rise_start, -tap_span / 2), (rise_start + tap_time, tap_span / 2),
              (fall_start, tap_span / 2), (fall_start + tap_time, -tap_span / 2), (stop, -tap_span / 2)]
    pwl = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
    copies = range(1, COMPARATOR_COPIES + 1)

    lines = supplies() + [
        "r_top vdd vcm 100k",
        "r_bottom vcm 0 100k",
        "e_vcm vcm_drive 0 vcm 0 1",
        f"v_sweep sweep 0 dc 0 pwl({pwl})",
        "e_sweep_p sweep_p vcm_drive sweep 0 0.5",
        "e_sweep_n sweep_n vcm_drive sweep 0 -0.5",
        "v_level level 0 0",
        f"v_hold hold 0 dc {{vdd}} pwl(0 {{vdd}} {1.2 * unit:.6g} {{vdd}} {1.3 * unit:.6g} 0)",
        f"v_tie tie 0 dc 0 pwl(0 0 {unit:.6g} 0 {1.1 * unit:.6g} {{vdd}})",
        ".model switch sw vt={vdd/2} vh=0 ron=1 roff=1e12",
    ]
    for copy in copies:
        lines += [
            f"r_p{copy} sweep_p inp{copy} 50k",
            f"r_n{copy} sweep_n inn{copy} 50k",
            f"i_bias{copy} vdd ibias{copy} {{iu}}",
            f"i_cas{copy} vdd icas{copy} {{iu}}",
            f"x_cmp{copy} vdd 0 inp{copy} inn{copy} hys{copy} out{copy} ibias{copy} icas{copy} comparator",
            f"x_load{copy} buf{copy} out{copy} vdd 0 sg13g2_buf_1",
            f"s_hold{copy} hys{copy} level hold 0 switch",
            f"s_tie{copy} hys{copy} out{copy} tie 0 switch",
        ]
    lines += [".save v(sweep) v(vdd) " + " ".join(f"v(out{copy})" for copy in copies)]

    # A trip level is preset to 1 V, outside the sweep, and a time to -1, so a measure that
    # found no event is counted.
    body = ["dc v_sweep -10m 10m 50u"]
    for copy in copies:
        body += [f"let up{copy} = 1", f"meas dc up{copy} when v(out{copy})={HALF:.6g} rise=1",
                 f'echo "trip_up{copy} = $&up{copy}"']
    body += ["alter v_level dc = {:.6g}".format(2 * HALF), "dc v_sweep 10m -10m -50u"]
    for copy in copies:
        body += [f"let down{copy} = 1", f"meas dc down{copy} when v(out{copy})={HALF:.6g} fall=1",
                 f'echo "trip_down{copy} = $&down{copy}"']
    # The transient starts from the held state, where the operating point is unique, and ties hys
    # to out after one unit. From the tied state the operating point fell back to a transient start.
    body += ["alter v_level dc = 0"]
    body += [f"tran {2e-9 * stretch:.6g} {stop:.6g} 0 {0.1 * unit:.6g}"]
    for copy in copies:
        body += [f"let rise{copy} = -1", f"meas tran rise{copy} when v(out{copy})={HALF:.6g} rise=1",
                 f"let fall{copy} = -1", f"meas tran fall{copy} when v(out{copy})={HALF:.6g} fall=1",
                 f'echo "out_rise{copy} = $&rise{copy}"', f'echo "out_fall{copy} = $&fall{copy}"']
    body.append("let failed = 0")
    for copy in copies:
        body += [f"let failed = failed + (abs(dc1.up{copy}) ge 1) + (abs(dc2.down{copy}) ge 1)",
                 f"let failed = failed + (rise{copy} lt 0) + (fall{copy} lt 0)"]
    body.append('echo "failed_measures = $&failed"')
    figures = simulate("comparators", "Roctan model bench: comparator copies", lines + control(body))

    def column(name):
        return np.array([needed(figures, f"{name}{copy}", "comparators") for copy in copies])

    up, down = column("trip_up"), column("trip_down")
    slope = tap_span / tap_time
    delay_up = column("out_rise") - (rise_start + (up + tap_span / 2) / slope)
    delay_down = column("out_fall") - (fall_start + (tap_span / 2 - down) / slope)
    delay = np.maximum(delay_up, delay_down)
    offset = (up + down) / 2
    hysteresis = (up - down) / 2
    if np.any(hysteresis <= 0) or np.any(delay <= 0):
        raise BenchError("comparators: a copy shows no hysteresis or no delay")
    return {
        "comparator_offset_sigma_mv": 1e3 * rms(offset),
        "comparator_hyst_mv": 1e3 * float(np.mean(hysteresis)),
        "comparator_delay_ns": 1e9 * float(np.mean(delay)),
    }


def rms(values):
    """Spread about zero, so that a common offset of the copies counts as spread too."""
    return float(np.sqrt(np.mean(np.square(values))))


# STRINGS WITH THE FOLD
# Ideal sources stand at the amplifier output pins and the fold is held in octant 0, as in the
# ladder bench. The strings are drawn inside the core, so their schematic is read here.

def tap_figures():
    lines = supplies() + [
        "vcm cm 0 {vdd/2}",
        "vone one 0 {vdd}",
        "vzero zero 0 0",
        "vphi phi 0 0",
        f".include {ROOT / 'ip' / 'ladder.sp'}",
    ]
    for amplitude in AMPLITUDES_MV:
        half = amplitude / 2000
        a = amplitude
        lines += [
            f"bsp{a} sp{a} 0 v = v(cm) + {half}*sin(v(phi))",
            f"bsn{a} sn{a} 0 v = v(cm) - {half}*sin(v(phi))",
            f"bcp{a} cp{a} 0 v = v(cm) + {half}*cos(v(phi))",
            f"bcn{a} cn{a} 0 v = v(cm) - {half}*cos(v(phi))",
            f"ib{a} vdd ibias{a} {{iu}}",
            f"xfold{a} vdd 0 sp{a} sn{a} cp{a} cn{a} one one zero ibias{a} ap{a} an{a} bp{a} bn{a}"
            f" f1p{a} f1n{a} f2p{a} f2n{a} s{a} c{a} m{a} mp{a} mn{a} fold",
            f"vs{a} s{a} 0 {{vdd}}",
            f"vc{a} c{a} 0 {{vdd}}",
            f"vm{a} m{a} 0 0",
            f"xladder{a} f1p{a} f1n{a} f2p{a} f2n{a} " + " ".join(f"a{k}_{a}" for k in range(1, TAPS + 1)) + " "
            + " ".join(f"b{k}_{a}" for k in range(1, TAPS + 1)) + " 0 ladder",
        ]

    measures = []
    body = ["dc vphi 0 0.7854 0.0005"]
    for a in AMPLITUDES_MV:
        for k in range(1, TAPS + 1):
            body.append(f"let diff{k}_{a} = v(a{k}_{a}) - v(b{k}_{a})")
            measures.append((f"cross{k}_{a}", f"meas dc cross{k}_{a} when diff{k}_{a}=0 cross=1"))
    body += checked(measures)
    for a in AMPLITUDES_MV:
        for k in range(1, TAPS + 1):
            body += [f"let error = (cross{k}_{a} * 180 / pi - {k} * 5.625) / 5.625",
                     f'echo "tap{k}_error_{a}mv_lsb = $&error"']
    figures = simulate("strings", "Roctan model bench: strings with the fold", lines + control(body))

    return {f"tap{k}_error_{a}mv_lsb": needed(figures, f"tap{k}_error_{a}mv_lsb", "strings")
            for a in AMPLITUDES_MV for k in range(1, TAPS + 1)}


# AMPLIFIER COPIES
# Eight channel amplifiers with their gain networks, balanced bridges and string loads, as in the
# ota bench. The operating point gives each copy's output offset, an ac run its gain, and a
# second ac run with test currents at the outputs its closed-loop output resistance.

def amplifier_figures():
    lines = supplies() + [
        "vaux vddb 0 {vdd}",
        "vbridge bsup 0 {vdd}",
        "rvcmtop vddb vcm 200k",
        "rvcmbottom vcm 0 200k",
    ]
    for copy in range(1, AMPLIFIER_COPIES + 1):
        lines += [
            f"ibias{copy} vdd ibias{copy} {{iu}}",
            f"rarm1_{copy} bsup bridgep{copy} 2k",
            f"rarm2_{copy} bridgep{copy} sigp{copy} 2k",
            f"rarm3_{copy} bsup bridgen{copy} 2k",
            f"rarm4_{copy} bridgen{copy} sign{copy} 2k",
            f"vsigp{copy} sigp{copy} 0 dc 0 ac 1",
            f"vsign{copy} sign{copy} 0 dc 0 ac 1 180",
            f"xnetwork{copy} bridgep{copy} bridgen{copy} outp{copy} outn{copy} sump{copy} sumn{copy} 0 gain_network",
            f"xamp{copy} vdd 0 sumn{copy} sump{copy} outp{copy} outn{copy} outp{copy} outn{copy} vcm ibias{copy} ota",
            f"rload{copy} outp{copy} outn{copy} 67k",
            f"cloadp{copy} outp{copy} 0 1p",
            f"cloadn{copy} outn{copy} 0 1p",
            f"itestp{copy} 0 outp{copy} dc 0 ac 0",
            f"itestn{copy} 0 outn{copy} dc 0 ac 0 180",
        ]

    copies = range(1, AMPLIFIER_COPIES + 1)
    body = ["op"]
    body += [f"let out{copy} = v(outp{copy}) - v(outn{copy})" for copy in copies]
    body += ["ac lin 1 1k 1k"]
    body += [f"let gain{copy} = mag(v(outp{copy}) - v(outn{copy}))" for copy in copies]
    body += [f"alter vsigp{copy} acmag = 0" for copy in copies]
    body += [f"alter vsign{copy} acmag = 0" for copy in copies]
    body += [f"alter itestp{copy} acmag = 1" for copy in copies]
    body += [f"alter itestn{copy} acmag = 1" for copy in copies]
    body += ["ac lin 1 1k 1k"]
    body += ['echo "failed_measures = 0"']
    for copy in copies:
        body += [f"let offset = op1.out{copy} / ac1.gain{copy}",
                 f"let ro = mag(v(outp{copy}) - v(outn{copy})) / 2",
                 f'echo "offset{copy} = $&offset"',
                 f'echo "ro{copy} = $&ro"']
    figures = simulate("amplifiers", "Roctan model bench: channel amplifier copies", lines + control(body))

    offset = np.array([needed(figures, f"offset{copy}", "amplifiers") for copy in copies])
    ro = np.array([needed(figures, f"ro{copy}", "amplifiers") for copy in copies])
    return {
        "amplifier_offset_sigma_mv": 1e3 * rms(offset),
        "amplifier_ro_ohm": float(np.max(ro)),
    }


# NOISE
# Both channels, the fold and the strings in octant 0 with 20 mV bridges, as in the noise bench,
# with the octant bits and the hys inputs held by sources so that the operating point has one
# solution. The angle sits mid-code, half a LSB from taps 4 and 5. With mismatch the operating
# point of the whole chain with all ten comparators stalled at ss_cold in fast mode, so the octant
# comparators and the fine comparators are read in two decks, each input with its own comparator.

def noise_figures():
    octant = noise_deck("noise_octant", [("sp_in", "sn_in"), ("cp_in", "cn_in"), ("mp_in", "mn_in")], [
        "xcmp_s vdd 0 sp_in sn_in high out_s icmp_s icas_s comparator",
        "xcmp_c vdd 0 cp_in cn_in high out_c icmp_c icas_c comparator",
        "xcmp_m vdd 0 mp_in mn_in low out_m icmp_m icas_m comparator",
    ])
    fine = noise_deck("noise_taps", [(f"a{k}", f"b{k}") for k in range(1, TAPS + 1)], [
        f"xcmp{k} vdd 0 a{k} b{k} {'high' if k <= 4 else 'low'} out{k} icmp{k} icas{k} comparator"
        for k in range(1, TAPS + 1)
    ])
    return {"noise_uv_rms": max(octant, fine)}


def noise_deck(name, inputs, comparators):
    bridge_mv = 20
    radians = math.radians(4.5 * 5.625)
    deflection = bridge_mv * 1e-3 / (2 * HALF)
    arms_s = (2e3 * (1 - deflection * math.sin(radians)), 2e3 * (1 + deflection * math.sin(radians)))
    arms_c = (2e3 * (1 - deflection * math.cos(radians)), 2e3 * (1 + deflection * math.cos(radians)))
    bias = ["amp_s", "amp_c", "fold", "cmp_s", "cmp_c", "cmp_m", "cas_s", "cas_c", "cas_m"]
    bias += [f"cmp{k}" for k in range(1, TAPS + 1)] + [f"cas{k}" for k in range(1, TAPS + 1)]
    lines = supplies() + [
        "vbridge bridge 0 dc {vdd} ac 1",
        f"rs1 bridge sinp {arms_s[0]:.6g}",
        f"rs2 sinp 0 {arms_s[1]:.6g}",
        f"rs3 bridge sinn {arms_s[1]:.6g}",
        f"rs4 sinn 0 {arms_s[0]:.6g}",
        f"rc1 bridge cosp {arms_c[0]:.6g}",
        f"rc2 cosp 0 {arms_c[1]:.6g}",
        f"rc3 bridge cosn {arms_c[1]:.6g}",
        f"rc4 cosn 0 {arms_c[0]:.6g}",
        "rvcm1 bridge vcm 500k",
        "rvcm2 vcm 0 500k",
        *[f"i{bias_name} vdd i{bias_name} {{iu}}" for bias_name in bias],
        "xnet_s sinn sinp sp sn sum_sp sum_sn 0 gain_network",
        "xamp_s vdd 0 sum_sn sum_sp sp sn sp sn vcm iamp_s ota",
        "xnet_c cosn cosp cp cn sum_cp sum_cn 0 gain_network",
        "xamp_c vdd 0 sum_cn sum_cp cp cn cp cn vcm iamp_c ota",
        "vhigh high 0 {vdd}",
        "vlow low 0 0",
        "xrs_p sp sp_in 0 rppd w=2u l=1122u b=0",
        "xrs_n sn sn_in 0 rppd w=2u l=1122u b=0",
        "xrc_p cp cp_in 0 rppd w=2u l=1122u b=0",
        "xrc_n cn cn_in 0 rppd w=2u l=1122u b=0",
        "xrm_p mp mp_in 0 rppd w=2u l=657u b=0",
        "xrm_n mn mn_in 0 rppd w=2u l=657u b=0",
        "xfold vdd 0 sp sn cp cn high high low ifold ap an bp bn f1p f1n f2p f2n s c m mp mn fold",
        f".include {ROOT / 'ip' / 'ladder.sp'}",
        "xladder f1p f1n f2p f2n a1 a2 a3 a4 a5 a6 a7 b1 b2 b3 b4 b5 b6 b7 0 ladder",
        *comparators,
        # A 1 TOhm shunt on every node lets the operating point converge at ss_cold, as in the noise bench.
        ".option rshunt=1e12",
    ]

    body = ["op",
            "let wrong_state = (v(s) lt v(vdd) / 2) + (v(c) lt v(vdd) / 2) + (v(m) gt v(vdd) / 2)",
            "setplot const",
            "let largest = 0",
            "let done = 0"]
    for plus, minus in inputs:
        body += [f"noise v({plus}, {minus}) vbridge dec 5 10 100meg",
                 "let const.largest = max(const.largest, onoise_total * 1e6)",
                 "let const.done = const.done + (onoise_total gt 0)"]
    body += [f"let failed = op1.wrong_state + (done lt {len(inputs)})",
             'echo "failed_measures = $&failed"',
             'echo "noise_uv_rms = $&largest"']
    figures = simulate(name, "Roctan model bench: noise at the comparator inputs, an estimate from .noise",
                       lines + control(body))
    return needed(figures, "noise_uv_rms", name)


# POPULATION

def main():
    try:
        figures = {}
        figures.update(comparator_figures())
        figures.update(tap_figures())
        figures.update(amplifier_figures())
        figures.update(noise_figures())
    except BenchError as error:
        sys.exit(f"model: {error}")
    figures["segment_sigma_pct"] = SEGMENT_SIGMA_PCT

    path = WORK / "block_figures.txt"
    path.write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("note: noise_uv_rms is an estimate from .noise, integrated from 10 Hz to 100 MHz")
    sys.stdout.flush()

    result = subprocess.run([sys.executable, "-m", "roctan_model.population", "--seed", str(SEED),
                             "--csv", str(WORK / "population.csv"), str(path)], cwd=ROOT)
    if result.returncode != 0:
        sys.exit("model: the population gave no yield")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()
