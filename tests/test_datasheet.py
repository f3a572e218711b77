"""Tests of the datasheet's readers (measure/runs.py) and of what measure/plots.py and
measure/datasheet.py compute from them, on small files written here."""
import struct

import gdstk
import numpy as np
import pytest

from measure import datasheet, plots, runs

VALUES = """row,where,value,unit,netlist
noise,tt,5.03,uVrms,schematic
gain,ss_cold,25.99,dB,extracted
dac_inl,tt sample 1,0.01,LSB,schematic
dac_inl,tt sample 2,0.03,LSB,schematic
"""


def write_raw(path, names, table, binary=True):
    """A rawfile as ngspice writes it (real vectors)."""
    head = ["Title: test", "Date: now", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    head += [f"\t{k}\t{n}\tvoltage" for k, n in enumerate(names)]
    head.append("Binary:" if binary else "Values:")
    data = ("\n".join(head) + "\n").encode()
    if binary:
        data += struct.pack(f"<{table.size}d", *table.ravel())
    path.write_bytes(data)


def test_values_parse(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    got = runs.read_values(tmp_path / "values.csv")
    assert got["noise"]["tt"] == 5.03
    assert got["dac_inl"] == {"tt sample 1": 0.01, "tt sample 2": 0.03}


def test_values_missing_and_bad(tmp_path):
    with pytest.raises(FileNotFoundError):
        runs.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nnoise,tt,n/a,uVrms,schematic\n")
    with pytest.raises(ValueError, match="not a number"):
        runs.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("a,b\n1,2\n")
    with pytest.raises(ValueError, match="values.csv"):
        runs.read_values(tmp_path / "values.csv")


def test_figures(tmp_path):
    (tmp_path / "run.log").write_text("Note: x\ngain_el_db = 24.39\ni_mea_pa = 2.9e+00\nvsupply 1.2\n")
    assert runs.figures(tmp_path / "run.log") == {"gain_el_db": 24.39, "i_mea_pa": 2.9}


def test_raw_reads_and_adds_parts(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise_m1_flicker", "onoise_m1_flicker"]
    table = np.array([[10.0, 1.0, 2.0, 3.0], [100.0, 4.0, 5.0, 6.0]])
    write_raw(tmp_path / "n.raw", names, table)
    d = runs.read_raw(tmp_path / "n.raw")
    assert np.allclose(d["frequency"], [10, 100])
    assert np.allclose(d["onoise_m1_flicker"], [5, 11])


def test_raw_truncated_or_ascii_fails(tmp_path):
    table = np.array([[10.0, 1.0], [100.0, 4.0]])
    write_raw(tmp_path / "n.raw", ["frequency", "inoise_spectrum"], table)
    (tmp_path / "cut.raw").write_bytes((tmp_path / "n.raw").read_bytes()[:-8])
    with pytest.raises(ValueError, match="bytes of data"):
        runs.read_raw(tmp_path / "cut.raw")
    write_raw(tmp_path / "a.raw", ["frequency", "inoise_spectrum"], table, binary=False)
    with pytest.raises(ValueError, match="ascii"):
        runs.read_raw(tmp_path / "a.raw")
    with pytest.raises(FileNotFoundError):
        runs.read_raw(tmp_path / "none.raw")


def test_run_names(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    with pytest.raises(ValueError, match="provenance"):
        runs.parse_run_option(str(spec))
    assert runs.parse_run_option(f"{spec}=signoff sim x at abc").name == "signoff sim x at abc"
    (tmp_path / "provenance.txt").write_text("command = signoff sim x\n")
    with pytest.raises(ValueError, match="no commit"):
        runs.parse_run_option(str(spec))
    (tmp_path / "provenance.txt").write_text("command = signoff sim x\ncommit = 1234567\n")
    assert runs.parse_run_option(str(spec)).name == "signoff sim x at 1234567"
    with pytest.raises(FileNotFoundError):
        runs.Run(tmp_path / "nowhere", "x")


def test_missing_bench_file_fails(tmp_path):
    (tmp_path / "ac" / "tt").mkdir(parents=True)
    run = runs.Run(tmp_path, "test run")
    with pytest.raises(FileNotFoundError, match="ac.dat"):
        plots.pick([run], "ac", "tt", "ac.dat")
    with pytest.raises(FileNotFoundError):
        plots.main(["--run", f"{tmp_path}=test run", "--out", str(tmp_path / "docs"), "--only", "ac_gain"])
    assert not (tmp_path / "docs" / "ac_gain.png").exists()


def test_density_split():
    f = np.array([10.0, 100.0])
    d = {"frequency": f, "inoise_spectrum": np.array([1.0, 1.0]), "onoise_spectrum": np.array([400.0, 400.0]),
         "onoise_n.xdut.xafe.xch.xota.xm1.m": np.array([300.0, 100.0]),
         "onoise_n.xdut.xafe.xch.xota.xm1.m_flicker": np.array([200.0, 20.0]),
         "onoise_n.xdut.xafe.xch.xota.xm1.m_igig": np.array([50.0, 50.0]),
         "onoise_n.xdut.xafe.xch.xprx.xm2.m": np.array([100.0, 300.0])}
    _, total, split = plots.density_split(d)
    assert np.allclose(total, [1, 1])
    assert np.allclose(split["OTA flicker"] ** 2, [0.5, 0.05])
    assert np.allclose(split["OTA gate current"] ** 2, [0.125, 0.125])
    assert np.allclose(split["OTA thermal"] ** 2, [0.125, 0.075])
    assert np.allclose(split["pseudo-resistors"] ** 2, [0.25, 0.75])


def test_input_capacitance():
    cin, cb, cs = 202e-12, 1e-9, 200e-12
    gb, gs = 20 * np.log10(20 * cb / (cb + cin)), 20 * np.log10(20 * cs / (cs + cin))
    assert datasheet.input_capacitance(gb, gs, cb, cs) == pytest.approx(cin, rel=1e-9)
    with pytest.raises(ValueError):
        datasheet.input_capacitance(20.0, 21.0, cb, cs)


def test_row_cells(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    for folder in ("noise/tt", "noise/ss_cold", "inl/tt_sample_1"):
        (tmp_path / folder).mkdir(parents=True)
    run = runs.Run(tmp_path, "r")
    values = run.values()
    noise = {"name": "noise", "figure": "noise.vn_uvrms", "max": 8}
    assert datasheet.cell(noise, "tt", run, values, []) == "5.03: met"
    assert datasheet.cell(noise, "ss_cold", run, values, []) == "no value"
    assert datasheet.cell(noise, "ss_cold", run, values, ["hamic:spec:noise"]) == "no value, pending"
    assert datasheet.cell(noise, "ff_hot", run, values, []) == "not in this run"
    inl = {"name": "dac_inl", "figure": "inl.inl_lsb", "max": 0.02, "samples": 20}
    assert datasheet.cell(inl, "tt", run, values, []) == "0.03 worst; 0.01 to 0.03 (2 samples): missed"
    assert datasheet.cell(inl, "ss_cold", run, values, []) == ""


def test_png_source(tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(2, 2))
    ax.plot([0, 1])
    fig.savefig(tmp_path / "p.png", dpi=50, metadata={"Source": "signoff run x at abc"})
    plt.close(fig)
    assert datasheet.png_source(tmp_path / "p.png") == "signoff run x at abc"
    (tmp_path / "q.txt").write_text("no png")
    with pytest.raises(ValueError):
        datasheet.png_source(tmp_path / "q.txt")


def test_gds_area(tmp_path):
    lib = gdstk.Library()
    top = lib.new_cell("leaf")
    top.add(gdstk.rectangle((0, 0), (12.5, 4)))
    lib.write_gds(tmp_path / "leaf.gds")
    assert runs.gds_area(tmp_path / "leaf.gds") == ("leaf", pytest.approx(12.5), pytest.approx(4.0))
    with pytest.raises(FileNotFoundError):
        runs.gds_area(tmp_path / "none.gds")


def test_cc_levels():
    t = np.linspace(0, 40e-3, 40001)
    code = np.select([t < 10e-3, t < 20e-3, t < 25e-3, t < 30e-3], [0.0, 1.0, 2.0, 15.0], 0.0)
    d = {"time": t, "v(code)": code, "v(xdut.vref)": np.full_like(t, 0.5),
         "v(cell)": -0.07 + 1.8e-3 * np.minimum(code, 2),
         "v(xdut.xafe.out)": 0.5 - 36e-3 * np.minimum(code, 2) - 0.3 * (code == 15)}
    m = datasheet.cc_levels(d)
    assert m["cell1"] == pytest.approx(1.8, rel=1e-3)
    assert m["cell2"] == pytest.approx(1.8, rel=1e-3)
    assert m["out1"] == pytest.approx(-36.0, rel=1e-3)
    assert m["out15"] == pytest.approx(-372.0, rel=1e-3)
    d["v(code)"] = np.minimum(code, 2)
    with pytest.raises(ValueError, match="codes 1, 2, 15"):
        datasheet.cc_levels(d)


def test_power_section_reads_the_split(tmp_path):
    run = runs.Run(tmp_path, "r")
    folder = tmp_path / "power_split" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        "p_total_uw = 14.6\np_bias_uw = 0.9\np_ota_uw = 12.99\np_pr_uw = 0.053\np_dac_uw = 0.06\n"
        "p_switches_uw = 0.00012\np_iref_uw = 0.6\n")
    (tmp_path / "power_split" / "ff_hot").mkdir()
    (tmp_path / "power_split" / "ff_hot" / "command.log").write_text("p_total_uw = 20\n")
    lines = datasheet.power_section(run, {"power": {"tt": 14.61}}, "signoff/hamic.toml")
    tt = next(line for line in lines if line.startswith("| tt |"))
    assert "| 14.61 | 14.6 | 12.99 | 0.9 | 0.053 | 0.06 | 0.00012 | 0.6 |" in tt
    cold = next(line for line in lines if line.startswith("| ss_cold |"))
    assert "row at tt only | not in this run" in cold
    hot = next(line for line in lines if line.startswith("| ff_hot |"))
    assert "no value (the bench printed p_total_uw)" in hot


def test_plots_leave_out_a_curve_only_when_its_bench_rows_are_all_pending(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[spec]]\nname = "a"\nfigure = "modes.x"\nmax = 1\n'
                      '[[spec]]\nname = "b"\nfigure = "modes.y"\nmax = 1\n')
    assert plots.bench_rows_pending(str(config), "modes", ["hamic:spec:a", "hamic:spec:b"]) == ["a", "b"]
    assert plots.bench_rows_pending(str(config), "modes", ["hamic:spec:a"]) == []
    assert plots.bench_rows_pending(str(config), "ac", ["hamic:spec:a", "hamic:spec:b"]) == []
