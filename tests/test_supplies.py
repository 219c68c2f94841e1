import numpy as np
import pytest

from measure import MeasureError, post
from signals import write_raw
from test_post import figures, prbs_raw


def second_supply(folder, volts, milliamps, drop=()):
    """Rewrite prbs.raw with a VCCO supply beside VCC, leaving out the names in drop."""
    vectors = post.rawfile.read(folder / "prbs.raw")
    time = vectors["time"].real
    columns = {name: vectors[name].real for name in vectors}
    columns["v(vcco)"] = np.full(time.shape, volts)
    columns["i(vcco)"] = np.full(time.shape, -1e-3 * milliamps)
    for name in drop:
        del columns[name]
    write_raw(folder / "prbs.raw", list(columns), list(columns.values()))


def power(folder, capsys, probes):
    status = post.main(["prbs", "--dir", str(folder), "--probes", str(probes)])
    return status, figures(capsys.readouterr().out).get("power_mw")


def test_power_counts_vcc_alone_without_vcco(tmp_path, capsys):
    probes = prbs_raw(tmp_path)
    assert power(tmp_path, capsys, probes) == (0, pytest.approx(200.0, rel=1e-3))


def test_power_adds_vcco_when_the_run_has_it(tmp_path, capsys):
    # 2.5 V at 80 mA and 3.3 V at 40 mA
    probes = prbs_raw(tmp_path)
    second_supply(tmp_path, 3.3, 40.0)
    assert power(tmp_path, capsys, probes) == (0, pytest.approx(332.0, rel=1e-3))


@pytest.mark.parametrize("missing", ["v(vcco)", "i(vcco)"])
def test_half_a_second_supply_fails(tmp_path, capsys, missing):
    probes = prbs_raw(tmp_path)
    second_supply(tmp_path, 3.3, 40.0, drop=[missing])
    status, value = power(tmp_path, capsys, probes)
    assert status != 0
    assert value is None


def test_power_without_vcc_fails(tmp_path):
    time = np.linspace(0.0, 1e-9, 11)
    vectors = {"v(vcco)": np.full(11, 3.3), "i(vcco)": np.full(11, -0.04)}
    with pytest.raises(MeasureError, match="v\\(vcc\\)"):
        post.supply_power_mw(vectors, "prbs.raw", time, np.ones(11, dtype=bool))
