#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# kickback_plot.py : residue and Cf charge around one strobe
# ------------------------------------------------------------------------------
"""Runs one conversion at tt through signoff sim, reruns its deck with the
integrator, Cf and preamp nodes saved, plots them around the strobe of s_STEP
and S_cf's opening half a period later, and prints the change of Cf's charge
over that window in LSB.

usage: kickback_plot.py [INPUT_CODE [STEP]]
"""

import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from datasheet_plots import PERIOD, PLOTS, bench_run, rerun  # noqa: E402

CF = 1e-12
LSB = 0.9 / 512
NODES = ["xcore.int_outp", "xcore.int_outn", "xcore.int_sump", "xcore.int_sumn",
         "xcore.xsampler.fp", "xcore.xsampler.fn", "xcore.xcomp.pp", "xcore.xcomp.pn",
         "strobe", "s_cf"]


def cf_charge(waves):
    """Differential charge of the two Cf, in coulombs, from each plate pair:
    Cfp runs from its top plate fp to OUTN, Cfn from fn to OUTP."""
    side_p = waves["v(xcore.xsampler.fp)"] - waves["v(xcore.int_outn)"]
    side_n = waves["v(xcore.xsampler.fn)"] - waves["v(xcore.int_outp)"]
    return CF * (side_p - side_n)


def value_at(time, trace, when):
    if not time[0] <= when <= time[-1]:
        raise SystemExit(f"kickback_plot: {when:.3e} s lies outside the run")
    return float(np.interp(when, time, trace))


def main(code, step):
    folder = bench_run("convert", "--at", f"input_code={code}")
    saves = ".save " + " ".join(f"v({node})" for node in NODES) + "\n"
    waves = rerun(folder, lambda text: re.sub(r"^\.end\s*$", saves + ".end", text, count=1, flags=re.M))
    time = waves["time"]
    start = 10.5 * PERIOD
    strobe = start + (2 * step + 1.5) * PERIOD
    cf_open = strobe + PERIOD / 2

    keep = (time > strobe - 0.2 * PERIOD) & (time < cf_open + 0.2 * PERIOD)
    offset = (time[keep] - strobe) * 1e9
    residue = (waves["v(xcore.int_outn)"] - waves["v(xcore.int_outp)"])[keep]
    charge = cf_charge(waves)
    preamp = (waves["v(xcore.xcomp.pp)"] - waves["v(xcore.xcomp.pn)"])[keep]

    # Cf's charge just before the strobe against just before S_cf opens
    before = value_at(time, charge, strobe - 20e-9)
    after = value_at(time, charge, cf_open - 20e-9)
    print(f"kickback_lsb = {(after - before) / CF / LSB:.4f}")

    figure, axes = plt.subplots(3, 1, figsize=(7, 5.5), sharex=True)
    axes[0].plot(offset, 1e3 * residue, lw=0.8)
    axes[0].set_ylabel("residue (mV)")
    axes[0].set_title(f"Strobe of s{step} and S_cf opening, input code {code}, tt, schematic")
    axes[1].plot(offset, 1e15 * charge[keep], lw=0.8, color="tab:green")
    axes[1].set_ylabel("Cf charge (fC)")
    axes[2].plot(offset, preamp, lw=0.8, color="tab:red")
    axes[2].set_ylabel("preamp (V)")
    axes[2].set_xlabel("ns from the strobe")
    for axis in axes:
        axis.axvline(0, color="k", lw=0.5)
        axis.axvline((cf_open - strobe) * 1e9, color="k", lw=0.5, ls="--")
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "kickback.png", dpi=80)


if __name__ == "__main__":
    PLOTS.mkdir(parents=True, exist_ok=True)
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 700, int(sys.argv[2]) if len(sys.argv) > 2 else 1)
