"""Record the waveform cases of tests/cases from the real benches (run by hand, results committed).

    .venv/bin/python tests/cases/record_cases.py

Each case is an .npz with t and the node voltages, plus the conditions in `meta`.
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from lolatch import benches, ngspice
from lolatch.benches import flipflop
from lolatch.corners import corner

HERE = Path(__file__).resolve().parent

CASES = {
    # name: (flip-flop, corner, clock Hz, skew s, cycles)
    "div2_dffa_typ_4GHz": ("dffa", "typical", 4.0e9, 0.0, 12),           # passes
    "div2_dffa_typ_7GHz": ("dffa", "typical", 7.0e9, 0.0, 12),           # too fast: fails
    "div2_dffa_typ_race": ("dffa", "typical", 0.8e9, 250e-12, 10),       # clk leading by 250 ps: race
    "div2_dffb_typ_early": ("dffb", "typical", 0.8e9, -60e-12, 10),      # clkb early: early transfer, passes
}


def record() -> None:
    for name, (ff, cn, f, skew, cycles) in CASES.items():
        c = corner(cn)
        b = benches.div2_deck(flipflop(ff), c, f, skew, 3, cycles)
        w = ngspice.run(b.deck, b.analysis, ["clk", "clkb", "q", "d"], tag=f"case-{name}")
        meta = {"ff": ff, "corner": cn, "freq_hz": f, "skew_s": skew, "cycles": cycles, "vdd_v": c.vdd_v}
        np.savez_compressed(HERE / f"{name}.npz", t=w.t,
                            clk=w["clk"].astype(np.float32), clkb=w["clkb"].astype(np.float32),
                            q=w["q"].astype(np.float32), d=w["d"].astype(np.float32),
                            meta=json.dumps(meta))
        print(name, len(w.t), "points")


if __name__ == "__main__":
    record()
