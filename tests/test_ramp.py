import numpy as np
import pytest

from measure import MeasureError, post
from signals import write_raw
from test_post import figures

PROBES = """\
npn xdut.qa i(@q.a[ic]) v(ca) v(ea) v(ba) 4
npn xdut.qb i(@q.b[ic]) v(cb) 0 v(bb) 1
mos xdut.m1 v(ea) v(bb) 0 0
"""


def write_ramp(folder, name, qa_ma, qa_vce, qb_ma, qb_vce, gate=0.5):
    """One run of five points: each device's collector current in mA and its Vce."""
    time = np.linspace(0.0, 1e-6, 5)
    columns = {
        "time": time,
        "i(@q.a[ic])": 1e-3 * np.asarray(qa_ma, dtype=float),
        "v(ea)": np.full(5, 0.5),
        "v(ca)": 0.5 + np.asarray(qa_vce, dtype=float),
        "v(ba)": np.full(5, 1.3),
        "i(@q.b[ic])": 1e-3 * np.asarray(qb_ma, dtype=float),
        "v(cb)": np.asarray(qb_vce, dtype=float),
        "v(bb)": np.full(5, gate),
    }
    write_raw(folder / name, list(columns), list(columns.values()))


def known_runs(folder, swap=False):
    """Nominal currents of 2 mA (qa) and 1 mA (qb). In the ramps qa peaks at 10 mA over its
    four emitters and qb carries 3 mA backwards through its one emitter, so qb is worse per
    unit. swap gives qa the 16 mA peak instead."""
    (folder / "probes.txt").write_text(PROBES)
    write_ramp(folder, "nominal.raw", [0, 1, 2, 2, 2], [0.2] * 5, [0, 1, 1, 1, 1], [0.3] * 5)
    qa_peak = 16.0 if swap else 10.0
    write_ramp(folder, "fast.raw", [0, 0.1, qa_peak, 2, 2], [1.7, 1.65, 1.1, 1.2, 1.2],
               [0, -3, -1, 0.05, 1], [2.0, 0.05, 0.1, 1.9, 0.9])
    # qa passes its 0.2 mA tenth only here at 1.3 V, qb only at 0.9 V
    write_ramp(folder, "slow.raw", [0, 0.1, 0.3, 2, 2], [1.5, 1.5, 1.3, 1.0, 1.0],
               [0, 0, 0.05, 0.5, 1], [1.8, 1.8, 1.8, 0.9, 0.9], gate=1.1)


def run(folder, capsys, *raws):
    status = post.main(["ramp", *(raws or ("nominal.raw", "fast.raw", "slow.raw")),
                        "--dir", str(folder), "--probes", str(folder / "probes.txt")])
    captured = capsys.readouterr()
    return status, figures(captured.out), captured.out + captured.err


def test_known_ramp_figures(tmp_path, capsys):
    known_runs(tmp_path)
    status, values, text = run(tmp_path, capsys)
    assert status == 0
    assert values["unit_current_ma"] == pytest.approx(3.0)
    assert "in xdut.qb (fast.raw)" in text
    assert values["vce_max_v"] == pytest.approx(1.3)
    # the gate at 1.1 V in the slow ramp
    assert values["mos_max_v"] == pytest.approx(1.1)


@pytest.mark.parametrize("swap", [False, True])
def test_unit_current_takes_the_worse_device_in_both_orders(tmp_path, swap):
    known_runs(tmp_path, swap)
    probes = post.read_probes(tmp_path / "probes.txt")
    runs = [(post.rawfile.read(tmp_path / raw), tmp_path / raw) for raw in ("fast.raw",
                                                                            "slow.raw")]
    value, name, raw = post.unit_current_max(probes[::-1] if swap else probes, runs[::-1])
    assert (value, name, raw) == (pytest.approx(4.0 if swap else 3.0),
                                  "xdut.qa" if swap else "xdut.qb", "fast.raw")


def test_missing_ramp_fails_with_no_figure(tmp_path, capsys):
    known_runs(tmp_path)
    (tmp_path / "slow.raw").unlink()
    status, values, text = run(tmp_path, capsys)
    assert status != 0
    assert not values
    assert "slow.raw" in text


def test_missing_emitter_count_fails(tmp_path):
    (tmp_path / "probes.txt").write_text(PROBES.replace(" v(bb) 1\n", " v(bb)\n"))
    with pytest.raises(MeasureError, match="unreadable"):
        post.read_probes(tmp_path / "probes.txt")
    (tmp_path / "probes.txt").write_text(PROBES.replace(" v(bb) 1\n", " v(bb) 0\n"))
    with pytest.raises(MeasureError, match="emitter count"):
        post.read_probes(tmp_path / "probes.txt")


def test_non_finite_current_fails(tmp_path, capsys):
    known_runs(tmp_path)
    write_ramp(tmp_path, "slow.raw", [0, np.nan, 0.3, 2, 2], [1.5] * 5, [0] * 5, [1.8] * 5)
    status, values, text = run(tmp_path, capsys)
    assert status != 0
    assert "unit_current_ma" not in values
    assert "non-finite" in text
