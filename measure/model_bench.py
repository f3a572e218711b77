"""The model bench: the Verilog-A channel model (model/hamic.va) against the transistors, one corner.

A command bench (signoff/hamic.toml, bench model): signoff runs it at each corner with $SIGNOFF_HEADER
(models, corner, options) and $SIGNOFF_NETLIST (the leaf cells as simulated, drawn leaves extracted).
It writes and runs four ngspice decks in $SIGNOFF_DIR:
  tr_ac_noise  the transistor channel in the MEA-mode set-up of bench/mea_pin.sp (the noise and ac
               benches' fixture): .noise of v(col) referred to Vin, integrated 10 Hz to 10 kHz as
               bench/noise.sp does, then the AC sweep of bench/ac.sp
  tr_dac       hamic_bias and hamic_dac, iout held at the bath level (0.20 V), codes 1 and 15 from the
               fixtures' thermometer decoder: the DAC's output current
  md_ac_noise  the model (build/model/hamic.osdi, `make model`) as hamic_afe in the same MEA-mode set-up
  md_dac       the model in the CC-mode set-up of bench/cc_held.sp (we held at the bath), codes 1 and 15
The model's parameters are model/params_<corner>.txt (model/params.py). A deck whose operating point fell
back to ngspice's transient start (measure/dc.py), or that fails, ends the bench with no figure.
Printed (each figure once, in its unit):
  vn_tr_uvrms, vn_model_uvrms, noise_err_pct    integrated input noise, |model - tr| / tr x 100
  gain_tr_db, gain_model_db, gain_err_db        gain at 1 kHz and |model - tr|
  fhp_tr_hz, fhp_model_hz, fhp_err_pct          high-pass corner, |model - tr| / tr x 100
  flp_tr_khz, flp_model_khz, flp_err_pct        low-pass corner, the same
  idac1_tr_na, idac1_model_na, dac1_err_pct     DAC current at code 1, the same
  idac15_tr_na, idac15_model_na, dac15_err_pct  DAC current at code 15, the same
"""
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import corners, dc, wrdata
from measure.setup import inline

PORTS = ("vdd vss iref vref mea we ref col en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld "
         "t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15")
NOISE = "noise v(col) Vin dec 30 10 10k 1"        # bench/noise.sp
AC = "ac dec 40 0.01 10Meg"                        # bench/ac.sp


def read_params(path):
    """`name = value  # comment` lines of a model table, as {name: value}."""
    out = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        m = re.fullmatch(r"([a-z_][a-z0-9_]*)\s*=\s*(\S+)", body, re.I)
        if not m:
            raise ValueError(f"{path}:{number}: not a 'name = value' line")
        out[m.group(1)] = float(m.group(2))
    if not out:
        raise ValueError(f"{path}: no parameters")
    return out


def model_afe(osdi, params):
    """hamic_afe as the model: its pins on one OSDI instance, with the corner's parameters."""
    card = " ".join(f"{k}={v:.6g}" for k, v in params.items())
    return (f".model hamic_m hamic {card}\n"
            f".subckt hamic_afe {PORTS}\nN1 {PORTS} hamic_m\n.ends hamic_afe\n")


AC_NOISE_CTL = f"""
.control
{{pre}}
set sqrnoise
{NOISE}
setplot noise2
let vn = sqrt(inoise_total)
echo "vn = $&vn" > {{name}}.txt
set wr_singlescale
set wr_vecnames
{AC}
wrdata {{name}}_ac.dat v(col)
.endc
.end
"""

DAC_CTL = """
.control
{pre}
dc Vcd 1 15 14
let iv = i({src})
let i1 = abs(iv[0])
let i15 = abs(iv[1])
echo "i1 = $&i1" > {name}.txt
echo "i15 = $&i15" >> {name}.txt
.endc
.end
"""

TR_DAC = """Vdd  vdd 0 {vdd}
Iref vdd iref 500n
Vcd  code 0 0
Xth  code t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 fx_thermo
Xb   iref vbp vbnc vbpc idac vbpr vdd 0 hamic_bias
Xdac t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 iout 0 idac vdd 0 hamic_dac
* iout held at the bath level, where the CC mode's working electrode sits
Vio  iout 0 0.2
"""


def decks(root, header, netlist, osdi, params):
    """{name: deck text} of the four decks."""
    fixtures = (root / "bench" / "fixtures.sp").read_text()
    mea = inline(root, "bench/mea_pin.sp")
    mea_model = inline(root, "bench/mea_pin.sp", skip=("spice/hamic_afe.spice",))
    cc_model = inline(root, "bench/cc_held.sp", skip=("spice/hamic_afe.spice",))
    head = f".include {header}\n"
    afe = model_afe(osdi, params)
    pre = f"pre_osdi {osdi}"
    return {
        "tr_ac_noise": ("HAMIC model bench: transistors, MEA mode, noise and ac\n" + head
                        + f".include {netlist}\n" + mea
                        + AC_NOISE_CTL.format(pre="", name="tr_ac_noise")),
        "tr_dac": ("HAMIC model bench: transistors, DAC at codes 1 and 15\n" + head
                   + f".include {netlist}\n" + fixtures + TR_DAC
                   + DAC_CTL.format(pre="", src="Vio", name="tr_dac")),
        "md_ac_noise": ("HAMIC model bench: the model, MEA mode, noise and ac\n" + head + afe + mea_model
                        + AC_NOISE_CTL.format(pre=pre, name="md_ac_noise")),
        "md_dac": ("HAMIC model bench: the model, CC mode, DAC at codes 1 and 15\n" + head + afe
                   + cc_model + "Vcd code 0 0\nVrst en_rst 0 0\n"
                   + DAC_CTL.format(pre=pre, src="Vwe", name="md_dac")),
    }


def run(folder, name, text):
    """Runs one deck in folder; raises RuntimeError if ngspice fails or its operating point fell back."""
    (folder / f"{name}.sp").write_text(text)
    (folder / f"{name}.txt").unlink(missing_ok=True)
    sim = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=1800)
    log = sim.stdout + sim.stderr
    (folder / f"{name}.log").write_text(log)
    if sim.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", log, re.M):
        raise RuntimeError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    if dc.FALLBACK.search(log):
        raise RuntimeError(f"{name}: the operating point fell back to ngspice's transient start")
    return dc.figures(folder / f"{name}.txt")


def err_pct(model, tr):
    return abs(model - tr) / abs(tr) * 100


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    osdi = root / "build" / "model" / "hamic.osdi"
    table = root / "model" / f"params_{corner}.txt"
    try:
        source = root / "model" / "hamic.va"
        if not osdi.is_file() or osdi.stat().st_mtime < source.stat().st_mtime:
            raise RuntimeError(f"no {osdi.relative_to(root)} newer than model/hamic.va: "
                               "run `make model`")
        if not table.is_file():
            raise RuntimeError(f"no {table.relative_to(root)}: run `python3 model/params.py`")
        texts = decks(root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], osdi,
                      read_params(table))
        got = {name: run(folder, name, text) for name, text in texts.items()}
        band = {}
        for who in ("tr", "md"):
            data = wrdata.read(folder / f"{who}_ac_noise_ac.dat")
            band[who] = corners.band(data["frequency"], data["v(col)"])
    except (RuntimeError, ValueError, OSError) as err:
        print(f"model: {err}")
        return 1
    vn_tr, vn_md = got["tr_ac_noise"]["vn"] * 1e6, got["md_ac_noise"]["vn"] * 1e6
    (g_tr, hp_tr, lp_tr), (g_md, hp_md, lp_md) = band["tr"], band["md"]
    figures = [
        ("vn_tr_uvrms", vn_tr), ("vn_model_uvrms", vn_md), ("noise_err_pct", err_pct(vn_md, vn_tr)),
        ("gain_tr_db", g_tr), ("gain_model_db", g_md), ("gain_err_db", abs(g_md - g_tr)),
        ("fhp_tr_hz", hp_tr), ("fhp_model_hz", hp_md), ("fhp_err_pct", err_pct(hp_md, hp_tr)),
        ("flp_tr_khz", lp_tr * 1e-3), ("flp_model_khz", lp_md * 1e-3),
        ("flp_err_pct", err_pct(lp_md, lp_tr)),
    ]
    for code in ("1", "15"):
        i_tr, i_md = got["tr_dac"]["i" + code] * 1e9, got["md_dac"]["i" + code] * 1e9
        figures += [(f"idac{code}_tr_na", i_tr), (f"idac{code}_model_na", i_md),
                    (f"dac{code}_err_pct", err_pct(i_md, i_tr))]
    for name, value in figures:
        wrdata.emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
