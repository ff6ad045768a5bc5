"""Spur figure of the pump bench, from the vctrl record its deck leaves in the run folder."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from pump_measure import spur_from_file  # noqa: E402

FREF_HZ = 125e6

# Largest oscillator gain in Hz/V, assumed until the oscillator bench's measured figure is wired in
KVCO_HZ_PER_V = 450e6

# 24 reference periods, after the filter has settled from its preset
START_S = 162e-9
CYCLES = 24


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    path = os.path.join(folder, "pump_vctrl.txt")
    ripple, spur = spur_from_file(path, "v(vctrl)", FREF_HZ, KVCO_HZ_PER_V, START_S, CYCLES)
    print(f"ripple_mv = {ripple * 1e3:.6g}")
    print(f"spur_dbc = {spur:.4g}")


if __name__ == "__main__":
    main()
