#!/usr/bin/env python3
"""Writes the README's plots from the files of the last `signoff run signoff/vco.toml`."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from secband_vco.bankfit import read_bank  # noqa: E402
from secband_vco.measure import read_vectors  # noqa: E402

RUN = ROOT / "build" / "signoff" / "vco" / "spec"
OUT = ROOT / "doc"


def startup():
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for code in (0, 31):
        time, (_, out, *_rest) = read_vectors(RUN / "osc" / "tt" / f"osc_{code}.txt", count=6)
        shown = time < 20e-9
        axis.plot(time[shown] * 1e9, out[shown], linewidth=0.6, label=f"code {code}")
    axis.set_xlabel("time (ns), enable at 2 ns")
    axis.set_ylabel("outp - outn (V)")
    axis.set_title("Start-up at tt, extracted core (osc deck)")
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(OUT / "startup.png")


def bank():
    table = read_bank(RUN / "bank" / "tt")
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for column, label in enumerate(("vtune 0.2 V", "vtune mid-rail", "vtune 1.6 V")):
        axis.plot(range(32), table[:, column] / 1e9, marker=".", linewidth=0.8, label=label)
    axis.axhline(2.60, color="grey", linewidth=0.5)
    axis.axhline(2.30, color="grey", linewidth=0.5)
    axis.set_xlabel("code")
    axis.set_ylabel("resonance (GHz)")
    axis.set_title("Small-signal tank resonance at tt, extracted core (bank deck)")
    axis.legend()
    figure.tight_layout()
    figure.savefig(OUT / "bank.png")


if __name__ == "__main__":
    startup()
    bank()
