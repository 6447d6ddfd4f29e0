#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pin_charge_study.py  Delay-matched pin capacitance against the settled charge
# ----------------------------------------------------------------------------
# Run from the project's root after make lib at tt_025C_1v80:
#   PYTHONPATH=src .venv/bin/python doc/pin_charge_study.py
import json
import math
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from chelm.kit import Kit

BUILD = Path("build")
DECKS = BUILD / "pin_charge_study"
NETLISTS = BUILD / "netlists"
SAMPLES = BUILD / "tt_025C_1v80" / "samples"
VDD = 1.8
LOAD = 0.5e-15
START = 100e-12
EDGE = 2e-12
SLEWS = [0.015e-9, 0.06e-9, 0.25e-9, 1.0e-9]
RATIOS = [0.7, 0.85, 1.0, 1.15, 1.3]
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"

# ----------------------------------------------------------------------------
# Pins and side levels; the settled charge comes from chelm sample's record
# ----------------------------------------------------------------------------
PINS = [
    ("clkinvkapwr_2",   "A",     {}),
    ("clkbufkapwr_8",   "A",     {}),
    ("isobufsrc_4",     "SLEEP", {"A": VDD}),
    ("isobufsrc_4",     "A",     {"SLEEP": 0.0}),
    ("inputiso1p_1",    "A",     {"SLEEP": 0.0}),
    ("inputisolatch_1", "D",     {"SLEEP_B": VDD}),
]
POWER = {"VPWR": "vdd", "KAPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


def settled_charge(cell, pin):
    """Rise and fall capacitance in F as chelm sample wrote them."""
    path = SAMPLES / f"sky130_fd_sc_hd__lpflow_{cell}.pin_capacitance.json"
    if not path.is_file():
        raise SystemExit(f"{path} is missing; run make lib CORNER=tt_025C_1v80 first")
    entry = json.loads(path.read_text())["pins"][pin]
    return entry["rise"] * 1e-12, entry["fall"] * 1e-12


def ports(cell):
    path = NETLISTS / f"sky130_fd_sc_hd__lpflow_{cell}.spice"
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return path, line.split()[2:]
    raise SystemExit(f"no .subckt line in {path}")


def deck(cell, pin, sides, settled, edge, slew):
    path, order = ports(cell)
    resistance = slew / (math.log(4) * settled)
    tau = resistance * settled
    stop = START + EDGE + 25 * tau + 2e-9
    low, high = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    direction = edge
    lower, upper = (0.2 * VDD, 0.8 * VDD) if edge == "rise" else (0.8 * VDD, 0.2 * VDD)

    nodes = []
    for port in order:
        if port == pin:
            nodes.append("pin")
        elif port in POWER:
            nodes.append(POWER[port])
        elif port in sides:
            nodes.append("high" if sides[port] > 0 else "0")
        else:
            nodes.append("out")
    name = f"sky130_fd_sc_hd__lpflow_{cell}"

    lines = [
        f"* {cell} {pin} {edge}, target slew {slew * 1e9:g} ns, R {resistance:.1f} ohm",
        f'.lib "{Kit().models}" tt',
        f'.include "{path.resolve()}"',
        ".temp 25",
        ".option gmin=1e-15",
        "",
        "* Supplies and step",
        f"vdd     vdd  0 {VDD}",
        f"vhigh   high 0 {VDD}",
        f"vstep   step 0 pwl(0 {low} {START:g} {low} {START + EDGE:g} {high})",
        "",
        "* Cell pin through R",
        f"rpin    step sense {resistance:.6g}",
        "vsense  sense pin 0",
        f"xcell   {' '.join(nodes)} {name}",
        f"cload   out 0 {LOAD:g}",
        "",
        "* Reference capacitors",
    ]
    for k, ratio in enumerate(RATIOS):
        lines.append(f"rref{k}   step ref{k} {resistance:.6g}")
        lines.append(f"cref{k}   ref{k} 0 {ratio * settled:.6g}")
    lines += ["", f".tran {tau / 200:.4g} {stop:.4g} 0 {tau / 100:.4g}", ""]

    def measures(node, label):
        return [
            f".meas tran t50_{label} when v({node})={VDD / 2} {direction}=1",
            f".meas tran t50last_{label} when v({node})={VDD / 2} cross=last",
            f".meas tran slew_{label} trig v({node}) val={lower:.4g} {direction}=1 "
            f"targ v({node}) val={upper:.4g} {direction}=1",
        ]
    lines += measures("pin", "pin")
    for k in range(len(RATIOS)):
        lines += measures(f"ref{k}", f"ref{k}")
    lines += [
        f".meas tran charge integ i(vsense) from={START:g} to={stop - 1e-12:.6g}",
        f".meas tran vpin find v(pin) at={stop - 1e-12:.6g}",
        f".meas tran vout find v(out) at={stop - 1e-12:.6g}",
        ".end",
    ]
    return "\n".join(lines) + "\n", resistance


def interpolate(capacitances, times, target):
    pairs = sorted(zip(times, capacitances))
    for (t0, c0), (t1, c1) in zip(pairs, pairs[1:]):
        if t0 <= target <= t1:
            return c0 + (c1 - c0) * (target - t0) / (t1 - t0), True
    (t0, c0), (t1, c1) = (pairs[0], pairs[1]) if target < pairs[0][0] else (pairs[-2], pairs[-1])
    return c0 + (c1 - c0) * (target - t0) / (t1 - t0), False


def run(job):
    label, text = job
    deck_path = DECKS / f"{label}.sp"
    deck_path.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck_path.name],
                            cwd=DECKS, capture_output=True, text=True, timeout=1200)
    (DECKS / f"{label}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"{label}: ngspice exit {result.returncode}")
    values = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M):
        values[match.group(1).lower()] = float(match.group(2))
    return label, values


def main():
    DECKS.mkdir(parents=True, exist_ok=True)
    (DECKS / ".spiceinit").write_text(SPICEINIT)
    jobs, meta = [], {}
    for cell, pin, sides in PINS:
        rise, fall = settled_charge(cell, pin)
        for edge, settled in (("rise", rise), ("fall", fall)):
            for slew in SLEWS:
                label = f"{cell}_{pin}_{edge}_{int(round(slew * 1e12))}ps"
                text, resistance = deck(cell, pin, sides, settled, edge, slew)
                jobs.append((label, text))
                meta[label] = (cell, pin, edge, slew, settled, resistance)

    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(2) as pool:
        results = dict(pool.map(run, jobs))
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime)

    rows = []
    for label, _ in jobs:
        cell, pin, edge, slew, settled, resistance = meta[label]
        values = results[label]
        needed = ["t50_pin", "slew_pin", "charge", "vpin"] + \
                 [f"{kind}_ref{k}" for k in range(len(RATIOS)) for kind in ("t50", "slew")]
        missing = [key for key in needed if key not in values]
        if missing:
            raise SystemExit(f"{label}: measurements missing {missing}")
        capacitances = [ratio * settled for ratio in RATIOS]
        delay, inside_delay = interpolate(capacitances, [values[f"t50_ref{k}"] for k in range(5)],
                                          values["t50_pin"])
        slewc, inside_slew = interpolate(capacitances, [values[f"slew_ref{k}"] for k in range(5)],
                                         values["slew_pin"])
        monotonic = abs(values["t50last_pin"] - values["t50_pin"]) < 1e-15
        charge = abs(values["charge"]) / VDD
        rows.append((cell, pin, edge, slew, values["slew_pin"], delay / settled, slewc / settled,
                     charge / settled, inside_delay and inside_slew, monotonic, values["vpin"],
                     values.get("vout"), resistance))

    header = (f"{'cell':16} {'pin':5} {'edge':4} {'target':>7} {'actual':>7} "
              f"{'Cdel/Cs':>8} {'Cslew/Cs':>8} {'Q/Cs':>7} {'R_ohm':>9} flags")
    out = [header]
    for row in rows:
        cell, pin, edge, slew, actual, d, s, q, inside, mono, vpin, vout, r = row
        flags = ("" if inside else "extrapolated ") + ("" if mono else "nonmonotonic")
        out.append(f"{cell:16} {pin:5} {edge:4} {slew * 1e9:7.3f} {actual * 1e9:7.4f} "
                   f"{d:8.4f} {s:8.4f} {q:7.4f} {r:9.0f} {flags}")
    out.append(f"ngspice core-seconds (user+sys): {seconds:.1f}")
    text = "\n".join(out)
    (DECKS / "table.txt").write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    sys.exit(main())
