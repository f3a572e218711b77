"""Reduction of the cosim bench: the sequencer's RTL (d_cosim) driving the transistor channel.

Everything is read back from the waveform, from the enables and the code that the logic drove (the
code is the sum of the t lines over vdd, a probe in the deck):
- the three openings of en_rst give the modes in order, MEA, CC, TEST (en_mea on: MEA; en_tst on: TEST;
  else CC); anything else is an error, as is a run in which the logic never moved (a d_cosim library
  that did not load leaves every enable at 0);
- ratio (step_high_mv, step_low_mv): the TEST step ratio, code 15 to code 1, as measure/steps.py takes
  it (each step the mean after minus the mean before each edge, in settled windows), on col from
  TEST's opening of en_rst to the end;
- kick_mea_mv, kick_cc_mv: at the MEA make (en_mea rising) the largest |mea - mea before|, at the CC make
  (en_cc rising) the largest |we - we before|, each in 1 us means over the 100 us after the make, as
  measure/modes.py's kick_cc_mv; kick_cell_mv: the membrane's largest move in the 2 ms after the CC make;
  (the TEST make has no electrode: the tester's we is the DAC's path into the 100 kOhm at inn);
- dead_us: the least time from the break (the last mode switch falling) to the make (the first rising),
  over the changes between two modes;
- overlap_ns: total time with en_hld and a switch on inn or inp (en_mea, en_we, en_ref, en_tst) both
  above vdd / 2;
- mixed_sets_ns: total time in which the mode switches on (above vdd / 2) form no row of the mode table
  (none, MEA, CC, TEST): two modes' sets, or part of one, on together;
- rst_off_at_make: makes at which en_rst was below vdd / 2 (0 expected);
- code_in_reset: the largest code while en_rst is above vdd / 2 (0 expected).
"""
import argparse
import re
import sys

import numpy as np

from measure import modes, steps, wrdata

INPUTS = ("v(en_mea)", "v(en_we)", "v(en_ref)", "v(en_tst)")
SETS = ("v(en_mea)", "v(en_we)", "v(en_cc)", "v(en_ref)", "v(en_tst)")
# the rows of the mode table as {en_mea, en_we, en_cc, en_ref, en_tst}
ROWS = {(0, 0, 0, 0, 0), (1, 0, 0, 1, 0), (0, 1, 1, 1, 0), (0, 1, 1, 0, 1)}


def load_failed(log_text):
    """True if ngspice's log shows that d_cosim did not load its library."""
    return re.search(r"d_cosim failed to load|Cannot open shared library", log_text) is not None


def kick(t, v, make):
    """Largest |v - v before| in 1 us means over the 100 us after `make`, in mV (modes.py's method)."""
    before = float(np.mean(modes.mean_1us(t, v, make - 2e-6, make - 1e-7)))
    after = modes.mean_1us(t, v, make, make + 100e-6)
    return float(np.max(np.abs(after - before))) * 1e3


def overlap(t, a, b, level):
    """Time (s) with both a and b above level, on the simulator's points."""
    both = (a > level) & (b > level)
    dt = np.diff(t)
    return float(np.sum(dt[both[:-1] & both[1:]]))


def reduce(d):
    t = d["time"]
    vdd = float(np.max(d["v(en_rst)"]))
    if vdd < 0.5:
        raise ValueError("en_rst never rose: the logic did not run")
    half = vdd / 2
    figures = {}
    opens = modes.falling(t, d["v(en_rst)"], half)
    found = []
    for t_open in opens:
        k = int(np.searchsorted(t, t_open))
        found.append("mea" if d["v(en_mea)"][k] > half else "test" if d["v(en_tst)"][k] > half else "cc")
    if found != ["mea", "cc", "test"]:
        raise ValueError(f"expected en_rst to open in MEA, CC and TEST, in that order; found {found}")
    # makes and breaks of the mode switches' sets
    any_on = np.max(np.vstack([d[n] for n in SETS]), axis=0)
    makes = modes.rising(t, any_on, half)
    breaks = modes.falling(t, any_on, half)
    # three makes and two changes between modes in a right sequence; more where a faulty logic closes
    # a set early (its other figures then show it)
    if len(makes) < 3:
        raise ValueError(f"expected three makes, found {len(makes)}")
    dead = [m - max(b for b in breaks if b < m) for m in makes if any(b < m for b in breaks)]
    if len(dead) < 2:
        raise ValueError(f"expected two changes between modes, found {len(dead)}")
    figures["dead_us"] = min(dead) * 1e6
    rst = d["v(en_rst)"]
    figures["rst_off_at_make"] = float(sum(np.interp(m, t, rst) < half for m in makes))
    on = np.vstack([d[n] > half for n in SETS]).T
    bad = np.array([tuple(int(x) for x in row) not in ROWS for row in on])
    figures["mixed_sets_ns"] = float(np.sum(np.diff(t)[bad[:-1] & bad[1:]])) * 1e9
    inputs_on = np.max(np.vstack([d[n] for n in INPUTS]), axis=0)
    figures["overlap_ns"] = overlap(t, d["v(en_hld)"], inputs_on, half) * 1e9
    code = d["v(code)"]
    in_reset = code[rst > half]
    figures["code_in_reset"] = float(np.max(in_reset)) if len(in_reset) else 0.0
    # kicks at the makes that connect an electrode: the last rise of en_mea before MEA's window ends,
    # and of en_cc (with en_tst off) before CC's
    mea_make = [x for x in modes.rising(t, d["v(en_mea)"], half) if x < opens[0]]
    cc_make = [x for x in modes.rising(t, d["v(en_cc)"], half)
               if x < opens[1] and np.interp(x + 1e-6, t, d["v(en_tst)"]) < half]
    if not mea_make or not cc_make:
        raise ValueError("no MEA make or no CC make before its window ended")
    mea_make, cc_make = mea_make[-1], cc_make[-1]
    figures["kick_mea_mv"] = kick(t, d["v(mea)"], mea_make)
    figures["kick_cc_mv"] = kick(t, d["v(we)"], cc_make)
    cell_before = float(np.interp(cc_make, t, d["v(cell)"]))
    sel = (t >= cc_make) & (t <= cc_make + 2e-3)
    figures["kick_cell_mv"] = float(np.max(np.abs(d["v(cell)"][sel] - cell_before))) * 1e3
    # the TEST step ratio
    sel = t >= opens[2]
    r, hi, lo = steps.ratio(t[sel], code[sel], d["v(col)"][sel])
    found_steps = steps.steps(t[sel], code[sel], d["v(col)"][sel])
    for size in (15, 1):
        n = sum(1 for _, z, _ in found_steps if z == size)
        if n < 4:
            raise ValueError(f"only {n} edges of code {size} in TEST")
    figures["ratio"] = r
    figures["step_high_mv"] = hi * 1e3
    figures["step_low_mv"] = lo * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", default="cosim.dat")
    args = parser.parse_args(argv)
    try:
        with open(wrdata.run_file("run.log"), errors="replace") as handle:
            if load_failed(handle.read()):
                print("cosim: d_cosim did not load build/cosim/hamic_seq_cosim.so (make cosim-lib)")
                return 1
    except FileNotFoundError:
        pass
    figures = reduce(wrdata.read(wrdata.run_file(args.file)))
    for name in sorted(figures):
        wrdata.emit(name, figures[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
