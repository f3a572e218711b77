"""The datasheet's curves (docs/*.png) from the run folders of a sign-off run (make plots).

    python3 -m measure.plots [--run DIR[=NAME]] ... [--out docs]

DIR is a spec folder: build/signoff/hamic/spec (the default, `signoff run signoff/hamic.toml`) or that
of `signoff sim` (build/signoff/hamic.sim.BENCH/spec, or its --out). With several --run options each
plot takes its bench's folders from the first run that has them, and names that run (measure/runs.py
says how a run is named). Plots, each about 100 dpi and under 150 kB:
- ac_gain.png: |col / mea pin| against frequency at the five corners (ac bench, ac.dat), with the
  gain at 1 kHz and both -3 dB corners (measure/corners.py);
- noise_density.png: input-referred density at tt (noise bench, noise1.raw) with its split by block:
  each block's part of the output density, referred to the input by the total's gain (as
  measure/noise_split.py does for the integrated figure);
- step.png: the TEST step waveform at tt (step bench, step.dat), col and the code;
- dac.png: the DAC's transfer and its INL and DNL at tt (inl bench, inl.dat; measure/inl.py);
- modes.png: IDLE, MEA, CC and TEST through the mode-change sequence at tt (modes bench, modes.dat).
The layout pictures (docs/layout_*.png, make plots-layout) and docs/seq_cosim.png (make plots-seq) are
made by their own scripts. A missing file or an unparsed line stops the script with a non-zero exit;
no plot is drawn empty. Each PNG carries its run's name in its title and in its 'Source' text field.
"""
import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib
import numpy as np

from measure import corners, inl, noise_split, runs, segments, steps, wrdata

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DPI = 100
MAX_BYTES = 150_000
COLOURS = {"tt": "k", "ss_cold": "tab:blue", "ss_hot": "tab:cyan", "ff_cold": "tab:orange",
           "ff_hot": "tab:red"}
DEFAULT_RUN = "build/signoff/hamic/spec"


def pick(run_list, bench, corner, name):
    """(run, path) of the first run that holds BENCH/CORNER/NAME; FileNotFoundError if none does."""
    for run in run_list:
        if run.has(bench, corner, name):
            return run, run.file(bench, corner, name)
    raise FileNotFoundError(f"{bench}/{corner}/{name}: in none of the runs "
                            f"({', '.join(str(r.spec) for r in run_list)})")


def title(ax, text, run_names):
    """The plot's subject, then the run(s) it came from, wrapped to the figure's width, over the
    whole figure."""
    lines = textwrap.wrap(text, 110) + textwrap.wrap("; ".join(sorted(set(run_names))), 110)
    ax.figure.suptitle("\n".join(lines), fontsize=7)


def save(fig, path, run_names):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Source": "; ".join(sorted(set(run_names)))})
    plt.close(fig)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise ValueError(f"{path}: {size} bytes, over the datasheet's {MAX_BYTES}")
    print(f"{path}: {size // 1000} kB ({'; '.join(sorted(set(run_names)))})")


def plot_ac(run_list, out):
    fig, ax = plt.subplots(figsize=(7.0, 4.2))
    names = []
    for corner in runs.CORNERS:
        run, path = pick(run_list, "ac", corner, "ac.dat")
        d = wrdata.read(path)
        f, h = d["frequency"], d["v(col)"]
        g, fhp, flp = corners.band(f, h)
        ax.semilogx(f, 20 * np.log10(np.abs(h)), color=COLOURS[corner], lw=1.2,
                    label=f"{corner}: {g:.2f} dB, f_hp {fhp:.2f} Hz, f_lp {flp / 1e3:.1f} kHz")
        ax.plot([fhp, flp], [g - 3.01, g - 3.01], "o", color=COLOURS[corner], ms=4)
        names.append(run.name)
    ax.axvspan(10, 10e3, color="0.92", zorder=0, label="specified band, 10 Hz to 10 kHz")
    ax.set_xlim(0.1, 1e6)
    ax.set_ylim(-10, 35)
    ax.set_xlabel("frequency, Hz")
    ax.set_ylabel("gain col / mea pin, dB")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower center")
    title(ax, "MEA-mode gain, 5 pF on col (ac bench; dots: the -3 dB corners)", names)
    save(fig, out / "ac_gain.png", names)


def density_split(d):
    """(frequency, input-referred density V/rtHz, {block: V/rtHz}) from a noise1 rawfile's vectors."""
    f, sin, son = d["frequency"], d["inoise_spectrum"], d["onoise_spectrum"]
    if np.any(son <= 0):
        raise ValueError("the output density is not positive")
    parts = {k[len("onoise_"):]: v for k, v in d.items()
             if k.startswith("onoise_") and k != "onoise_spectrum"}
    if not parts:
        raise ValueError("no device parts in the noise1 plot: run .noise with .option noiseinfo")
    names = sorted(parts)
    devices = [n for n in names if not any(n != o and n.startswith(o + "_") for o in names)]
    power = {}
    for dev in devices:
        block = noise_split.block_of(dev)
        if block == "OTA":
            mine = {n[len(dev) + 1:]: v for n, v in parts.items() if n.startswith(dev + "_")}
            flick = sum((v for n, v in mine.items() if "flicker" in n), np.zeros_like(f))
            gate = sum((v for n, v in mine.items() if n in noise_split.GATE_PARTS), np.zeros_like(f))
            for key, val in (("OTA flicker", flick), ("OTA gate current", gate),
                             ("OTA thermal", parts[dev] - flick - gate)):
                power[key] = power.get(key, 0.0) + val
        else:
            power[block] = power.get(block, 0.0) + parts[dev]
    split = {b: np.sqrt(np.clip(p, 0, None) * sin / son) for b, p in power.items()}
    return f, np.sqrt(sin), split


def rms(f, density):
    return float(np.sqrt(np.trapezoid(density ** 2, f)))


def plot_noise(run_list, out):
    run, path = pick(run_list, "noise", "tt", "noise1.raw")
    f, total, split = density_split(runs.read_raw(path))
    fig, ax = plt.subplots(figsize=(7.0, 4.4))
    ax.loglog(f, total * 1e9, color="k", lw=1.8, label=f"total, {rms(f, total) * 1e6:.2f} uVrms")
    shown = sorted(((rms(f, v), b) for b, v in split.items()), reverse=True)
    for uv, block in shown:
        if uv < 0.05 * rms(f, total):
            continue
        ax.loglog(f, split[block] * 1e9, lw=1.0, label=f"{block}, {uv * 1e6:.2f} uVrms")
    small = [b for uv, b in shown if uv < 0.05 * rms(f, total)]
    ax.set_xlabel("frequency, Hz")
    ax.set_ylabel("input-referred noise, nV/rtHz")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper right", title=("under 5 % each: " + ", ".join(small)) if small
              else None, title_fontsize=6)
    title(ax, "input-referred noise density at tt, MEA mode, input AC-grounded, by block "
              "(noise bench; uVrms over 10 Hz to 10 kHz)", [run.name])
    save(fig, out / "noise_density.png", [run.name])


def plot_step(run_list, out):
    run, path = pick(run_list, "step", "tt", "step.dat")
    d = wrdata.read(path)
    t, code, col = d["time"], d["v(code)"], d["v(col)"]
    r, hi, lo = steps.ratio(t, code, col)
    fig, (top, low) = plt.subplots(2, 1, figsize=(7.0, 4.6), sharex=True,
                                   gridspec_kw={"height_ratios": [3, 1]})
    top.plot(t * 1e3, col * 1e3, color="k", lw=0.9)
    top.set_ylabel("col, mV")
    top.grid(True, lw=0.3)
    top.text(0.99, 0.04, f"mean step: code 15 {hi * 1e3:.2f} mV, code 1 {lo * 1e3:.3f} mV; "
             f"ratio {r:.3f}", transform=top.transAxes, ha="right", fontsize=8)
    low.plot(t * 1e3, code, color="tab:red", lw=0.9)
    low.set_ylabel("code")
    low.set_xlabel("time, ms")
    low.grid(True, lw=0.3)
    title(top, "TEST mode at tt: the DAC into the on-chip 100 kOhm, 0 / 15 then 0 / 1 at 1 kHz "
               "(step bench)", [run.name])
    save(fig, out / "step.png", [run.name])


def dac_inl(path):
    """(currents for codes 0..15, INL, DNL, LSB) of one inl bench run."""
    d = wrdata.read(path)
    table = inl.levels(d["time"], d["v(code)"], d["i(vwe)"])
    missing = [c for c in range(16) if float(c) not in table]
    if missing:
        raise ValueError(f"{path}: codes never held: {missing}")
    cur = np.abs([table[float(c)] for c in range(16)])
    return (cur, *inl.inl_dnl(cur))


def plot_dac(run_list, out):
    """The DAC's transfer and INL at tt: the nominal run where the run has one (signoff sim), else the
    mismatch samples alone (a whole signoff run runs the inl bench only on its 20 samples)."""
    nominal = None
    try:
        run, path = pick(run_list, "inl", "tt", "inl.dat")
        nominal = dac_inl(path)
        samples = sorted(run.spec.glob("inl/tt_sample_*/inl.dat"))
    except FileNotFoundError:
        found = [(r, sorted(r.spec.glob("inl/tt_sample_*/inl.dat"))) for r in run_list]
        found = [(r, s) for r, s in found if s]
        if not found:
            raise
        run, samples = found[0]
    codes = np.arange(16)
    fig, (left, right) = plt.subplots(1, 2, figsize=(7.6, 3.8))
    left.set_xlabel("code")
    left.set_ylabel("current into we, nA")
    left.grid(True, lw=0.3)
    worst = 0.0
    for k, sample in enumerate(samples):
        s_cur, s_err = dac_inl(sample)[:2]
        worst = max(worst, float(np.max(np.abs(s_err))))
        last = k == len(samples) - 1
        left.plot(codes, s_cur * 1e9, color="0.6", lw=0.7,
                  label=f"{len(samples)} mismatch samples" if last else None)
        right.plot(codes, s_err, color="0.6", lw=0.7,
                   label=f"INL of {len(samples)} mismatch samples, worst {worst:.3g} LSB"
                   if last else None)
    if nominal is not None:
        cur, err, dnl, lsb = nominal
        left.plot(codes, cur * 1e9, "o-", color="k", ms=3, lw=1, label="nominal")
        left.text(0.03, 0.92, f"LSB {abs(lsb) * 1e9:.4f} nA (nominal)", transform=left.transAxes,
                  fontsize=8)
        right.plot(codes, err, "o-", color="tab:blue", ms=3, lw=1,
                   label=f"INL nominal, max {np.max(np.abs(err)):.2g} LSB")
        right.plot(codes, dnl, "s--", color="tab:orange", ms=3, lw=1,
                   label=f"DNL nominal, max {np.max(np.abs(dnl)):.2g} LSB")
    left.legend(fontsize=7, loc="lower right")
    right.axhline(0, color="k", lw=0.5)
    right.set_xlabel("code")
    right.set_ylabel("LSB (endpoint fit)")
    right.legend(fontsize=7)
    right.grid(True, lw=0.3)
    if nominal is not None and samples:
        what = f"nominal and {len(samples)} mismatch samples"
    elif nominal is not None:
        what = "nominal run (the run has no mismatch samples of the inl bench)"
    else:
        what = f"{len(samples)} mismatch samples (the run has no nominal inl run)"
    title(left, f"DAC transfer and INL at tt, CC mode, we held at 0.2 V (inl bench): {what}", [run.name])
    save(fig, out / "dac.png", [run.name])


def plot_modes(run_list, out):
    run, path = pick(run_list, "modes", "tt", "modes.dat")
    d = wrdata.read(path)
    t = d["time"]
    vdd = float(np.max(d["v(en_rst)"]))
    half = vdd / 2
    fig, (lanes, outp, zoom) = plt.subplots(3, 1, figsize=(7.6, 7.0),
                                            gridspec_kw={"height_ratios": [1.2, 2, 2]})
    names = ["en_rst", "en_mea", "en_cc", "en_tst"]
    for k, name in enumerate(names):
        lanes.plot(t * 1e3, 1.4 * k + d[f"v({name})"] / vdd, lw=0.9)
    lanes.set_yticks([1.4 * k + 0.5 for k in range(len(names))], names, fontsize=7)
    code = lanes.twinx()
    code.plot(t * 1e3, d["v(code)"], color="0.4", lw=0.8, ls="--")
    code.set_ylabel("code (dashed)", fontsize=7)
    outp.plot(t * 1e3, (d["v(xdut.xafe.out)"] - d["v(xdut.vref)"]) * 1e3, color="k", lw=0.5)
    outp.set_ylabel("out - vref, mV")
    outp.set_xlabel("time, ms")
    outp.grid(True, lw=0.3)
    for edge in segments.edges(t, (d["v(en_rst)"] > half).astype(float)):
        outp.axvline(edge[0] * 1e3, color="tab:green", lw=0.6, ls=":")
    outp.set_ylim(-450, 250)
    lanes.set_xlim(outp.get_xlim())
    # the change from MEA to CC: the break (en_mea falls), the dead time, the make (en_cc rises)
    mea = d["v(en_mea)"] > half
    breaks = t[1:][mea[:-1] & ~mea[1:]]
    if len(breaks) == 0:
        raise ValueError(f"{path}: no MEA break in the waveform")
    t0 = float(breaks[0])
    sel = (t >= t0 - 20e-6) & (t <= t0 + 200e-6)
    zoom.plot((t[sel] - t0) * 1e6, d["v(we)"][sel] * 1e3, color="tab:purple", lw=1.0, label="we")
    zoom.plot((t[sel] - t0) * 1e6, d["v(xdut.xafe.xch.inn)"][sel] * 1e3, color="tab:orange", lw=1.0,
              label="inn")
    zoom.set_ylabel("mV")
    zoom.set_xlabel("time from the MEA break, us")
    zoom.grid(True, lw=0.3)
    zoom.legend(fontsize=7, loc="upper left")
    ens = zoom.twinx()
    for k, name in enumerate(["en_mea", "en_cc", "en_rst"]):
        ens.plot((t[sel] - t0) * 1e6, 1.2 * k + d[f"v({name})"][sel] / vdd, lw=0.8, ls="--",
                 label=name)
    ens.set_yticks([1.2 * k + 0.5 for k in range(3)], ["en_mea", "en_cc", "en_rst"], fontsize=7)
    title(lanes, "IDLE, MEA, CC (codes 1, 2, 15, 0) and TEST at tt through the mode-change sequence "
                 "(modes bench; dotted: en_rst edges); below, the change from MEA to CC", [run.name])
    save(fig, out / "modes.png", [run.name])


PLOTS = {"ac_gain": plot_ac, "noise_density": plot_noise, "step": plot_step, "dac": plot_dac,
         "modes": plot_modes}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    parser.add_argument("--run", action="append", metavar="DIR[=NAME]",
                        help=f"a spec folder, optionally with the run's name (default {DEFAULT_RUN})")
    parser.add_argument("--out", default="docs")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS))
    parser.add_argument("--config", default="signoff/hamic.toml")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)
    run_list = [runs.parse_run_option(text) for text in (args.run or [DEFAULT_RUN])]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    pending = pending_rows(args.pending)
    for name in args.only or PLOTS:
        try:
            PLOTS[name](run_list, out)
        except (OSError, ValueError, KeyError) as err:
            # a curve is left out only where every row of its bench is listed in signoff/pending (its
            # run is then a known miss, written down there with its cause); any other error fails
            listed = bench_rows_pending(args.config, BENCH_OF[name], pending)
            if not listed:
                raise
            print(f"plots: {name}.png not drawn: {err}; its bench's rows are in signoff/pending "
                  f"({', '.join(listed)})")
    return 0


# the bench each curve reads
BENCH_OF = {"ac_gain": "ac", "noise_density": "noise", "step": "step", "dac": "inl", "modes": "modes"}


def pending_rows(path):
    """Keys of signoff/pending's rows (the first word of each line that is not a comment)."""
    return [line.split()[0] for line in Path(path).read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")]


def bench_rows_pending(config, bench, pending):
    """The names of the configuration's rows on `bench`, if every one is a pending key
    (hamic:spec:ROW); an empty list otherwise, or when the bench has no row."""
    from measure.table import rows
    names = [r["name"] for r in rows(config) if r["figure"].split(".")[0] == bench]
    keys = {k.split(":")[-1] for k in pending if k.count(":") == 2 and k.split(":")[1] == "spec"}
    return names if names and all(n in keys for n in names) else []


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError) as err:
        sys.exit(f"plots: {err}")
