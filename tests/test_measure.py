"""Tests of the measurement code on synthetic data whose answers are known in closed form."""
import numpy as np
import pytest

from measure import corners, dc, inl, loop, noise_split, segments, steps, wrdata


def schedule(levels, first=1e-3, half=1e-3, ramp=10e-9):
    """A piecewise-constant code: 0 until `first`, then each level for `half`."""
    t, c = [0.0], [0.0]
    now, prev = first, 0.0
    for lvl in levels:
        t += [now, now + ramp]
        c += [prev, float(lvl)]
        prev, now = float(lvl), now + half
    t.append(now)
    c.append(prev)
    return np.array(t), np.array(c)


def sample(tk, ck, rng, n=20000):
    """Resample the code on a non-uniform grid, as a simulator's time points."""
    grid = np.sort(np.concatenate((np.linspace(tk[0], tk[-1], n), rng.uniform(tk[0], tk[-1], n // 4), tk)))
    return grid, np.interp(grid, tk, ck)


def highpass(t, x, tau):
    """First-order high-pass (time constant tau) of x on the grid t, exact for piecewise-linear input."""
    y = np.zeros_like(x)
    for k in range(1, len(t)):
        a = np.exp(-(t[k] - t[k - 1]) / tau)
        if t[k] == t[k - 1]:
            y[k] = y[k - 1] + x[k] - x[k - 1]
        else:
            y[k] = a * y[k - 1] + (x[k] - x[k - 1]) * (1 - a) * tau / (t[k] - t[k - 1])
    return y


def test_step_ratio_with_droop_and_noise():
    rng = np.random.default_rng(7)
    tk, ck = schedule([15, 0] * 3 + [1, 0] * 3)
    t, code = sample(tk, ck, rng)
    gain_per_unit = 4e-3
    v = 0.5 + highpass(t, gain_per_unit * code, tau=0.08) + rng.normal(0, 50e-6, len(t))
    r, hi, lo = steps.ratio(t, code, v)
    assert r == pytest.approx(15, rel=0.01)
    assert hi == pytest.approx(15 * gain_per_unit, rel=0.02)
    assert lo == pytest.approx(gain_per_unit, rel=0.03)


def test_step_ratio_sees_a_wrong_unit():
    rng = np.random.default_rng(3)
    tk, ck = schedule([15, 0] * 2 + [1, 0] * 2)
    t, code = sample(tk, ck, rng)
    # the unit for code 1 is 10 % weak: the ratio must come out near 15 / 0.9
    v = np.where(code > 1.5, 4e-3 * code, 3.6e-3 * code)
    r, _, _ = steps.ratio(t, code, v)
    assert r == pytest.approx(15 / 0.9, rel=0.005)


def test_steps_need_both_sizes():
    tk, ck = schedule([15, 0, 15, 0])
    with pytest.raises(ValueError):
        steps.ratio(tk, ck, ck)


def test_edges_on_a_flat_code_are_none_and_ratio_raises():
    t = np.linspace(0, 1e-2, 100)
    assert segments.edges(t, np.zeros_like(t)) == []
    with pytest.raises(ValueError):
        steps.ratio(t, np.zeros_like(t), np.zeros_like(t))


def test_mean_over_outside_the_waveform_raises():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        segments.mean_over(t, t, 0.5, 1.5)


def bandpass(f, gain, f_hp, f_lp):
    s = 1j * f
    return gain * (s / f_hp) / (1 + s / f_hp) / (1 + s / f_lp)


def test_band_corners_of_a_known_bandpass():
    f = np.logspace(-2, 7, 361)
    g, hp, lp = corners.band(f, bandpass(f, 20.0, 2.0, 50e3))
    assert g == pytest.approx(20 * np.log10(20.0), abs=0.01)
    assert hp == pytest.approx(2.0, rel=0.01)
    assert lp == pytest.approx(50e3, rel=0.01)


def test_band_corners_from_magnitude_only():
    f = np.logspace(-1, 6, 200)
    h = np.abs(bandpass(f, 10.0, 5.0, 20e3))
    g, hp, lp = corners.band(f, h)
    assert (hp, lp) == (pytest.approx(5.0, rel=0.01), pytest.approx(20e3, rel=0.01))


def test_band_corner_outside_the_sweep_raises():
    f = np.logspace(1, 4, 50)  # 10 Hz to 10 kHz: the 50 kHz corner is not in it
    with pytest.raises(ValueError):
        corners.band(f, bandpass(f, 20.0, 0.5, 50e3))


def test_band_rejects_malformed_input():
    with pytest.raises(ValueError):
        corners.band([1, 2], [1, 1])
    with pytest.raises(ValueError):
        corners.band(np.array([10.0, 1e3, 100.0, 1e5]), np.ones(4))
    with pytest.raises(ValueError):
        corners.band(np.logspace(0, 5, 10), np.zeros(10))


def dac_transient(currents, seg=50e-6, ramp=10e-9, rng=None):
    t, c, i = [0.0], [0.0], [currents[0]]
    for k in range(1, len(currents)):
        t += [k * seg, k * seg + ramp]
        c += [k - 1, k]
        i += [currents[k - 1], currents[k]]
    t.append(len(currents) * seg)
    c.append(len(currents) - 1)
    i.append(currents[-1])
    tt, cc = np.array(t), np.array(c)
    grid = np.sort(np.concatenate((np.linspace(0, tt[-1], 8000), tt)))
    ii = np.interp(grid, tt, np.array(i))
    if rng is not None:
        ii = ii + rng.normal(0, 1e-12, len(grid))
    return grid, np.interp(grid, tt, cc), ii


def test_inl_of_a_known_bow():
    k = np.arange(16)
    bow = 0.3 * np.sin(np.pi * k / 15)  # endpoint fit keeps it: INL max 0.3 LSB
    currents = -2e-9 * (k + bow) - 5e-12  # sign and offset must not matter
    t, code, i = dac_transient(currents, rng=np.random.default_rng(1))
    table = inl.levels(t, code, i)
    got, dnl, lsb = inl.inl_dnl([table[float(c)] for c in range(16)])
    assert np.max(np.abs(got)) == pytest.approx(0.3, abs=0.01)
    assert abs(lsb) == pytest.approx(2e-9, rel=0.01)
    assert dnl[0] == 0


def test_inl_rejects_no_span_and_short_input():
    with pytest.raises(ValueError):
        inl.inl_dnl([1.0, 1.0, 1.0])
    with pytest.raises(ValueError):
        inl.inl_dnl([1.0, 2.0])


def test_inl_rejects_a_code_held_twice():
    tk, ck = schedule([1, 0, 1], first=50e-6, half=50e-6)
    with pytest.raises(ValueError):
        inl.levels(tk, ck, 2e-9 * ck)


def two_pole_probe(f, a0=1000.0, p1=10.0, p2=3e5, ro=1e6, rl=3e5):
    """Probe readings for a transconductor loop a(f) = gm beta with output resistance ro and load rl,
    whose true loop gain is a (ro || rl): returns v(oo), v(out) for voltage injection and i(Vi) for
    current injection, from the closed-form node equations."""
    s = 1j * f
    par = ro * rl / (ro + rl)
    a = a0 / par / ((1 + s / p1) * (1 + s / p2))
    g = 1 / ro + 1 / rl
    vx = (1 / ro) / (a + g)
    vy = vx - 1
    v = 1 / (a + g)
    iy = v * (1 / ro + a)
    return vy, vx, iy, a * par


def test_loop_gain_recovers_the_true_loop():
    f = np.logspace(0, 8, 400)
    v_oo, v_out, i_vi, truth = two_pole_probe(f)
    got = loop.loop_gain(v_oo, v_out, i_vi)
    assert np.allclose(got, truth, rtol=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    f = np.logspace(0, 8, 800)
    a0, p1, p2 = 1000.0, 10.0, 3e5
    _, _, _, t = two_pole_probe(f, a0=a0, p1=p1, p2=p2)
    pm, fu = loop.phase_margin(f, t)
    # |T| = 1 where (1 + x / p1^2)(1 + x / p2^2) = a0^2, x = f^2: the positive root of a quadratic
    x = max(np.roots([1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2]).real)
    fu_exact = float(np.sqrt(x))
    pm_exact = 180 - np.degrees(np.arctan(fu_exact / p1) + np.arctan(fu_exact / p2))
    assert fu == pytest.approx(fu_exact, rel=0.01)
    assert pm == pytest.approx(pm_exact, abs=0.3)


def test_phase_margin_needs_a_crossing():
    f = np.logspace(0, 3, 50)
    with pytest.raises(ValueError):
        loop.phase_margin(f, 0.5 / (1 + 1j * f))
    with pytest.raises(ValueError):
        loop.phase_margin(f, 100 / (1 + 1j * f / 1e6))


def test_wrdata_reads_real_and_complex(tmp_path):
    p = tmp_path / "a.dat"
    p.write_text(" frequency v(col) v(col) i(Vi)\n 1 2 3 4\n 10 5 6 7\n")
    d = wrdata.read(str(p))
    assert d["frequency"].tolist() == [1, 10]
    assert d["v(col)"].tolist() == [2 + 3j, 5 + 6j]
    assert d["i(vi)"].tolist() == [4, 7]


@pytest.mark.parametrize("text", [
    "",
    " time v(col)\n",
    " time v(col)\n 1 2 3\n",
    " time v(col)\n 1 x\n",
    " time v(col)\n 1 nan\n",
    " time\n 1\n",
])
def test_wrdata_rejects_malformed_files(tmp_path, text):
    p = tmp_path / "bad.dat"
    p.write_text(text)
    with pytest.raises(ValueError):
        wrdata.read(str(p))


def test_emit_refuses_a_non_finite_figure(capsys):
    wrdata.emit("gain_db", 26.0)
    assert capsys.readouterr().out == "gain_db = 26\n"
    with pytest.raises(ValueError):
        wrdata.emit("gain_db", float("nan"))


NOISE_PRINT = """inoise_total = 4.0e-11
onoise_total = 1.6e-8
onoise_total_n.xdut.xafe.xch.xota.xm1.nsg13_lv_pmos = 1.0e-8
onoise_total_n.xdut.xafe.xch.xota.xm1.nsg13_lv_pmos_flicker = 6.0e-9
onoise_total_n.xdut.xafe.xch.xota.xm1.nsg13_lv_pmos_idid = 3.0e-9
onoise_total_n.xdut.xafe.xch.xota.xm1.nsg13_lv_pmos_igig = 1.0e-9
onoise_total_n.xdut.xafe.xch.xprx.xm1.nsg13_lv_pmos = 4.0e-9
onoise_total_n.xdut.xafe.xch.xsmea.xm1.nsg13_lv_nmos = 2.0e-9
onoise_total_rs = 0
"""


def test_noise_split_shares_the_total_by_power():
    inoise, onoise, parts = noise_split.parse(NOISE_PRINT)
    shares = noise_split.split(inoise, onoise, parts)
    total = 1e6 * 4.0e-11 ** 0.5
    assert shares["OTA flicker"] == pytest.approx(total * (6 / 16) ** 0.5)
    assert shares["OTA thermal"] == pytest.approx(total * (3 / 16) ** 0.5)
    assert shares["OTA gate current"] == pytest.approx(total * (1 / 16) ** 0.5)
    assert shares["pseudo-resistors"] == pytest.approx(total * (4 / 16) ** 0.5)
    assert shares["switches"] == pytest.approx(total * (2 / 16) ** 0.5)
    assert sum(v ** 2 for v in shares.values()) == pytest.approx(total ** 2)


def test_noise_split_needs_the_device_lines():
    with pytest.raises(ValueError):
        noise_split.parse("inoise_total = 1\nonoise_total = 2\n")
    with pytest.raises(ValueError):
        noise_split.parse("onoise_total_x = 1\n")


def test_table_reads_nominal_and_mismatch_lines(tmp_path):
    from measure import table
    out = tmp_path / "step.txt"
    out.write_text("step tt: ratio=14.962, step_low_mv=-4.0711\n"
                   "step tt mismatch: ratio=14.842..15.195(sigma 0.102), step_low_mv=-4.34..-3.99(sigma 0.09)\n"
                   "row step_ratio, met on the schematic: 14.9623 at tt\n"
                   "step ff_hot: ratio=7.1\n")
    nominal, sampled = table.figures([out])
    assert nominal == {"step": {"ratio": 14.962, "step_low_mv": -4.0711}}
    assert sampled["step"]["ratio"] == (14.842, 15.195, 0.102)


def test_corners_post_prints_the_gain_without_a_missing_corner(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    f = np.logspace(-2, 7, 200)
    h = 10 ** (11.7 / 20) * np.ones_like(f) * (1j * f / 0.5) / (1 + 1j * f / 0.5)
    path = tmp_path / "ac.dat"
    rows = ["frequency v(col) v(col)"] + [f"{a:.9e} {b.real:.9e} {b.imag:.9e}" for a, b in zip(f, h)]
    path.write_text("\n".join(rows) + "\n")
    assert corners.main([str(path)]) == 0
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(values["gain_db"]) == pytest.approx(11.7, abs=0.01)
    assert float(values["fhp_hz"]) == pytest.approx(0.5, rel=0.05)
    assert "flp_khz" not in values
    assert "flp_khz not measured: no low-pass corner" in out


def test_well_judge_reads_figures_and_flags_a_shift():
    from measure import well
    text = "x_shift_mv = 44.7\ny_shift_mv = 120.5\nout_shift_mv = 7.6\njunction_pa = 0.51\n"
    got, failed = well.judge(text)
    assert got["junction_pa"] == pytest.approx(0.51)
    assert failed == ["y_shift_mv"]
    with pytest.raises(ValueError):
        well.judge("x_shift_mv = 1\ny_shift_mv = 1\nout_shift_mv = nan\njunction_pa = 0.5\n")
    with pytest.raises(ValueError):
        well.judge("x_shift_mv = 1\n")


def test_well_adds_one_junction_per_well():
    from measure import well
    cell = (".subckt hamic_pr a b vbpr vdd vss\nXM1 m2 vg1 m1 m1 p\nXM2 m3 vg2 m2 m2 p\n"
            "XM3 b vg3 m3 m3 p\n.ends hamic_pr\n")
    out = well.with_wells(cell)
    assert out.count("ddnwpsub") == 3 and out.index("XDW3") < out.index(".ends hamic_pr")
    with pytest.raises(ValueError):
        well.with_wells(cell.replace(" m3 m3 ", " m4 m4 "))


FALLBACK_LOG = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
                "Note: Transient op started\nNote: Transient op finished successfully\n")


def test_dc_guard_prints_the_figures_of_a_clean_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n")
    (tmp_path / "op.txt").write_text("x_shift_mv = 35.4\nsink_margin_mv = -22.3\n")
    assert dc.main(["op.txt"]) == 0
    out = capsys.readouterr().out
    assert "x_shift_mv = 35.4" in out and "sink_margin_mv = -22.3" in out


def test_dc_guard_prints_nothing_after_the_transient_fallback(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(FALLBACK_LOG)
    (tmp_path / "op.txt").write_text("x_shift_mv = 291.1\n")
    assert dc.main(["op.txt"]) == 1
    out = capsys.readouterr().out
    assert "x_shift_mv" not in out and "transient start" in out


def test_dc_guard_fails_without_a_log_or_on_a_bad_line(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "op.txt").write_text("x_shift_mv = 1\n")
    with pytest.raises(FileNotFoundError):
        dc.main(["op.txt"])
    (tmp_path / "run.log").write_text("ok\n")
    (tmp_path / "op.txt").write_text("x_shift_mv = 1\ngate currents, pA: 3\n")
    with pytest.raises(ValueError):
        dc.main(["op.txt"])
    (tmp_path / "op.txt").write_text("x_shift_mv = nan\n")
    with pytest.raises(ValueError):
        dc.main(["op.txt"])


def test_small_signal_posts_refuse_a_fallen_back_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(FALLBACK_LOG)
    assert corners.main(["ac.dat"]) == 1
    assert loop.main([]) == 1
    assert noise_split.main([]) == 1
    out = capsys.readouterr().out
    assert " = " not in out


def test_electrode_noise_takes_out_the_electrodes_own_share():
    from measure import electrode
    # output powers: the channel 3, the electrode's two resistors 1 in all; input-referred total 4e-12
    parts = {"r.xdut.xafe.xch.xota.xm1a": 3.0, "r.xmea.rs": 0.75, "r.xmea.rct": 0.25}
    vn, vel = electrode.channel_only(4e-12, 4.0, parts, "xmea")
    assert vn == pytest.approx(1e6 * (3e-12) ** 0.5)
    assert vel == pytest.approx(1.0)
    with pytest.raises(ValueError):
        electrode.channel_only(4e-12, 4.0, {"r.xdut.xafe.xch.xota.xm1a": 4.0}, "xmea")


def test_results_table_shows_corners_samples_and_missing_values(tmp_path):
    from measure import results
    limits = tmp_path / "l.toml"
    limits.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 25\nmax = 27\nunit = "dB"\n'
                      '[[spec]]\nname = "inl"\nfigure = "inl.inl_lsb"\nmax = 0.5\nsamples = 20\n')
    config = tmp_path / "c.toml"
    config.write_text(f'include = "{limits}"\n[[spec]]\nname = "p"\nfigure = "power.p_uw"\nmax = 20\n'
                      'corners = ["tt"]\n[[spec]]\nname = "r"\nfigure = "ac.fhp_hz"\nmax = 10\n'
                      'at = {vdd = [1.08, 1.32]}\n')
    values = tmp_path / "v.csv"
    values.write_text("row,where,value,unit,netlist\ngain,tt,25.99,dB,extracted\ngain,ff_hot,25.5,dB,extracted\n"
                      "inl,tt sample 1,0.01,LSB,schematic\ninl,tt sample 2,0.03,LSB,schematic\n"
                      "r,ss_hot vdd=1.08,8.5,Hz,extracted\nr,ss_hot vdd=1.32,9.1,Hz,extracted\n")
    text = results.table(str(config), str(values)).splitlines()
    assert text[0] == "| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | netlist |"
    assert text[2] == "| gain | 25 to 27 dB | 25.99 | no value | no value | no value | 25.5 | extracted |"
    assert text[3] == "| inl | <= 0.5 | 0.01 to 0.03 (2) |  |  |  |  | schematic |"
    assert text[4] == "| p | <= 20 | no value |  |  |  |  | none |"
    assert text[5] == "| r | <= 10 | no value | no value | 8.5 to 9.1 (2) | no value | no value | extracted |"


# ---- power_split: the copy of hamic_afe with each block's vdd pin behind a 0 V source ----

def test_power_split_meters_every_vdd_pin_of_the_channel():
    from pathlib import Path
    from measure import power_split
    text = Path("spice/hamic_afe.spice").read_text()
    split, metered = power_split.split_afe(text)
    # every instance of hamic_afe_open with a vdd pin is metered, and no vdd pin is left on the net
    body = split[split.index(".subckt hamic_afe_open"):split.index(".ends hamic_afe_open")]
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX":
            assert "vdd" not in fields[1:-1], line
    assert {"xota", "xbias", "xdac", "xprx", "xpry", "xsmea"} <= set(metered)
    for inst in metered:
        assert f"Vp_{inst} vdd vdd_{inst} 0" in split
    # the rest of the file (hamic_afe, which instantiates hamic_afe_open) is untouched
    assert split[split.index(".subckt hamic_afe "):] == text[text.index(".subckt hamic_afe "):] + (
        "" if text.endswith("\n") else "\n")


def test_power_split_refuses_an_unknown_block_and_a_lost_one():
    import pytest
    from measure import power_split
    afe = (".subckt hamic_afe_open vdd vss\nXota a b vdd vss hamic_ota\nXbias c vdd vss hamic_bias\n"
           "Xdac d vdd vss hamic_dac\nXprx e vdd vss hamic_pr\n{extra}.ends hamic_afe_open\n")
    power_split.split_afe(afe.format(extra=""))
    with pytest.raises(ValueError, match="hamic_ldo"):
        power_split.split_afe(afe.format(extra="Xldo f vdd vss hamic_ldo\n"))
    with pytest.raises(ValueError, match="lost a block"):
        power_split.split_afe(afe.format(extra="").replace("Xota a b vdd vss hamic_ota\n", ""))


def test_power_split_figures_add_up_and_refuse_a_missing_line():
    import pytest
    from measure import power_split
    metered = {"xota": "hamic_ota", "xbias": "hamic_bias", "xdac": "hamic_dac", "xprx": "hamic_pr",
               "xsmea": "hamic_tgt"}
    raw = ("total = -1.0e-05\nvdd = 1.2\nxota = 8e-06\nxbias = 1e-06\nxdac = 5e-08\nxprx = 4e-08\n"
           "xsmea = 1e-10\n")
    got = power_split.figures(raw, metered)
    assert got["p_total_uw"] == pytest.approx(12.0)
    assert got["p_ota_uw"] == pytest.approx(9.6)
    assert got["i_ota_ua"] == pytest.approx(8.0)
    assert got["p_iref_uw"] == pytest.approx(12.0 - 1.2 * (8 + 1 + 0.05 + 0.04 + 0.0001))
    with pytest.raises(ValueError, match="xdac"):
        power_split.figures(raw.replace("xdac = 5e-08\n", ""), metered)
    with pytest.raises(ValueError, match="not a figure line"):
        power_split.figures(raw + "garbage\n", metered)


def test_power_split_takes_the_power_decks_window():
    import pytest
    from pathlib import Path
    from measure import power_split
    tran, t1, t2 = power_split.power_window(Path("bench/power.sp").read_text())
    text, metered = power_split.deck(Path.cwd(), "header.spice", "cells.spice")
    assert f"\n{tran}\n" in text
    assert text.count(f"from={t1} to={t2}") == 2 + len(metered)
    # the copy of hamic_afe is in the deck and no include of the set-up is left
    assert "Vp_xota vdd vdd_xota 0" in text and ".include bench/" not in text
    with pytest.raises(ValueError, match="bench/power.sp"):
        power_split.power_window("tran 1u 300u\nmeas tran idd avg i(Vdd)\n")


def test_setup_inline_replaces_skips_and_refuses(tmp_path):
    import pytest
    from measure.setup import inline
    (tmp_path / "bench").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "bench" / "fixtures.sp").write_text("* fixtures\n")
    (tmp_path / "spice" / "hamic_afe.spice").write_text("* channel\n")
    (tmp_path / "bench" / "s.sp").write_text(".include bench/fixtures.sp\n.include spice/hamic_afe.spice\n")
    assert inline(tmp_path, "bench/s.sp") == "* fixtures\n\n* channel\n\n"
    assert inline(tmp_path, "bench/s.sp", skip=("spice/hamic_afe.spice",)) == "* fixtures\n\n\n"
    assert "* other\n" in inline(tmp_path, "bench/s.sp", texts={"spice/hamic_afe.spice": "* other\n"})
    (tmp_path / "bench" / "t.sp").write_text(".include bench/other.sp\n")
    with pytest.raises(ValueError, match="does not inline"):
        inline(tmp_path, "bench/t.sp")
