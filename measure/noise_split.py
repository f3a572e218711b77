"""Split of the channel's integrated input-referred noise by block (noise bench).

Reads the `print all` of ngspice's noise2 plot (run with `.option noiseinfo`, `set sqrnoise` and a summary
count), in which onoise_total_<device> is each device's integrated output noise power and its parts carry a
suffix (_flicker, _idid, _thermal, ...). Each block's share of the input-referred total is its share of the
output noise power over the band: vn_block = vn_total * sqrt(P_block / P_total). The OTA is split further
into its flicker parts, its gate-current shot noise (parts igig, igs, igd: tunnelling through the thin
oxide) and the rest (channel thermal noise and junction shot noise).
It prints the row's figure, vn_uvrms (the integrated input-referred noise), only if the deck's operating
point was found without ngspice's transient fallback (measure/dc.py).
"""
import argparse
import re
import sys

from measure import dc, wrdata

BLOCKS = {
    "xota": "OTA",
    "xprx": "pseudo-resistors", "xpry": "pseudo-resistors",
    "xbias": "bias",
    "xdac": "DAC",
    "xrt": "test resistor",
    "xcaps": "capacitors",
}
GATE_PARTS = {"igig", "igs", "igd"}
LINE = re.compile(r"^\s*(onoise_total|inoise_total)(?:_(\S+))?\s*=\s*(\S+)\s*$")


def parse(text):
    """Return (inoise_total, onoise_total, {device or part: power}) from the printed noise2 plot."""
    totals, parts = {}, {}
    for line in text.splitlines():
        m = LINE.match(line)
        if not m:
            continue
        kind, name, value = m.groups()
        value = float(value)
        if name is None:
            totals[kind] = value
        elif kind == "onoise_total":
            parts[name] = parts.get(name, 0.0) + value
    if "inoise_total" not in totals or "onoise_total" not in totals:
        raise ValueError("no inoise_total and onoise_total in the noise printout")
    if not parts:
        raise ValueError("no per-device noise: run .noise with .option noiseinfo and a summary count")
    return totals["inoise_total"], totals["onoise_total"], parts


def block_of(device):
    """The channel block a device belongs to, from its instance path (…xch.<instance>.…)."""
    path = device.split(".")
    for k, piece in enumerate(path):
        if piece == "xch" and k + 1 < len(path):
            inst = path[k + 1]
            if inst in BLOCKS:
                return BLOCKS[inst]
            if inst.startswith("xs"):
                return "switches"
            return inst
    return "bench"


def split(inoise, onoise, parts):
    """Input-referred uVrms by block, with the OTA as 'OTA flicker' and 'OTA thermal'."""
    names = sorted(parts)
    devices = [n for n in names if not any(n != o and n.startswith(o + "_") for o in names)]
    power = {}
    for dev in devices:
        block = block_of(dev)
        if block == "OTA":
            mine = {n[len(dev) + 1:]: v for n, v in parts.items() if n.startswith(dev + "_")}
            flick = sum(v for n, v in mine.items() if "flicker" in n)
            gate = sum(v for n, v in mine.items() if n in GATE_PARTS)
            power["OTA flicker"] = power.get("OTA flicker", 0.0) + flick
            power["OTA gate current"] = power.get("OTA gate current", 0.0) + gate
            power["OTA thermal"] = power.get("OTA thermal", 0.0) + parts[dev] - flick - gate
        else:
            power[block] = power.get(block, 0.0) + parts[dev]
    return {b: 1e6 * (inoise * p / onoise) ** 0.5 for b, p in power.items() if p > 0}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", default="noise2.txt")
    args = parser.parse_args(argv)
    try:
        dc.require_dc()
    except dc.FellBack as err:
        print(f"noise: {err}")
        return 1
    with open(wrdata.run_file(args.file)) as handle:
        inoise, onoise, parts = parse(handle.read())
    wrdata.emit("vn_uvrms", 1e6 * inoise ** 0.5, "{:.5g}")
    shares = split(inoise, onoise, parts)
    print(f"noise split, input-referred, 10 Hz to 10 kHz (total {1e6 * inoise ** 0.5:.3f} uVrms):")
    for block, uv in sorted(shares.items(), key=lambda kv: -kv[1]):
        print(f"  {block:18s} {uv:7.3f} uVrms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
