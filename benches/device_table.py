#!/usr/bin/env python3
"""Device tables for sg13_lv_nmos and sg13_lv_pmos."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CORNERS = [("tt", 1.2, 27), ("ss", 1.08, -40), ("ff", 1.32, 125)]
OUT = Path(__file__).resolve().parent.parent / "doc" / "device_table.txt"
VGS_POINTS = [0.3, 0.4, 0.5, 0.6, 0.8]
SWITCH_LENGTHS = [0.13, 0.2, 0.3]
SWITCH_VDS = 0.05
# NMOS leaks least per um in fingers near 1 um, PMOS in wide ones
SWITCH_FINGERS = {"sg13_lv_nmos": 10, "sg13_lv_pmos": 2}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {pdk}/osdi/psp103.osdi
osdi {pdk}/osdi/psp103_nqs.osdi
"""

HEADER = """* device table run
.lib {pdk}/models/cornerMOSlv.lib mos_{corner}
.temp {temp}
.param vdd={vdd}
"""

# One device of 1 um by 0.13 um, swept in VGS at VDS = VDD
DEVICE_DECK = """
vd d 0 {vds}
vg g 0 0
XM d g 0 0 {model} w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vgt gt 0 pwl(0 0 0.1n 0 1.1n {vsweep})
XC 0 gt 0 0 {model} w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.control
dc vg 0 {vsweep} {vstep}
let id = abs(i(vd))
let gm = abs(deriv(id))
wrdata {out} id gm
tran 1p 1.2n
meas tran qg integ i(vgt) from=0.1n to=1.1n
let cg = abs(qg) / {vdd}
echo "cg = $&cg"
.endc
.end
"""

# One 10 um device at length L in fingers of the switches' width: off current at
# VDS = VDD, on current at VDS = VDD and the on resistance at a small VDS, all with
# VGS = VDD when on
SWITCH_DECK = """
vd d 0 {vds}
vg g 0 0
XM d g 0 0 {model} w=10u l={length}u ng={fingers} as=3.4p ad=3.4p ps=20.68u pd=20.68u
vdl dl 0 {vlinear}
vgl gl 0 {von}
XML dl gl 0 0 {model} w=10u l={length}u ng={fingers} as=3.4p ad=3.4p ps=20.68u pd=20.68u
.control
op
let ioff = abs(i(vd))
let ilin = abs(i(vdl))
echo "ioff = $&ioff"
echo "ilin = $&ilin"
alter vg dc = {von}
op
let ion = abs(i(vd))
echo "ion = $&ion"
.endc
.end
"""

# Inverter Wn 0.5 um, Wp 1 um, driving four copies of itself
INVERTER_DECK = """
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 0.2n 40p 40p 1.5n 3n)
rin in a 100
Xdrv a b vdd inv
Xdut b y vdd inv
Xl1 y l1 vdd inv
Xl2 y l2 vdd inv
Xl3 y l3 vdd inv
Xl4 y l4 vdd inv
Xll1 l1 m1 vdd inv
Xll2 l2 m2 vdd inv
Xll3 l3 m3 vdd inv
Xll4 l4 m4 vdd inv
.subckt inv a y vdd
XN y a 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
.tran 1p 3.2n
.control
run
meas tran tphl trig v(b) val={half} rise=1 targ v(y) val={half} fall=1
meas tran tplh trig v(b) val={half} fall=1 targ v(y) val={half} rise=1
echo "tphl = $&tphl"
echo "tplh = $&tplh"
.endc
.end
"""


def run(deck, folder):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=PDK))
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def device_rows(corner, vdd, temp, model, folder):
    sign = -1 if "pmos" in model else 1
    data = Path(folder) / f"sweep_{model}_{corner}.txt"
    deck = HEADER.format(pdk=PDK, corner=corner, temp=temp, vdd=vdd) + DEVICE_DECK.format(
        model=model, vds=sign * vdd, vsweep=sign * vdd, vstep=sign * 0.01, out=data, vdd=vdd)
    text = run(deck, folder)
    found = re.findall(r"^cg = ([-+0-9.eE]+)\s*$", text, re.M)
    if len(found) != 1:
        raise RuntimeError(f"gate charge of {model} at {corner} not measured")
    rows = []
    for line in data.read_text().split("\n"):
        fields = line.split()
        if len(fields) >= 4:
            rows.append((abs(float(fields[0])), float(fields[1]), float(fields[3])))
    if len(rows) < 10:
        raise RuntimeError(f"sweep of {model} at {corner} gave {len(rows)} points")

    def at(vgs):
        return min(rows, key=lambda r: abs(r[0] - vgs))

    on = at(vdd)[1]
    off = at(0.0)[1]
    gm_id = {v: at(v)[2] / at(v)[1] for v in VGS_POINTS}
    return on, off, gm_id, float(found[0])


def inverter_delay(corner, vdd, temp, folder):
    deck = HEADER.format(pdk=PDK, corner=corner, temp=temp, vdd=vdd) + INVERTER_DECK.format(
        vdd=vdd, half=vdd / 2)
    text = run(deck, folder)
    values = dict(re.findall(r"^(tphl|tplh) = ([-+0-9.eE]+)\s*$", text, re.M))
    if set(values) != {"tphl", "tplh"}:
        raise RuntimeError(f"inverter delay at {corner} not measured")
    return float(values["tphl"]), float(values["tplh"])


def switch_row(corner, vdd, temp, model, length, folder):
    sign = -1 if "pmos" in model else 1
    deck = HEADER.format(pdk=PDK, corner=corner, temp=temp, vdd=vdd) + SWITCH_DECK.format(
        model=model, length=length, fingers=SWITCH_FINGERS[model], vds=sign * vdd, von=sign * vdd,
        vlinear=sign * SWITCH_VDS)
    text = run(deck, folder)
    values = dict(re.findall(r"^(ioff|ion|ilin) = ([-+0-9.eE]+)\s*$", text, re.M))
    if set(values) != {"ioff", "ion", "ilin"}:
        raise RuntimeError(f"switch figures of {model}, L {length} um at {corner} not measured")
    width = 10.0
    on = float(values["ion"]) / width
    off = float(values["ioff"]) / width
    resistance = SWITCH_VDS / float(values["ilin"]) * width
    return on, off, resistance


def main():
    lines = [
        "# Generated by benches/device_table.py (do not edit by hand).",
        "# Schematic runs of one 1 um x 0.13 um device at VDS = VDD (Cg: gate charge",
        "# over a 0 to VDD ramp with drain, source and bulk grounded), and of an",
        "# inverter (Wn 0.5 um, Wp 1 um) with a fan-out of four, at each corner, and",
        "# of the sleep switches' candidate lengths.",
        "",
        "corner  vdd   temp  device        Ion_uA/um  Ioff_pA/um  Cg_fF/um  " + "  ".join(f"gm/ID@{v:.1f}" for v in VGS_POINTS),
    ]
    delays = []
    with tempfile.TemporaryDirectory() as tmp:
        for corner, vdd, temp in CORNERS:
            for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                print(f"running {model} at {corner}", flush=True)
                on, off, gm_id, cg = device_rows(corner, vdd, temp, model, tmp)
                lines.append(f"{corner:6s}  {vdd:4.2f}  {temp:4d}  {model:12s}  {on * 1e6:9.1f}  {off * 1e12:10.1f}  {cg * 1e15:8.2f}  "
                             + "  ".join(f"{gm_id[v]:9.1f}" for v in VGS_POINTS))
            print(f"running inverter at {corner}", flush=True)
            delays.append((corner, vdd, temp) + inverter_delay(corner, vdd, temp, tmp))
    lines += ["", "corner  vdd   temp  FO4 tpHL_ps  FO4 tpLH_ps"]
    for corner, vdd, temp, fall, rise in delays:
        lines.append(f"{corner:6s}  {vdd:4.2f}  {temp:4d}  {fall * 1e12:11.1f}  {rise * 1e12:11.1f}")

    # switch devices by length
    lines += ["", "corner  vdd   temp  device        L_um  Ion_uA/um  Ioff_pA/um  Ron_ohm*um"]
    with tempfile.TemporaryDirectory() as tmp:
        for corner, vdd, temp in CORNERS:
            for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                for length in SWITCH_LENGTHS:
                    print(f"running {model}, L {length} um at {corner}", flush=True)
                    on, off, resistance = switch_row(corner, vdd, temp, model, length, tmp)
                    lines.append(f"{corner:6s}  {vdd:4.2f}  {temp:4d}  {model:12s}  {length:4.2f}  {on * 1e6:9.1f}  "
                                 f"{off * 1e12:10.1f}  {resistance:10.0f}")
    lines += ["", "gm/ID in 1/V at the VGS given (V), |VDS| = VDD.",
              "Switch devices: 10 um wide in fingers of 1 um (NMOS) and 5 um (PMOS). Ion and Ioff at |VDS| = VDD,",
              f"Ron at |VDS| = {SWITCH_VDS * 1e3:.0f} mV with |VGS| = VDD, as resistance times width."]
    OUT.write_text("\n".join(lines) + "\n")
    print(OUT.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
