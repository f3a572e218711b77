"""Tests of measure/cmrr.py on synthetic sweeps whose rejection ratios are known in closed form."""
import numpy as np
import pytest

from measure import cmrr

F = np.logspace(1, 5, 81)          # the benches' sweep: 10 Hz to 100 kHz, 20 points a decade
W = 2j * np.pi * F


def write(path, names, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    header = ["frequency"] + [n for n in names for _ in (0, 1)]
    rows = [" ".join(header)]
    for k, f in enumerate(F):
        fields = [f"{f:.12e}"] + [f"{v.real:.12e} {v.imag:.12e}" for v in (c[k] for c in columns)]
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


def test_ratio_of_a_flat_gain_over_a_rising_one():
    dm = 20 * np.ones_like(W)
    cm = 20 * W / (2 * np.pi * 1e3) * 10 ** (-70 / 20)      # 70 dB at 1 kHz, falling 20 dB a decade
    assert cmrr.ratio_db_at(F, dm, cm, 1e3) == pytest.approx(70, abs=1e-6)
    assert cmrr.ratio_db_at(F, dm, cm, 50.0) == pytest.approx(70 + 20 * np.log10(20), abs=1e-6)


def test_ratio_refuses_a_point_outside_the_sweep_and_zero_gain():
    with pytest.raises(ValueError):
        cmrr.ratio_db_at(F, np.ones_like(W), np.ones_like(W), 5.0)
    with pytest.raises(ValueError):
        cmrr.ratio_db_at(F, np.ones_like(W), np.zeros_like(W), 1e3)


def test_sweeps_on_other_points_are_refused():
    with pytest.raises(ValueError):
        cmrr.same_points(F, F * 1.01)
    with pytest.raises(ValueError):
        cmrr.same_points(F, F[:-1])


def test_pins_behind_electrodes_form_capacitive_dividers():
    # an ideal differential channel, gain a from mea and -a from ref, each pin a capacitor c_pin to
    # ground: behind electrode capacitors c_em and c_er each pin divides c_e / (c_e + c_pin)
    a, c_pin, c_em, c_er = 20.0, 12e-12, 1e-9, 100e-9
    dm = (a * np.ones_like(W), W * c_pin, 0 * W)
    cm = (0 * W, W * c_pin, W * c_pin)
    col = cmrr.behind_electrodes(dm, cm, 1 / (W * c_em), 1 / (W * c_er))
    expect = a * (c_em / (c_em + c_pin) - c_er / (c_er + c_pin))
    assert np.allclose(col, expect, rtol=1e-9)


def test_post_prints_cmrr_and_the_electrodes_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    a, c_pin, c_em, c_er = 20.0, 12e-12, 1e-9, 100e-9
    g_cm = 20 * W / (2 * np.pi * 1e3) * 10 ** (-80 / 20)
    # ngspice's i(V) of a pin's meter is minus the current into the pin
    write(tmp_path / "cmrr_dm.dat", ["v(col)", "i(vd)", "i(vr)"],
          [a * np.ones_like(W), -W * c_pin, 0 * W])
    sw = 1e-5 * F / 1e3                     # inn - inp: 0.021 % in the terms' units at 1 kHz
    write(tmp_path / "cmrr_cm.dat", ["v(col)", "i(vd)", "i(vr)", "i(vzm)", "i(vzr)",
                                     "v(xdut.xafe.xch.inn)", "v(xdut.xafe.xch.inp)"],
          [g_cm, -W * c_pin, -W * c_pin, W * c_em, W * c_er, 1 + 1j * sw, np.ones_like(W)])
    assert cmrr.main(["cmrr"]) == 0
    values = {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert values["cmrr_1khz_db"] == pytest.approx(80, abs=1e-3)
    assert values["cmrr_50hz_db"] == pytest.approx(80 + 20 * np.log10(20), abs=1e-3)
    conv = abs(c_em / (c_em + c_pin) - c_er / (c_er + c_pin))
    assert values["cmrr_el_50hz_db"] == pytest.approx(-20 * np.log10(conv), abs=0.05)
    assert values["cmrr_sw1k_pct"] == pytest.approx(100 * 21 * 1e-5, rel=1e-6)


def test_post_prints_psrr(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("ok\n")
    write(tmp_path / "psrr_dm.dat", ["v(col)"], [20 * np.ones_like(W)])
    write(tmp_path / "psrr_vdd.dat", ["v(col)"], [0.02 * np.ones_like(W)])
    assert cmrr.main(["psrr"]) == 0
    out = capsys.readouterr().out
    assert "psrr_50hz_db = 60" in out and "psrr_1khz_db = 60" in out


def test_post_refuses_a_fallen_back_run_and_a_missing_file(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Note: Transient op started\n")
    assert cmrr.main(["psrr"]) == 1
    assert " = " not in capsys.readouterr().out
    (tmp_path / "run.log").write_text("ok\n")
    with pytest.raises(FileNotFoundError):
        cmrr.main(["cmrr"])


def test_terms_split_a_known_common_mode_error():
    e, d_fhp, w_1k = 2e-3, 0.5, 4e-3
    z = -e + 1j * d_fhp / F + 1j * w_1k * F / 1e3
    dm = -20 * np.ones_like(W)
    got = cmrr.terms(F, dm, z * dm / 21)
    assert got == pytest.approx((e, d_fhp, w_1k), rel=1e-6)
