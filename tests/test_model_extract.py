"""Model parameter extraction on signals with known answers, and on broken block runs."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from model import bench, extract  # noqa: E402

SWEEP = np.arange(-0.6, 0.6 + 1e-9, 0.005)
FREQUENCY = np.geomspace(1e8, 3e11, 70)


def tanh_stage(x, gain, limit):
    return limit * np.tanh(gain * x / limit)


def two_pole_response(gain, lower, higher):
    return gain / ((1 + 1j * FREQUENCY / lower) * (1 + 1j * FREQUENCY / higher))


def write_raw(path, plot, vectors):
    """An ngspice ASCII raw file with the given vectors, the first being the scale."""
    names = list(vectors)
    complex_values = any(np.iscomplexobj(values) for values in vectors.values())
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", f"Plotname: {plot}",
             f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            value = vectors[name][point]
            text = f"{value.real:.12e},{value.imag:.12e}" if complex_values else f"{value:.12e}"
            lines.append(f"{point if index == 0 else ''}\t{text}")
    path.write_text("\n".join(lines) + "\n")


def write_middle_runs(folder, gain=1.8, limit=0.32, poles=(40e9, 90e9), shift=0.3, sign=1):
    """Block runs of a middle limiter with a known answer."""
    out = sign * tanh_stage(SWEEP, gain, limit)
    write_raw(folder / "middle_dc.raw", "DC transfer characteristic",
              {"v(v-sweep)": SWEEP, "v(moutp)": 2.0 + out / 2, "v(moutn)": 2.0 - out / 2})
    response = two_pole_response(sign * gain, *poles)
    write_raw(folder / "middle_ac.raw", "AC Analysis",
              {"frequency": FREQUENCY + 0j, "v(moutp)": response / 2, "v(moutn)": -response / 2})
    for index, control in enumerate(bench.CONTROL_V):
        offset = shift * control
        write_raw(folder / f"middle_shift_{index}.raw", "Operating Point",
                  {"v(moutp)": np.array([2.0 + offset / 2]), "v(moutn)": np.array([2.0 - offset / 2])})


def test_limiter_gives_known_gain_and_limit():
    gain, limit = extract.limiter(SWEEP, tanh_stage(SWEEP, 3.0, 0.3))
    assert gain == pytest.approx(3.0, rel=0.01)
    assert limit == pytest.approx(0.3, rel=0.01)


def test_limiter_tells_a_factor_of_two_and_a_swapped_sign():
    gain, limit = extract.limiter(SWEEP, -tanh_stage(SWEEP, 6.0, 0.6))
    assert gain == pytest.approx(-6.0, rel=0.01)
    assert limit == pytest.approx(0.6, rel=0.01)


def test_limiter_refuses_a_stage_that_does_not_limit():
    with pytest.raises(MeasureError, match="does not limit"):
        extract.limiter(SWEEP, 2.0 * SWEEP)


def test_limiter_refuses_a_non_finite_point():
    out = tanh_stage(SWEEP, 3.0, 0.3)
    out[10] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        extract.limiter(SWEEP, out)


def test_two_poles_gives_known_poles():
    lower, higher = extract.two_poles(FREQUENCY, two_pole_response(2.0, 25e9, 80e9))
    assert lower == pytest.approx(25e9, rel=0.03)
    assert higher == pytest.approx(80e9, rel=0.03)


def test_two_poles_tells_a_factor_of_two():
    lower, _ = extract.two_poles(FREQUENCY, two_pole_response(2.0, 50e9, 160e9))
    assert lower == pytest.approx(50e9, rel=0.03)


def test_two_poles_refuses_a_response_that_never_falls():
    with pytest.raises(MeasureError, match="never falls"):
        extract.two_poles(FREQUENCY, np.ones_like(FREQUENCY))


def test_limit_for_level_returns_the_tanh_asymptote():
    limit = extract.limit_for_level(0.6 * np.tanh(6.0 * 0.3 / 0.6), 6.0, 0.3)
    assert limit == pytest.approx(0.6, rel=1e-6)


def test_capped_line_finds_the_cap_of_a_clamped_swing():
    iswing = np.array([0.40, 0.46, 0.52, 0.60])
    swing = np.minimum(1.8 * iswing, 1.0)
    slope, intercept, cap = extract.capped_line(iswing, swing)
    assert (slope, intercept, cap) == (pytest.approx(1.8), pytest.approx(0.0, abs=1e-9),
                                       pytest.approx(1.0))


def test_capped_line_gives_no_cap_to_a_straight_swing():
    iswing = np.array([0.40, 0.46, 0.52, 0.60])
    slope, intercept, cap = extract.capped_line(iswing, 1.25 * iswing + 0.05)
    assert (slope, intercept, cap) == (pytest.approx(1.25), pytest.approx(0.05), 0.0)


def test_middle_block_run_gives_its_known_answer(tmp_path):
    write_middle_runs(tmp_path)
    middle = bench.fit_middle(tmp_path, 0.3)
    assert middle["gain"] == pytest.approx(1.8, rel=0.01)
    assert middle["limit"] == pytest.approx(0.32, rel=0.01)
    assert middle["poles"][0] == pytest.approx(40e9, rel=0.03)
    assert middle["poles"][1] == pytest.approx(90e9, rel=0.05)
    assert middle["shift"] == pytest.approx(0.3, rel=1e-3)
    assert middle["settled"] == pytest.approx(tanh_stage(0.3, 1.8, 0.32), rel=1e-3)


def test_middle_block_run_with_swapped_outputs_gives_a_negative_gain(tmp_path):
    write_middle_runs(tmp_path, sign=-1)
    assert bench.fit_middle(tmp_path, 0.3)["gain"] == pytest.approx(-1.8, rel=0.01)


def test_a_missing_block_run_fails(tmp_path):
    write_middle_runs(tmp_path)
    (tmp_path / "middle_shift_2.raw").unlink()
    with pytest.raises(MeasureError, match="middle_shift_2.raw"):
        bench.fit_middle(tmp_path, 0.3)


def test_a_garbled_block_run_fails(tmp_path):
    write_middle_runs(tmp_path)
    text = (tmp_path / "middle_dc.raw").read_text().splitlines()
    (tmp_path / "middle_dc.raw").write_text("\n".join(text[: len(text) // 2]) + "\n")
    with pytest.raises(MeasureError, match="cut short"):
        bench.fit_middle(tmp_path, 0.3)


def test_the_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_the_variant_bench_needs_the_output_rail(monkeypatch, capsys, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VCCO", raising=False)
    assert bench.main(["--variant", "hv"]) == 1
    assert "SIGNOFF_VCCO unset" in capsys.readouterr().err
