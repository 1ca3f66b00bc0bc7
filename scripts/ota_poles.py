#!/usr/bin/env python3
"""Pole table of the core loop from the settled small-signal values of benches/blocks/ota_poles.sp, and the
phase margin of a loop built from those poles alone."""
import argparse
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
BOLTZMANN_Q = 8.617333e-5
CMIM_F_PER_UM2 = 1.5e-15  # 2.4 pF at 40 x 40 um


def params(netlist):
    text = netlist.read_text()
    values = dict(re.findall(r"(\w+)=([\d.]+)", re.search(r"^\.param (.*)$", text, re.M).group(1)))
    return {key: float(number) for key, number in values.items()}, "XRZ" in text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("crossing", nargs="?", default="slow_cold")
    parser.add_argument("--ip", help="another folder of cells, for a trial variant")
    parser.add_argument("--tag", default="")
    args = parser.parse_args()
    command = [sys.executable, str(ROOT / "scripts/blockrun.py"), str(ROOT / "benches/blocks/ota_poles.sp"),
               args.crossing, "--tag", args.tag] + (["--ip", args.ip] if args.ip else [])
    result = subprocess.run(command, capture_output=True, text=True)
    folder = pathlib.Path(re.search(r" in (\S+)", result.stdout).group(1))
    names = (folder / "ota_poles.txt").read_text().split("\n")[0].split()
    row = np.loadtxt(folder / "ota_poles.txt", skiprows=1)[-1]
    v = {name.lower(): abs(value) for name, value in zip(names, row)}

    def dev(name, key):
        for prefix in ("@n.xcore.", "@n.xsu."):
            for model in ("nsg13_hv_pmos", "nsg13_hv_nmos"):
                k = f"{prefix}{name}.{model}[{key}]"
                if k in v:
                    return v[k]
        raise KeyError(name + key)

    temp = float(re.search(r", (-?[\d.]+) C,", result.stdout).group(1))
    ip = pathlib.Path(args.ip) if args.ip else ROOT / "ip"
    p, miller = params(ip / "bgr_core.spice")
    sheet = v["v(rs)"] / 1e-6 / 100  # ohm per um
    ut = BOLTZMANN_Q * (temp + 273.15)
    r2 = (p["r2top_um"] + p["r2bot_um"]) * sheet
    r1 = (p["r1f_um"] + 7 * p["lsb_um"]) * sheet  # code 8
    i_q1 = dev("xm1", "ids") - v["v(xcore.a)"] / r2
    i_q2 = dev("xm2", "ids") - v["v(xcore.b)"] / r2
    z_a = 1 / (i_q1 / ut + 1 / r2)
    z_b = 1 / (1 / (ut / i_q2 + r1) + 1 / r2)
    gain_core = 0.75 * (z_b - z_a) * dev("xm1", "gm")
    gm1, gm2, gm_l, gm_cb, gm_ca = (dev("xmpa", "gm"), dev("xm2p", "gm"), dev("xmla", "gm"), dev("xmcb", "gm"),
                                    dev("xmca", "gm"))
    cc = CMIM_F_PER_UM2 * p["cc_um"] ** 2
    c_vg = (4 * dev("xm1", "cgg") + dev("xmbp", "cgg") + dev("xmvc", "cgg") + dev("xmsg", "cgg") + dev("xmky1", "cgg")
            + dev("xrt", "cgg") + dev("xmcl", "cgg") + dev("xm2p", "cjd") + dev("xm2n", "cjd") + dev("xm2n", "cgd"))
    c_ota = dev("xm2p", "cgg") + dev("xmla", "cjd") + dev("xmcb", "cjd") + dev("xmnx", "cgg") + 20e-15
    c_fb = dev("xmpa", "cjd") + dev("xmsb", "cjd") + dev("xmcb", "cgs") + dev("xmcb", "cjs")
    c_d = 2 * dev("xmla", "cgg") + dev("xmla", "cjd") + dev("xmcb", "cjd")
    c_tap = dev("xmpa", "cgg")
    r_tap_a = 1 / (1 / (p["r2top_um"] * sheet + ut / i_q1) + 1 / (p["r2bot_um"] * sheet))
    r_tap_b = 1 / (1 / (p["r2top_um"] * sheet + ut / i_q2 + r1) + 1 / (p["r2bot_um"] * sheet))
    two_pi = 2 * math.pi

    rows = []
    if miller:
        rz = p["rz_um"] * sheet
        p2 = gm2 * cc / (two_pi * (c_ota * c_vg + cc * (c_ota + c_vg)))
        z_m = 1 / (two_pi * cc * (rz - 1 / gm2))  # negative: right half plane
        p_rz = 1 / (two_pi * rz * c_ota)
        rows += [("second stage into the mirror gate (Miller)", "pole", p2), ("Miller zero (Rz - 1/gm2)", "zero", z_m),
                 ("nulling resistor on the first-stage output", "pole", p_rz)]
        p_fa = None
    else:
        p2 = gm2 * cc / (two_pi * c_ota * (c_vg + cc))
        z_c = gm_cb / (two_pi * (cc + c_fb))
        rows += [("second stage into the mirror gate (cascode compensation)", "pole", p2),
                 ("compensation through the output cascode", "zero", z_c)]
        p_fa = gm_ca / (two_pi * (cc + c_fb))
        rows += [("ramp twin on the diode-side fold node", "pole", p_fa), ("", "zero", 2 * p_fa)]
    p_d = gm_l / (two_pi * c_d)
    p_ta = 1 / (two_pi * r_tap_a * c_tap)
    p_tb = 1 / (two_pi * r_tap_b * c_tap)
    rows += [("load mirror (node D), half the signal", "pole", p_d), ("", "zero", 2 * p_d),
             ("tap VBT", "pole", p_ta), ("tap TAPB", "pole", p_tb)]

    f = np.logspace(3, 8, 20001)
    s = 1j * two_pi * f
    taps = z_b / (1 + s / (two_pi * p_tb)) - z_a / (1 + s / (two_pi * p_ta))
    mirror_path = 1 / (1 + s / (two_pi * p_d))
    if p_fa:
        mirror_path = mirror_path / (1 + s / (two_pi * p_fa))
    first = gm1 * (1 + mirror_path) / 2
    if miller:
        second = (1 + s / (two_pi * z_m)) / ((1 + s / (two_pi * p2)) * (1 + s / (two_pi * p_rz))) / (s * cc)
    else:
        second = (1 + s / (two_pi * z_c)) / (1 + s / (two_pi * p2)) / (s * cc)
    loop = first * second * 0.75 * taps * dev("xm1", "gm")
    magnitude = np.abs(loop)
    k = np.argmax(magnitude < 1)
    phase = np.unwrap(np.angle(loop)) * 180 / math.pi
    pm = 180 + phase[k]
    k180 = np.argmax(phase < -180)
    gm_db = -20 * math.log10(magnitude[k180]) if phase.min() < -180 else float("inf")

    print(f"# pole table at {args.crossing} ({temp:g} C), {'Miller' if miller else 'cascode'} compensation, "
          f"run {folder}")
    print(f"gm1 = {gm1 * 1e6:.3f} uS, gm2 = {gm2 * 1e6:.3f} uS (gm/ID {gm2 / dev('xm2p', 'ids'):.2f}), "
          f"mirror gm = {dev('xm1', 'gm') * 1e6:.3f} uS (gm/ID {dev('xm1', 'gm') / dev('xm1', 'ids'):.2f}), "
          f"mirror unit {dev('xm1', 'ids') * 1e9:.0f} nA")
    print(f"Cc = {cc * 1e12:.2f} pF, C(VG) = {c_vg * 1e12:.2f} pF, C(OTA) = {c_ota * 1e12:.3f} pF, "
          f"C(FB) = {c_fb * 1e12:.3f} pF, C(D) = {c_d * 1e12:.2f} pF, C(tap) = {c_tap * 1e12:.2f} pF")
    print(f"core gain VG to taps = {gain_core:.4f} V/V, tap resistance {r_tap_a / 1e3:.0f} / {r_tap_b / 1e3:.0f} kohm")
    print("| Pole or zero | Kind | Frequency |")
    print("|---|---|---|")
    for name, kind, freq in rows:
        print(f"| {name} | {kind} | {freq / 1e3:.1f} kHz |")
    print(f"ugf_hz = {f[k]:.4g}")
    print(f"pm_deg = {pm:.2f}")
    print(f"gm_db = {gm_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
