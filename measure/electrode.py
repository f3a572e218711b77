"""Noise of the electrode bench, referred to the source behind the MEA electrode, the channel's alone.

The deck's noise runs (noise_el.txt: the fixture's 1 nF electrode; noise_el200.txt: its 200 pF
variant) refer the output noise to the source behind the electrode; their totals include the
electrode's own resistors (10 kOhm in series, 10 GOhm across the double layer), which are the
electrode's thermal noise and not the channel's. Their share of the output noise power is taken out:
vn_channel = vn_total * sqrt(1 - P_electrode / P_total), over 10 Hz to 10 kHz. Prints vn_el_uvrms and
vn_el200_uvrms, and the electrode's own share for the record.

The deck's figures rest on operating points: one that ngspice reached only through its transient
fallback ("Transient op started" in the run's log) is not a DC solution, so the post fails then and
the bench has no figures.
"""
import argparse
import sys

from measure import noise_split, wrdata

RUNS = {"vn_el_uvrms": ("noise_el.txt", "xmea"), "vn_el200_uvrms": ("noise_el200.txt", "xmea")}
FALLBACK = "Transient op started"


def channel_only(inoise, onoise, parts, electrode):
    """(channel uVrms, electrode uVrms) referred to the source, from one noise printout."""
    names = sorted(parts)
    devices = [n for n in names if not any(n != o and n.startswith(o + "_") for o in names)]
    mine = [d for d in devices if f".{electrode}." in f".{d}."]
    if not mine:
        raise ValueError(f"no noise from the electrode {electrode} in the printout")
    p_el = sum(parts[d] for d in mine)
    if not 0 <= p_el < onoise:
        raise ValueError(f"electrode noise power {p_el} against a total of {onoise}")
    return 1e6 * (inoise * (1 - p_el / onoise)) ** 0.5, 1e6 * (inoise * p_el / onoise) ** 0.5


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    with open(wrdata.run_file("run.log")) as handle:
        if FALLBACK in handle.read():
            raise SystemExit(f"an operating point fell back to the transient start ({FALLBACK!r})")
    for figure, (name, electrode) in RUNS.items():
        with open(wrdata.run_file(name)) as handle:
            inoise, onoise, parts = noise_split.parse(handle.read())
        vn, vel = channel_only(inoise, onoise, parts, electrode)
        print(f"{name}: total {1e6 * inoise ** 0.5:.3f} uVrms, of which the electrode's own {vel:.3f}")
        wrdata.emit(figure, vn)
    return 0


if __name__ == "__main__":
    sys.exit(main())
