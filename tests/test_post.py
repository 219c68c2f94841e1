import numpy as np
import pytest

from measure import MeasureError, ac, post, rawfile
from signals import outputs, write_raw


def prbs_raw(folder, swing=0.5, **sides):
    time, outp, outn = outputs(swing=swing, **sides)
    current = np.full(time.shape, -0.08)
    supply = np.full(time.shape, 2.5)
    names = ["time", "v(outp)", "v(outn)", "v(vcc)", "i(vcc)",
             "i(@q.a[ic])", "v(ca)", "v(ea)"]
    ic = np.where(outp > 2.0, 2e-3, 1e-5)
    write_raw(folder / "prbs.raw", names,
              [time, outp, outn, supply, current, ic, outp, outp - 1.2])
    probes = folder / "probes.txt"
    probes.write_text("npn qa i(@q.a[ic]) v(ca) v(ea) v(ca) 1\nmos ma v(ca) v(ea) 0 0\n")
    return probes


def figures(text):
    values = {}
    for line in text.splitlines():
        if "=" in line and not line.startswith("*"):
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


def test_prbs_figures(tmp_path, capsys):
    probes = prbs_raw(tmp_path)
    status = post.main(["prbs", "--dir", str(tmp_path), "--probes", str(probes)])
    values = figures(capsys.readouterr().out)
    assert status == 0
    assert values["bit_errors"] == 0
    assert values["swing_vpp"] == pytest.approx(0.5, rel=1e-3)
    assert values["rise_ps"] == pytest.approx(12.0, abs=0.3)
    assert values["power_mw"] == pytest.approx(200.0, rel=1e-3)
    # conducting only while outp is high, at 2.25 V - 1.05 V
    assert values["vce_max_v"] == pytest.approx(1.2, abs=1e-3)
    assert values["eye_width_ps"] == pytest.approx(40.0, abs=0.6)
    assert values["eye_height_v"] == pytest.approx(1.0, abs=1e-3)
    assert values["eye_height_pct"] == pytest.approx(100.0, abs=0.1)
    assert values["side_crossing_pct"] == pytest.approx(50.0, abs=1.0)
    assert values["side_dj_ps"] < 0.3


def test_missing_raw_fails_with_no_figure(tmp_path, capsys):
    status = post.main(["prbs", "--dir", str(tmp_path)])
    captured = capsys.readouterr()
    assert status != 0
    assert "=" not in captured.out
    assert "prbs.raw" in captured.err


def test_missing_probe_list_drops_only_that_figure(tmp_path, capsys):
    prbs_raw(tmp_path)
    status = post.main(["prbs", "--dir", str(tmp_path), "--probes", str(tmp_path / "none")])
    captured = capsys.readouterr()
    values = figures(captured.out)
    assert status != 0
    assert "vce_max_v" not in values
    assert "swing_vpp" in values
    assert "probe list" in captured.err


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "prbs.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 10\n"
                                        b"Variables:\n\t0\ttime\ttime\n\t1\tv(outp)\tvoltage\n"
                                        b"Binary:\n\x00\x01")
    with pytest.raises(MeasureError, match="cut short"):
        rawfile.read(tmp_path / "prbs.raw")
    (tmp_path / "empty.raw").write_bytes(b"nothing here\n")
    with pytest.raises(MeasureError):
        rawfile.read(tmp_path / "empty.raw")


def test_missing_vector_is_named(tmp_path):
    write_raw(tmp_path / "x.raw", ["time", "v(a)"], [np.arange(3.0), np.zeros(3)])
    vectors = rawfile.read(tmp_path / "x.raw")
    with pytest.raises(MeasureError, match="v\\(outp\\)"):
        rawfile.vector(vectors, "v(outp)")


def test_one_pole_bandwidth():
    frequency = np.logspace(7, 11, 400)
    gain = 4.0 / (1 + 1j * frequency / 15e9)
    assert ac.bandwidth(frequency, gain) / 1e9 == pytest.approx(15.0, rel=0.01)
    # twice the pole, twice the bandwidth
    gain = 4.0 / (1 + 1j * frequency / 30e9)
    assert ac.bandwidth(frequency, gain) / 1e9 == pytest.approx(30.0, rel=0.01)


def test_bandwidth_needs_a_corner():
    frequency = np.logspace(7, 9, 50)
    with pytest.raises(MeasureError):
        ac.bandwidth(frequency, np.ones(50))


def test_return_loss_takes_the_worst_point_below_the_stop():
    frequency = np.array([1e7, 1e9, 1e10, 2e10])
    reflection = np.array([0.1, 0.2, 0.05, 0.9])
    assert ac.return_loss(frequency, reflection, 12.5e9) == pytest.approx(13.98, abs=0.01)
    assert ac.return_loss(frequency[::-1][1:][::-1], reflection[:3], 12.5e9) == \
        pytest.approx(13.98, abs=0.01)


def test_small_signal_post(tmp_path, capsys):
    frequency = np.logspace(7, 11, 200)
    gain = 4.0 / (1 + 1j * frequency / 20e9)
    # a matched input reflects nothing: each pin sits at half its source
    write_raw(tmp_path / "ac_diff.raw", ["frequency", "v(outp)", "v(outn)", "v(sp)", "v(sn)"],
              [frequency, gain / 2, -gain / 2, np.full(200, 0.25), np.full(200, -0.25)],
              complex_values=True)
    for side, value in (("p", 0.5 * 1.2), ("n", 0.5)):
        write_raw(tmp_path / f"ac_{side}.raw", ["frequency", "v(sp)", "v(sn)"],
                  [frequency, np.full(200, value), np.full(200, value)], complex_values=True)
    status = post.main(["ac", "--dir", str(tmp_path)])
    values = figures(capsys.readouterr().out)
    assert status == 0
    assert values["bw_ghz"] == pytest.approx(20.0, rel=0.01)
    # the p side reflects 0.2, so 14 dB
    assert values["rl_db"] == pytest.approx(13.98, abs=0.05)


def test_stress_takes_the_largest_pair_in_any_order(tmp_path, capsys):
    time = np.arange(4.0)
    write_raw(tmp_path / "a.raw", ["time", "v(d)", "v(g)", "v(s)"],
              [time, np.array([0, 1.0, 1.4, 0.2]), np.full(4, 0.5), np.full(4, 0.1)])
    write_raw(tmp_path / "b.raw", ["time", "v(d)", "v(g)", "v(s)"],
              [time, np.full(4, 0.3), np.full(4, 0.2), np.full(4, 0.0)])
    probes = tmp_path / "probes.txt"
    probes.write_text("npn q v(d) v(d) v(s) v(d) 1\nmos m1 v(d) v(g) v(s) 0\nmos m2 v(g) v(d) 0 v(s)\n")
    for order in (["a.raw", "b.raw"], ["b.raw", "a.raw"]):
        status = post.main(["stress", *order, "--dir", str(tmp_path), "--probes", str(probes)])
        values = figures(capsys.readouterr().out)
        assert status == 0
        # drain at 1.4 V against the grounded bulk
        assert values["mos_max_v"] == pytest.approx(1.4)


def test_stress_without_mos_fails(tmp_path, capsys):
    write_raw(tmp_path / "a.raw", ["time", "v(d)"], [np.arange(3.0), np.zeros(3)])
    probes = tmp_path / "probes.txt"
    probes.write_text("npn q i(x) v(d) v(d) v(d) 1\n")
    status = post.main(["stress", "a.raw", "--dir", str(tmp_path), "--probes", str(probes)])
    assert status != 0
    assert "mos_max_v" not in capsys.readouterr().out


@pytest.mark.parametrize("swing_p, swing_n", [(0.5, 0.4), (0.4, 0.5)])
def test_swing_takes_the_smaller_side(tmp_path, capsys, swing_p, swing_n):
    probes = prbs_raw(tmp_path, swing=swing_p, swing_n=swing_n)
    post.main(["prbs", "--dir", str(tmp_path), "--probes", str(probes)])
    values = figures(capsys.readouterr().out)
    assert values["swing_vpp"] == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("rise_p, rise_n", [(20.0, 30.0), (30.0, 20.0)])
def test_rise_takes_the_slower_side(tmp_path, capsys, rise_p, rise_n):
    probes = prbs_raw(tmp_path, rise_ps=rise_p, rise_n_ps=rise_n)
    post.main(["prbs", "--dir", str(tmp_path), "--probes", str(probes)])
    values = figures(capsys.readouterr().out)
    # 20-80% of a 30 ps linear edge
    assert values["rise_ps"] == pytest.approx(18.0, abs=0.4)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_crossing_low_and_high_in_both_orders(tmp_path, capsys, order):
    # slow fall puts the crossing high, slow rise puts it low
    shapes = {"low": dict(rise_ps=30.0, rise_n_ps=10.0, fall_ps=10.0),
              "high": dict(rise_ps=10.0, rise_n_ps=30.0, fall_ps=30.0)}
    for control, shape in zip(("low", "high"), order):
        prbs_raw(tmp_path, **shapes[shape])
        (tmp_path / "prbs.raw").rename(tmp_path / f"crossing_{control}.raw")
    prbs_raw(tmp_path)
    (tmp_path / "prbs.raw").rename(tmp_path / "crossing_neutral.raw")
    post.main(["crossing", "--dir", str(tmp_path), "--probes", str(tmp_path / "probes.txt")])
    values = figures(capsys.readouterr().out)
    assert values["low_pct"] == pytest.approx(25.0, abs=1.5)
    assert values["high_pct"] == pytest.approx(75.0, abs=1.5)


@pytest.mark.parametrize("low, high", [(0.45, 0.52), (0.52, 0.45)])
def test_crossing_swing_change_takes_the_larger_magnitude(tmp_path, capsys, low, high):
    for control, swing in (("low", low), ("neutral", 0.5), ("high", high)):
        prbs_raw(tmp_path, swing=swing)
        (tmp_path / "prbs.raw").rename(tmp_path / f"crossing_{control}.raw")
    status = post.main(["crossing", "--dir", str(tmp_path),
                        "--probes", str(tmp_path / "probes.txt")])
    values = figures(capsys.readouterr().out)
    assert status == 0
    # 0.45 V against 0.5 V is a 10% loss, printed as a magnitude
    assert values["swing_change_pct"] == pytest.approx(10.0, abs=0.1)


def test_crossing_without_its_neutral_run_fails(tmp_path, capsys):
    for control in ("low", "high"):
        prbs_raw(tmp_path)
        (tmp_path / "prbs.raw").rename(tmp_path / f"crossing_{control}.raw")
    status = post.main(["crossing", "--dir", str(tmp_path),
                        "--probes", str(tmp_path / "probes.txt")])
    captured = capsys.readouterr()
    assert status != 0
    assert "swing_change_pct" not in captured.out
    assert "crossing_neutral" in captured.err


def test_swing_change_refuses_a_dead_neutral_run():
    with pytest.raises(MeasureError):
        post.swing_change(0.0, [0.5, 0.5])


# OUTP crosses at fall / (rise + fall) of its swing, OUTN at rise / (rise_n + rise)
@pytest.mark.parametrize("rise, fall, rise_n, outp, outn, worst", [
    (10.0, 30.0, 10.0, 75.0, 50.0, 75.0),
    (30.0, 30.0, 10.0, 50.0, 75.0, 75.0),
    (30.0, 10.0, 20.0, 25.0, 60.0, 25.0),
    (10.0, 15.0, 30.0, 60.0, 25.0, 25.0),
])
def test_side_crossing_takes_the_one_farther_from_the_middle(tmp_path, capsys, rise, fall,
                                                             rise_n, outp, outn, worst):
    probes = prbs_raw(tmp_path, rise_ps=rise, fall_ps=fall, rise_n_ps=rise_n)
    status = post.main(["prbs", "--dir", str(tmp_path), "--probes", str(probes)])
    values = figures(capsys.readouterr().out)
    assert status == 0
    assert values["outp_crossing_pct"] == pytest.approx(outp, abs=1.0)
    assert values["outn_crossing_pct"] == pytest.approx(outn, abs=1.0)
    assert values["side_crossing_pct"] == pytest.approx(worst, abs=1.0)


@pytest.mark.parametrize("late_p, late_n", [(3.0, 1.0), (1.0, 3.0)])
def test_side_dj_takes_the_larger(tmp_path, capsys, late_p, late_n):
    probes = prbs_raw(tmp_path, late_p_ps=late_p, late_n_ps=late_n)
    post.main(["prbs", "--dir", str(tmp_path), "--probes", str(probes)])
    values = figures(capsys.readouterr().out)
    assert values["outp_dj_ps"] == pytest.approx(late_p, abs=0.1)
    assert values["outn_dj_ps"] == pytest.approx(late_n, abs=0.1)
    assert values["side_dj_ps"] == pytest.approx(3.0, abs=0.1)
    # the differential crossing moves by half of each
    assert values["dj_ps"] == pytest.approx(1.0, abs=0.1)


def test_dead_side_drops_only_its_own_figures(tmp_path, capsys):
    prbs_raw(tmp_path)
    vectors = rawfile.read(tmp_path / "prbs.raw")
    names = list(vectors)
    # OUTN held at OUTP's low level, so the differential still carries the data
    vectors["v(outn)"] = np.full(vectors["time"].shape, 1.75)
    write_raw(tmp_path / "prbs.raw", names, [vectors[name] for name in names])
    status = post.main(["prbs", "--dir", str(tmp_path), "--probes", str(tmp_path / "probes.txt")])
    captured = capsys.readouterr()
    values = figures(captured.out)
    assert status != 0
    assert values["bit_errors"] == 0
    assert values["outp_crossing_pct"] == pytest.approx(50.0, abs=1.0)
    for name in ("outn_crossing_pct", "side_crossing_pct", "outn_dj_ps", "side_dj_ps"):
        assert name not in values
    assert "outn_dj_ps" in captured.err
