#!/usr/bin/env python3
"""Supply rejection with one deliberate imbalance at a time, on the schematic at one corner.

Each case copies cells/ into build/psrr_sensitivity/CASE, applies its edits (a gate offset source in
series with one device of a pair, or one part of a pair made larger), and runs psrr once without
mismatch through signoff sim. The nominal circuit is symmetric, so all of the differential ripple
comes from the one imbalance. A gate offset is scaled to the sigma of the pair's threshold difference
from the kit's mismatch constants, to rank the devices."""
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "psrr_sensitivity")
OFFSET_V = 2e-3

# sg13_lv mismatch constants, threshold sigma times the square root of the gate area (V um)
NMOS_AVT = 3.9e-3
PMOS_AVT = 2.2e-3


def offset(cell, instance, gate, pin):
    """Edits that put OFFSET_V in series with the gate of one instance."""
    return [
        (cell, f"{instance} {pin} {gate} ", f"{instance} {pin} {gate}_OFFSET "),
        (cell, ".ends", f"VOFFSET {gate}_OFFSET {gate} {OFFSET_V}\n.ends"),
    ]


def resize(cell, old, new):
    return [(cell, old, new)]


# name, what it shows, edits, sigma of the pair's threshold difference (V) or None
CASES = [
    ("none", "symmetric circuit", [], None),
    ("rf_nmos", "2 mV on one RF NMOS gate", offset("fd_core", "XMRNP", "RFGP", "IFMN"), (NMOS_AVT, 30, 0.13)),
    ("rf_pmos", "2 mV on one RF PMOS gate", offset("fd_core", "XMRPP", "PGP", "IFMN"), (PMOS_AVT, 48, 0.5)),
    ("lo_pair", "2 mV on one LO gate", offset("fd_core", "XMLOP", "LOGP", "COM"), (NMOS_AVT, 14, 0.13)),
    ("follower", "2 mV on one follower gate", offset("fd_ifbuf", "XMFP", "GP", "VDD"), (NMOS_AVT, 100, 0.13)),
    ("sink", "2 mV on one sink gate", offset("fd_ifbuf", "XMSP", "VSINK", "IFP"), (NMOS_AVT, 40, 0.5)),
    ("load", "one load 2% longer", resize("fd_core", "XRLP IFMP XCM VSS rppd w=1u l=20u", "XRLP IFMP XCM VSS rppd w=1u l=20.4u"), None),
    ("if_cap", "one IF node capacitor 1% larger", resize("fd_core", "XCMP IFMP VSS cap_cmim w=42u l=42u", "XCMP IFMP VSS cap_cmim w=42.42u l=42u"), None),
    ("coupling_cap", "one PMOS coupling capacitor 1% larger", resize("fd_core", "XCCP PGP RFGP cap_cmim w=26u l=26u", "XCCP PGP RFGP cap_cmim w=26.26u l=26u"), None),
    ("self_bias", "one PMOS self-bias resistor 2% longer", resize("fd_core", "XRBP PGP PB VSS rppd w=1u l=2u", "XRBP PGP PB VSS rppd w=1u l=2.04u"), None),
]

# The same RF NMOS offset with one design change, to see which change lowers the sensitivity.
RF_OFFSET = CASES[1][2]
ATTEMPTS = [
    ("rf_nmos_twice_width", "RF NMOS pair w=60u l=0.13u", [("fd_core", "w=30u l=0.13u ng=12", "w=60u l=0.13u ng=24")], (NMOS_AVT, 60, 0.13)),
    ("rf_nmos_four_area", "RF NMOS pair w=60u l=0.26u", [("fd_core", "w=30u l=0.13u ng=12", "w=60u l=0.26u ng=12")], (NMOS_AVT, 60, 0.26)),
    ("fourth_bleed_leg", "one TRIM1 leg always on, IF nodes higher", [("fd_trim", "XST1A DT1A TRIM1 VSS VSS", "XST1A DT1A VDD VSS VSS")], (NMOS_AVT, 30, 0.13)),
    ("lower_loads", "loads l=13u in place of 20u", [("fd_core", "XRLP IFMP XCM VSS rppd w=1u l=20u", "XRLP IFMP XCM VSS rppd w=1u l=13u"), ("fd_core", "XRLN IFMN XCM VSS rppd w=1u l=20u", "XRLN IFMN XCM VSS rppd w=1u l=13u")], (NMOS_AVT, 30, 0.13)),
    ("lower_com", "RF replica units l=24u, COM lower", [("fd_bias", f"XRRF{unit} vcommon VSS VSS rppd w=1u l=30u", f"XRRF{unit} vcommon VSS VSS rppd w=1u l=24u") for unit in "ABCD"], (NMOS_AVT, 30, 0.13)),
    ("quiet_vblo", "ideal 2 nF on VBLO", [("fd_bias", ".ends fd_bias", "CQUIET VBLO VSS 2n\n.ends fd_bias")], (NMOS_AVT, 30, 0.13)),
    ("quiet_vbrn", "ideal 2 nF on VBRN", [("fd_bias", ".ends fd_bias", "CQUIET VBRN VSS 2n\n.ends fd_bias")], (NMOS_AVT, 30, 0.13)),
]

FIGURE = re.compile(r"^(if_ripple_mv|if_node_ripple_mv|rejection_db) = ([-+0-9.eE]+)\s*$", re.M)


def pair_sigma(avt, width_um, length_um):
    return math.sqrt(2.0) * avt / math.sqrt(width_um * length_um)


def prepare(name, edits):
    folder = os.path.join(WORK, "cells", name)
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(os.path.join(ROOT, "cells"), folder)
    for cell, old, new in edits:
        path = os.path.join(folder, f"{cell}.spice")
        with open(path) as handle:
            text = handle.read()
        if old not in text:
            raise SystemExit(f"psrr_sensitivity: {name}: no {old!r} in {cell}")
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))


def configuration():
    with open(os.path.join(ROOT, "signoff", "field_doubler.limits.toml")) as handle:
        limits = handle.read()
    corners = limits[limits.index("[[corner]]"):limits.index("# DOWNCONVERSION")]
    with open(os.path.join(ROOT, "signoff", "field_doubler.toml")) as handle:
        cells = re.search(r'^cells = (\[.*\])$', handle.read(), re.M).group(1)
    path = os.path.join(WORK, "sensitivity.toml")
    with open(path, "w") as handle:
        handle.write('kind = "models"\nkit = "ihp-sg13g2"\n[models]\nno_liberty = "one-off ranking runs"\n')
        handle.write('[vars]\ncase = "none"\n\n' + corners)
        handle.write(f'[library]\ncells = {cells}\nschematic = "build/psrr_sensitivity/cells/$case/{{cell}}.spice"\n\n')
        handle.write('[[bench]]\nname = "psrr"\ndeck = "benches/psrr.sp"\n\n')
        handle.write('[[spec]]\nname = "rejection"\nfigure = "psrr.rejection_db"\nmin = 0\nunit = "dB"\n')
    return path


def run(config, name, corner):
    out = os.path.join(WORK, "runs", name)
    result = subprocess.run(["signoff", "sim", config, "psrr", "--corner", corner, "-D", f"case={name}", "--out", out],
                            cwd=ROOT, capture_output=True, text=True)
    log = os.path.join(out, "spec", "psrr", corner, "run.log")
    if result.returncode != 0 or not os.path.isfile(log):
        raise SystemExit(f"psrr_sensitivity: {name} did not run, see {out}")
    with open(log) as handle:
        figures = dict((key, float(value)) for key, value in FIGURE.findall(handle.read()))
    if set(figures) != {"if_ripple_mv", "if_node_ripple_mv", "rejection_db"}:
        raise SystemExit(f"psrr_sensitivity: {name} printed no complete figures, see {log}")
    return figures


def main(argv):
    corner = argv[1] if len(argv) > 1 else "slow_cold"
    os.makedirs(WORK, exist_ok=True)
    config = configuration()
    cases = CASES + [(name, what, RF_OFFSET + edits, sigma) for name, what, edits, sigma in ATTEMPTS]
    print(f"# Written by scripts/psrr_sensitivity.py {corner}: psrr on the schematic without mismatch, one imbalance a case")
    print("# IF ripple in mV at the load for 20 mV of supply ripple; for a gate offset, also per sigma of the pair's threshold difference")
    print(f"{'case':22s} {'if_ripple_mv':>12s} {'rejection_db':>12s} {'per_sigma_mv':>12s}  what")
    for name, _, edits, _ in cases:
        prepare(name, edits)
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda case: run(config, case[0], corner), cases))
    for (name, what, _, sigma), figures in zip(cases, results):
        per_sigma = ""
        if sigma is not None:
            per_sigma = f"{figures['if_ripple_mv'] / OFFSET_V * pair_sigma(*sigma):.4f}"
        print(f"{name:22s} {figures['if_ripple_mv']:12.4f} {figures['rejection_db']:12.2f} {per_sigma:>12s}  {what}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
