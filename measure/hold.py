"""Reduction of the hold bench (bench/hold.sp): the step on we from the break to the CC make, after a
long MEA recording (design review R23).

The break is en_rst rising, the make en_cc rising (both read back from the waveform). Printed, only if the
run's operating point (the MEA-mode state the transient starts from) was found without ngspice's
transient fallback (measure/dc.py):
- ref_dc_mv: ref - bath, averaged over the 10 us before the break;
- we_step_mv: largest |we - we before the break| from the break to 100 us after the make, we taken as its
  mean over 1 us (measure/modes.py, mean_1us) and "before" as its mean over the 10 us before the break;
- cell_step_mv: largest |membrane - membrane before the break| from the break to 2 ms after the make.
"""
import sys

import numpy as np

from measure import dc, modes, segments, wrdata


def reduce(d):
    t = d["time"]
    half = float(np.max(d["v(en_rst)"])) / 2
    breaks = modes.rising(t, d["v(en_rst)"], half)
    makes = modes.rising(t, d["v(en_cc)"], half)
    if len(breaks) != 1 or len(makes) != 1 or not breaks[0] < makes[0]:
        raise ValueError(f"expected one break before one CC make, found {len(breaks)} and {len(makes)}")
    tb, tm = breaks[0], makes[0]
    if t[-1] < tm + 2e-3:
        raise ValueError("the run ends less than 2 ms after the make")
    ref_dc = segments.mean_over(t, d["v(ref)"] - d["v(bath)"], tb - 10e-6, tb)
    we_before = segments.mean_over(t, d["v(we)"], tb - 10e-6, tb)
    we = modes.mean_1us(t, d["v(we)"], tb, tm + 100e-6)
    cell_before = segments.mean_over(t, d["v(cell)"], tb - 10e-6, tb)
    sel = (t >= tb) & (t <= tm + 2e-3)
    return {"ref_dc_mv": ref_dc * 1e3,
            "we_step_mv": float(np.max(np.abs(we - we_before))) * 1e3,
            "cell_step_mv": float(np.max(np.abs(d["v(cell)"][sel] - cell_before))) * 1e3}


def main():
    dc.require_dc()
    for name, value in reduce(wrdata.read(wrdata.run_file("hold.dat"))).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
