#!/usr/bin/env python3
import cmath
import math
import os
import re
import subprocess
import sys

import numpy

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
SPICE_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib")

# LO PHASES OF THE STATE RUNS
# gm(theta) is even about 0 and about 90 degrees, so five phases over a quarter period cover it.
PHASES_DEG = (0.0, 22.5, 45.0, 67.5, 90.0)
TRAPEZOID = (0.5, 1.0, 1.0, 1.0, 0.5)

LO_AVAILABLE_V = math.sqrt(2 * 100 * 1e-3)   # 0 dBm in 100 ohm, each leg's open-circuit amplitude
SMALL_STEP_V = 0.01                           # differential RF gate steps for the gain and the cubic term
LARGE_STEP_V = 0.1
MISMATCH_SEEDS = (1, 2, 3, 4, 5, 6)
TWO_TONE_DBM = -30.0


class BenchError(Exception):
    pass


# MEASUREMENTS
def available_amplitude(power_dbm):
    """Available voltage amplitude of a 100 ohm differential source of power_dbm."""
    return math.sqrt(2 * 100 * 1e-3 * 10 ** (power_dbm / 10))


def tone(times, values, frequency, start, stop):
    """Amplitude of the tone at frequency over [start, stop], by trapezoid integration against
    cosine and sine. The window must hold whole periods for an exact answer."""
    if len(times) != len(values) or len(times) < 2:
        raise BenchError("tone: times and values differ in length or are too short")
    if not stop > start or frequency <= 0:
        raise BenchError("tone: empty window or no frequency")
    in_phase = quadrature = 0.0
    count = 0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 <= start or t0 >= stop:
            continue
        if t0 < start or t1 > stop or t1 <= t0:
            continue
        v0, v1 = values[index - 1], values[index]
        if not (math.isfinite(v0) and math.isfinite(v1)):
            raise BenchError("tone: non-finite sample")
        w0, w1 = 2 * math.pi * frequency * t0, 2 * math.pi * frequency * t1
        in_phase += 0.5 * (v0 * math.cos(w0) + v1 * math.cos(w1)) * (t1 - t0)
        quadrature += 0.5 * (v0 * math.sin(w0) + v1 * math.sin(w1)) * (t1 - t0)
        count += 1
    if count < 8:
        raise BenchError("tone: too few samples in the window")
    return 2.0 / (stop - start) * math.hypot(in_phase, quadrature)


def iip3_dbm(tone_dbm, fundamentals, products):
    """Input intercept from two-tone output amplitudes: the lower of the two sides, each side
    pairing a product with the fundamental next to it."""
    if len(fundamentals) != 2 or len(products) != 2:
        raise BenchError("iip3: two fundamentals and two products are needed")
    if min(fundamentals) <= 0 or min(products) <= 0:
        raise BenchError("iip3: a tone is missing")
    sides = [tone_dbm + 10 * math.log10(fundamental / product)
             for fundamental, product in zip(fundamentals, products)]
    return min(sides)


def fit_even(offsets, values, terms=3):
    """Coefficients of values = c0 + c1 x^2 + c2 x^4 (least squares)."""
    if len(offsets) != len(values) or len(offsets) < terms:
        raise BenchError("fit: too few points")
    matrix = numpy.array([[x ** (2 * power) for power in range(terms)] for x in offsets])
    coefficients, *_ = numpy.linalg.lstsq(matrix, numpy.array(values), rcond=None)
    return [float(value) for value in coefficients]


def phase_mean(values):
    """Mean over the LO period of a quantity known at PHASES_DEG (trapezoid over a quarter period)."""
    if len(values) != len(TRAPEZOID):
        raise BenchError("phase mean: one value per phase is needed")
    return sum(weight * value for weight, value in zip(TRAPEZOID, values)) / sum(TRAPEZOID)


def second_harmonic(values):
    """Amplitude of the cos(2 theta) part of a quantity known at PHASES_DEG."""
    weighted = [value * math.cos(2 * math.radians(phase)) for value, phase in zip(values, PHASES_DEG)]
    return 2 * phase_mean(weighted)


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, *names):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError("missing figures: " + ", ".join(missing))
    return [figures[name] for name in names]


# SIMULATION
def run_ngspice(directory, name, text):
    deck = os.path.join(directory, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=directory, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(directory, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice {name} exited with {result.returncode}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "failed!" in lowered:
            raise BenchError(f"ngspice {name}: {line.strip()}")
    return read_figures(log)


def mismatch_header(header_text, seed):
    """The corner's header with the kit's mismatch sections of MOS, resistors and capacitors."""
    lines = []
    for line in header_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[1].endswith(SPICE_LIBRARIES):
            line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        if line.lower().startswith(".option seed"):
            line = f".option seed={seed}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def circuit(root, header, netlist):
    return f"""\
.include {header}
.include {netlist}
.param prf=-300 plo=0 frf=905e6 acrf=0 acif=0 acom=0 acdd=0
.param rlop=1e12 rlon=1e12 rrf=1e12 vlop=0 vlon=0 vrfp=0 vrfn=0 rhold=1e12 vholdp=0 vholdn=0
.param vrf={{sqrt(2*100*1e-3*10**(prf/10))}} vlo={{sqrt(2*100*1e-3*10**(plo/10))}}
.include {root}/cells/field_doubler.spice
.include {root}/benches/include/lo_source.sp
.include {root}/benches/include/load.sp
.include {root}/benches/include/test_idle.sp
.include {root}/benches/include/trim.sp
.include {root}/benches/include/dut.sp

* SUPPLY AND RF SOURCE WITH SMALL-SIGNAL EXCITATION
VDD vdd 0 dc {{vdd}} ac {{acdd}}
IREF vdd ibias 10u
VRFP srfp 0 dc 0 ac {{acrf}} sin(0 {{vrf}} {{frf}})
VRFN srfn 0 dc 0 ac {{acrf}} 180 sin(0 {{-vrf}} {{frf}})
RSRFP srfp arfp 50
RSRFN srfn arfn 50
CBRFP arfp rfp 20p
CBRFN arfn rfn 20p

* PIN FORCING, 1E12 OHM WHEN RELEASED
VFLOP vflop 0 {{vlop}}
VFLON vflon 0 {{vlon}}
VFRFP vfrfp 0 {{vrfp}}
VFRFN vfrfn 0 {{vrfn}}
RFLOP vflop lop {{rlop}}
RFLON vflon lon {{rlon}}
RFRFP vfrfp rfp {{rrf}}
RFRFN vfrfn rfn {{rrf}}

* SMALL-SIGNAL INJECTION AT THE IF NODES AND AT COM
IINJP 0 xdut.xtop.ifmp dc 0 ac {{acif}}
IINJN 0 xdut.xtop.ifmn dc 0 ac {{acif}} 180
ICOM 0 xdut.xtop.xcore.com dc 0 ac {{acom}}

* IF NODE HOLD, 1E12 OHM WHEN OPEN
VHOLDP holdp 0 {{vholdp}}
VHOLDN holdn 0 {{vholdn}}
RHOLDP holdp xdut.xtop.ifmp {{rhold}}
RHOLDN holdn xdut.xtop.ifmn {{rhold}}
.option method=gear reltol=1e-4
"""


def bias_deck(root, header, netlist):
    return "field-doubler model, bias levels, LO drive and LO gate resistance\n" + circuit(root, header, netlist) + """
.control
set num_threads=1

* BIAS LEVELS, LO AT REST
op
let lo_bias = v(xdut.xtop.logp)
let rf_bias = v(xdut.xtop.rfgp)
let if_cm = (v(xdut.xtop.ifmp) + v(xdut.xtop.ifmn))/2
let out_cm = (v(ifp) + v(ifn))/2
echo "lo_bias_v = $&lo_bias"
echo "rf_bias_v = $&rf_bias"
echo "if_cm_v = $&if_cm"
echo "out_cm_v = $&out_cm"
set lo_bias = "$&lo_bias"

* LO GATE RESISTANCE, LOP 100 MV BELOW THE BIAS, LON RELEASED
let lo_low = $lo_bias - 0.1
set lo_low = "$&lo_low"
alterparam vlop = $lo_low
alterparam rlop = 10
reset
op
let pin_current = (v(vflop) - v(lop))/10
let bias_end = v(xdut.xtop.xinlo.vbs)
let gate_r = (bias_end - v(lop))/(-pin_current)
let line_r = (v(xdut.xtop.vblo) - bias_end)/(-pin_current)
echo "lo_gate_resistance = $&gate_r"
echo "lo_line_resistance_to_vblo = $&line_r"
let line_total = ($lo_bias - bias_end)/(-pin_current)
echo "lo_line_resistance = $&line_total"
alterparam rlop = 1e12

* LO DRIVE AT THE GATES AND 2F_LO AT COM, 0 DBM
reset
tran 20p 100n 60n
let offset = (v(xdut.xtop.logp) - v(xdut.xtop.logn))/2
let c1 = offset*cos(2*pi*450e6*time)
let s1 = offset*sin(2*pi*450e6*time)
meas tran c1i integ c1 from=60n to=100n
meas tran s1i integ s1 from=60n to=100n
let lo_gate_amplitude = 2/40n*sqrt(c1i^2 + s1i^2)
echo "lo_gate_amplitude_v = $&lo_gate_amplitude"
let c2 = v(xdut.xtop.xcore.com)*cos(2*pi*900e6*time)
let s2 = v(xdut.xtop.xcore.com)*sin(2*pi*900e6*time)
meas tran c2i integ c2 from=60n to=100n
meas tran s2i integ s2 from=60n to=100n
let com_swing = 2/40n*sqrt(c2i^2 + s2i^2)
echo "com_swing_900_v = $&com_swing"
.endc
.end
"""


def state_deck(root, header, netlist, lo_bias, rf_bias, offsets):
    lines = ["field-doubler model, RF stage, IF load, buffer, leakage and supply at the LO states",
             circuit(root, header, netlist), ".control", "set num_threads=1",
             "alterparam rlop = 1", "alterparam rlon = 1"]
    for state, offset in enumerate(offsets):
        lines += [f"* STATE {state}, LO OFFSET {offset:.4f} V",
                  f"alterparam vlop = {lo_bias + offset:.6f}",
                  f"alterparam vlon = {lo_bias - offset:.6f}",
                  # RF match into the loaded gates
                  "alterparam acrf = 1", "reset", "ac lin 1 905e6 905e6",
                  "let gate = v(xdut.xtop.rfgp) - v(xdut.xtop.rfgn)",
                  "let gate_re = real(gate)", "let gate_im = imag(gate)",
                  f"echo \"s{state}_match_re = $&gate_re\"", f"echo \"s{state}_match_im = $&gate_im\"",
                  "alterparam acrf = 0",
                  # IF load and buffer
                  "alterparam acif = 1", "reset", "ac lin 1 5e6 5e6",
                  "let node = v(xdut.xtop.ifmp) - v(xdut.xtop.ifmn)",
                  "let out = v(ifp) - v(ifn)",
                  "let node_re = real(node)", "let node_im = imag(node)",
                  "let out_re = real(out)", "let out_im = imag(out)",
                  f"echo \"s{state}_z_re = $&node_re\"", f"echo \"s{state}_z_im = $&node_im\"",
                  f"echo \"s{state}_out_re = $&out_re\"", f"echo \"s{state}_out_im = $&out_im\"",
                  "alterparam acif = 0",
                  # COM to the RF source legs at 2f_LO
                  "alterparam acom = 1", "reset", "ac lin 1 900e6 900e6",
                  "let leg = (abs(v(arfp)) + abs(v(arfn)))/2/abs(v(xdut.xtop.xcore.com))",
                  f"echo \"s{state}_leak = $&leg\"",
                  "alterparam acom = 0",
                  # VDD to the output common mode
                  "alterparam acdd = 1", "reset", "ac lin 1 2e6 2e6",
                  "let cm = abs((v(ifp) + v(ifn))/2)",
                  f"echo \"s{state}_supply_cm = $&cm\"",
                  "alterparam acdd = 0",
                  "alterparam rrf = 1"]
        # DC gain as the tester sees it, IF nodes free
        for name, step in (("up", SMALL_STEP_V), ("down", -SMALL_STEP_V)):
            lines += [f"alterparam vrfp = {rf_bias + step / 2:.6f}",
                      f"alterparam vrfn = {rf_bias - step / 2:.6f}",
                      "reset", "op",
                      "let shift = v(xdut.xtop.ifmp) - v(xdut.xtop.ifmn)",
                      f"echo \"s{state}_test_{name} = $&shift\""]
        # RF pair current with the IF nodes held at their level, so the output swing does not
        # compress the large steps
        lines += [f"alterparam vrfp = {rf_bias:.6f}", f"alterparam vrfn = {rf_bias:.6f}",
                  "reset", "op",
                  "let held = v(xdut.xtop.ifmp)", "set held_p = \"$&held\"",
                  "let held = v(xdut.xtop.ifmn)", "set held_n = \"$&held\"",
                  "alterparam vholdp = $held_p", "alterparam vholdn = $held_n", "alterparam rhold = 1e-3"]
        for name, step in (("small_up", SMALL_STEP_V), ("small_down", -SMALL_STEP_V),
                           ("large_up", LARGE_STEP_V), ("large_down", -LARGE_STEP_V)):
            lines += [f"alterparam vrfp = {rf_bias + step / 2:.6f}",
                      f"alterparam vrfn = {rf_bias - step / 2:.6f}",
                      "reset", "op",
                      "let current = (i(vholdp) - i(vholdn))/2",
                      f"echo \"s{state}_{name} = $&current\""]
        lines += ["alterparam rhold = 1e12", "alterparam rrf = 1e12"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_deck(root, header, netlist, lo_bias, offsets):
    lines = ["field-doubler model, supply coupling with the kit's mismatch",
             circuit(root, header, netlist), ".control", "set num_threads=1",
             "alterparam rlop = 1", "alterparam rlon = 1", "alterparam acdd = 1"]
    for state, offset in enumerate(offsets):
        lines += [f"alterparam vlop = {lo_bias + offset:.6f}",
                  f"alterparam vlon = {lo_bias - offset:.6f}",
                  "reset", "ac lin 1 2e6 2e6",
                  "let ratio = abs(v(ifp) - v(ifn))/abs((v(ifp) + v(ifn))/2)",
                  f"echo \"m{state}_cm_to_diff = $&ratio\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def conversion_deck(root, header, netlist):
    """benches/conv.sp with the corner's header and netlist in front of its circuit."""
    with open(os.path.join(root, "benches", "conv.sp")) as handle:
        lines = handle.read().replace("$ROOT", root).splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


# PARAMETERS FROM THE BLOCK RUNS
def derive(bias, states, mismatch):
    lo_bias, rf_bias, if_cm, out_cm, gate_r, line_r, amplitude, com_swing = need(
        bias, "lo_bias_v", "rf_bias_v", "if_cm_v", "out_cm_v", "lo_gate_resistance",
        "lo_line_resistance", "lo_gate_amplitude_v", "com_swing_900_v")
    offsets = [amplitude * math.cos(math.radians(phase)) for phase in PHASES_DEG]

    match, admittance, buffer, leak, supply = [], [], [], [], []
    gains, transconductances, cubics = [], [], []
    for state in range(len(PHASES_DEG)):
        def value(name):
            return need(states, f"s{state}_{name}")[0]
        match.append(complex(value("match_re"), value("match_im")))
        node = complex(value("z_re"), value("z_im"))
        admittance.append(1 / node)
        buffer.append(abs(complex(value("out_re"), value("out_im")) / node))
        leak.append(value("leak"))
        supply.append(value("supply_cm"))
        gains.append((value("test_up") - value("test_down")) / (2 * SMALL_STEP_V))
        small = (value("small_up") - value("small_down")) / (2 * SMALL_STEP_V)
        large = (value("large_up") - value("large_down")) / (2 * LARGE_STEP_V)
        transconductances.append(small)
        cubics.append((large - small) / LARGE_STEP_V ** 2)

    cm_to_diff = [need(mismatch[seed], f"m{state}_cm_to_diff")[0]
                  for seed in mismatch for state in range(2)]

    if_admittance = phase_mean(admittance)
    gm = fit_even(offsets, transconductances)
    gm3 = fit_even(offsets, cubics)
    test = fit_even(offsets, gains)
    parameters = {
        "VDD_NOMINAL": float(os.environ.get("SIGNOFF_VDD", "1.2")),
        "RF_MATCH_GAIN": abs(phase_mean(match)),
        "LO_MATCH_GAIN": amplitude / LO_AVAILABLE_V,
        "GM_REST": gm[0], "GM_X2": gm[1], "GM_X4": gm[2],
        "GM3_REST": gm3[0], "GM3_X2": gm3[1], "GM3_X4": gm3[2],
        "IF_RESISTANCE": 1 / if_admittance.real,
        "IF_CAPACITANCE": if_admittance.imag / (2 * math.pi * 5e6),
        "IF_COMMON_MODE": if_cm,
        "BUFFER_GAIN": phase_mean(buffer),
        "OUT_COMMON_MODE": out_cm,
        "COM_PER_X2": com_swing / (amplitude ** 2 / 2),
        "LEAK_COUPLING": phase_mean(leak),
        "SUPPLY_CM_GAIN": phase_mean(supply),
        "SUPPLY_CM_TO_DIFF": math.sqrt(sum(value ** 2 for value in cm_to_diff) / len(cm_to_diff)),
        "LO_BIAS": lo_bias,
        "LO_LINE_RESISTANCE": line_r,
        "LO_GATE_RESISTANCE": gate_r,
        "RF_BIAS": rf_bias,
        "TEST_GAIN_REST": test[0], "TEST_GAIN_X2": test[1], "TEST_GAIN_X4": test[2],
    }
    extra = {
        "gm_2lo_ms": second_harmonic(transconductances) * 1e3,
        "gm_states_ms": [value * 1e3 for value in transconductances],
        "lo_offsets_v": offsets,
    }
    return parameters, extra


# MODEL RUNS IN ICARUS
def run_model(root, directory, parameters, name, plusargs):
    with open(os.path.join(directory, "corner_parameters.svh"), "w") as handle:
        handle.write(",\n".join(f"    .{key}({value:.9e})" for key, value in parameters.items()) + "\n")
    binary = os.path.join(directory, "model_tb.vvp")
    if not os.path.isfile(binary):
        # Icarus warns that the model's real-valued always_comb blocks cannot be synthesised, which is expected.
        compiled = subprocess.run(["iverilog", "-g2012", "-I", directory, "-o", binary,
                                   os.path.join(root, "model", "field_doubler.sv"),
                                   os.path.join(root, "model", "model_tb.sv")], capture_output=True, text=True)
        with open(os.path.join(directory, "model_compile.log"), "w") as handle:
            handle.write(compiled.stdout + compiled.stderr)
        if compiled.returncode != 0:
            raise BenchError("the model did not compile, see model_compile.log")
    dump = os.path.join(directory, name + ".txt")
    subprocess.run(["vvp", "-n", binary, f"+dump={dump}"] + [f"+{arg}" for arg in plusargs],
                   cwd=directory, check=True, capture_output=True)
    columns = numpy.loadtxt(dump, ndmin=2)
    if columns.shape[0] < 100 or columns.shape[1] != 4:
        raise BenchError(f"model run {name} wrote too little")
    return [list(column) for column in columns.T]


def model_figures(root, directory, parameters):
    figures = {}

    # CONVERSION GAIN, -40 DBM, WINDOW AS IN THE CONV BENCH
    level = available_amplitude(-40)
    times, diff, _, leak = run_model(root, directory, parameters, "model_conv",
                                     [f"rf_amplitude={level}", "stop_ns=600"])
    figures["cg_db"] = 20 * math.log10(tone(times, diff, 5e6, 400e-9, 600e-9) / level)
    leg = tone(times, leak, 900e6, 400e-9, 600e-9)
    figures["lo2_rf_model_dbm"] = 10 * math.log10(2 * leg ** 2 / (2 * 50) / 1e-3)

    # TWO TONES, 905 AND 906 MHZ
    level = available_amplitude(TWO_TONE_DBM)
    times, diff, _, _ = run_model(root, directory, parameters, "model_two_tone",
                                  [f"rf_amplitude={level}", "rf_frequency_2=906e6", "stop_ns=1200"])
    fundamentals = [tone(times, diff, frequency, 200e-9, 1200e-9) for frequency in (5e6, 6e6)]
    products = [tone(times, diff, frequency, 200e-9, 1200e-9) for frequency in (4e6, 7e6)]
    figures["iip3_dbm"] = iip3_dbm(TWO_TONE_DBM, fundamentals, products)

    # SUPPLY RIPPLE, 20 MV AT 2 MHZ, RF OFF
    times, diff, _, _ = run_model(root, directory, parameters, "model_supply",
                                  ["rf_amplitude=0", "ripple=0.02", "stop_ns=700"])
    figures["supply_rejection_model_db"] = 20 * math.log10(0.02 / tone(times, diff, 2e6, 200e-9, 700e-9))
    return figures


def main():
    root = os.getcwd()
    os.environ["ROOT"] = root   # the bench includes name their files under $ROOT
    directory = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    bias = run_ngspice(directory, "model_bias", bias_deck(root, header, netlist))
    amplitude, lo_bias, rf_bias = need(bias, "lo_gate_amplitude_v", "lo_bias_v", "rf_bias_v")
    offsets = [amplitude * math.cos(math.radians(phase)) for phase in PHASES_DEG]
    states = run_ngspice(directory, "model_states", state_deck(root, header, netlist, lo_bias, rf_bias, offsets))

    with open(header) as handle:
        header_text = handle.read()
    mismatch = {}
    for seed in MISMATCH_SEEDS:
        seeded = os.path.join(directory, f"header_mismatch_{seed}.spice")
        with open(seeded, "w") as handle:
            handle.write(mismatch_header(header_text, seed))
        mismatch[seed] = run_ngspice(directory, f"model_mismatch_{seed}",
                                     mismatch_deck(root, seeded, netlist, lo_bias, [offsets[4], offsets[0]]))

    parameters, extra = derive(bias, states, mismatch)
    transistor = run_ngspice(directory, "model_conv_transistor", conversion_deck(root, header, netlist))
    (cg_transistor,) = need(transistor, "cg_db")

    figures = model_figures(root, directory, parameters)
    print(f"cg_transistor_db = {cg_transistor:.4f}")
    print(f"cg_db = {figures['cg_db']:.4f}")
    print(f"cg_error_db = {abs(figures['cg_db'] - cg_transistor):.4f}")
    print(f"iip3_dbm = {figures['iip3_dbm']:.3f}")
    print(f"supply_rejection_model_db = {figures['supply_rejection_model_db']:.2f}")
    print(f"lo2_rf_model_dbm = {figures['lo2_rf_model_dbm']:.2f}")
    print(f"gm_2lo_ms = {extra['gm_2lo_ms']:.5f}")
    for state, (offset, gm) in enumerate(zip(extra["lo_offsets_v"], extra["gm_states_ms"])):
        print(f"lo_offset_{state}_v = {offset:.5f}")
        print(f"gm_state_{state}_ms = {gm:.5f}")
    for key, value in parameters.items():
        print(f"{key.lower()} = {value:.6e}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.CalledProcessError, KeyError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
