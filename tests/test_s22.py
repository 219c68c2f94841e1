import numpy as np
import pytest

from measure import MeasureError, post
from signals import write_raw
from test_post import figures

FREQUENCY = np.logspace(7, np.log10(40e9), 241)


def port(load):
    """Voltage at an output loaded by `load` to AC ground, driven from 0.5 V through 50 ohm."""
    load = np.broadcast_to(np.asarray(load, dtype=complex), FREQUENCY.shape)
    with np.errstate(invalid="ignore"):
        return np.where(np.isinf(load), 0.5 + 0j, 0.5 * load / (load + 50.0))


def s22_raws(folder, differential_load, common_load):
    """Each output loaded alike, with one load seen in each mode."""
    driven = port(differential_load)
    write_raw(folder / "s22_diff.raw", ["frequency", "v(outp)", "v(outn)"],
              [FREQUENCY, driven, -driven], complex_values=True)
    driven = port(common_load)
    write_raw(folder / "s22_common.raw", ["frequency", "v(outp)", "v(outn)"],
              [FREQUENCY, driven, driven], complex_values=True)


def run(folder, capsys):
    status = post.main(["s22", "--dir", str(folder)])
    captured = capsys.readouterr()
    return status, figures(captured.out), captured.err


def test_matched_outputs_reflect_nothing(tmp_path, capsys):
    s22_raws(tmp_path, 50.0, 50.0)
    status, values, _ = run(tmp_path, capsys)
    assert status == 0
    for name in ("cm_rl_db", "dd_rl_db", "passive_rl_db"):
        assert values[name] > 100


def test_open_outputs_reflect_everything(tmp_path, capsys):
    s22_raws(tmp_path, np.inf, np.inf)
    status, values, _ = run(tmp_path, capsys)
    assert status == 0
    for name in ("cm_rl_db", "dd_rl_db", "passive_rl_db"):
        assert values[name] == pytest.approx(0.0, abs=1e-6)


# 150 ohm reflects 0.5 (6.02 dB), 100 ohm a third (9.54 dB)
@pytest.mark.parametrize("differential, common, dd, cm", [
    (150.0, 100.0, 6.02, 9.54),
    (100.0, 150.0, 9.54, 6.02),
])
def test_each_mode_reads_its_own_raw(tmp_path, capsys, differential, common, dd, cm):
    s22_raws(tmp_path, differential, common)
    status, values, _ = run(tmp_path, capsys)
    assert status == 0
    assert values["dd_rl_db"] == pytest.approx(dd, abs=0.01)
    assert values["cm_rl_db"] == pytest.approx(cm, abs=0.01)
    assert values["passive_rl_db"] == pytest.approx(6.02, abs=0.01)


def test_negative_resistance_reads_as_negative_return_loss(tmp_path, capsys):
    # -150 ohm reflects 2, so -6.02 dB
    s22_raws(tmp_path, 50.0, -150.0)
    status, values, _ = run(tmp_path, capsys)
    assert status == 0
    assert values["cm_rl_db"] == pytest.approx(-6.02, abs=0.01)
    assert values["passive_rl_db"] == pytest.approx(-6.02, abs=0.01)
    assert values["dd_rl_db"] > 100


def test_each_figure_keeps_to_its_band(tmp_path, capsys):
    # matched but for 150 ohm near 0.5 GHz, 100 ohm near 5 GHz and -150 ohm near 20 GHz
    load = np.full(FREQUENCY.shape, 50.0)
    for frequency, value in ((0.5e9, 150.0), (5e9, 100.0), (20e9, -150.0)):
        load[np.argmin(np.abs(FREQUENCY - frequency))] = value
    s22_raws(tmp_path, load, load)
    status, values, _ = run(tmp_path, capsys)
    assert status == 0
    assert values["cm_rl_db"] == pytest.approx(9.54, abs=0.01)
    assert values["dd_rl_db"] == pytest.approx(6.02, abs=0.01)
    assert values["passive_rl_db"] == pytest.approx(-6.02, abs=0.01)


def test_curves_for_the_datasheet(tmp_path):
    s22_raws(tmp_path, 150.0, 100.0)
    curves = post.output_reflection_curves(tmp_path)
    assert np.allclose(curves.frequency, FREQUENCY)
    assert np.allclose(curves.sdd22_db, -6.02, atol=0.01)
    assert np.allclose(curves.scc22_db, -9.54, atol=0.01)


def test_missing_common_raw_fails_with_no_figure(tmp_path, capsys):
    s22_raws(tmp_path, 50.0, 50.0)
    (tmp_path / "s22_common.raw").unlink()
    status, values, error = run(tmp_path, capsys)
    assert status != 0
    assert not values
    assert "s22_common.raw" in error


def test_transient_raw_is_refused(tmp_path, capsys):
    s22_raws(tmp_path, 50.0, 50.0)
    write_raw(tmp_path / "s22_diff.raw", ["frequency", "v(outp)", "v(outn)"],
              [FREQUENCY, np.full(FREQUENCY.shape, 0.25), np.full(FREQUENCY.shape, -0.25)])
    status, values, error = run(tmp_path, capsys)
    assert status != 0
    assert not values
    with pytest.raises(MeasureError, match="not an AC sweep"):
        post.output_reflections(tmp_path)


def test_sweep_short_of_the_band_fails(tmp_path, capsys):
    # the common-mode sweep stops at 5 GHz, so neither of its figures can be made
    s22_raws(tmp_path, 50.0, 50.0)
    low = FREQUENCY < 5e9
    write_raw(tmp_path / "s22_common.raw", ["frequency", "v(outp)", "v(outn)"],
              [FREQUENCY[low], np.full(low.sum(), 0.25 + 0j), np.full(low.sum(), 0.25 + 0j)],
              complex_values=True)
    status, values, error = run(tmp_path, capsys)
    assert status != 0
    assert "cm_rl_db" not in values
    assert "passive_rl_db" not in values
    assert values["dd_rl_db"] > 100
    assert "does not cover" in error
