import numpy as np
import pytest

from measure import MeasureError, post
from signals import write_raw
from test_post import figures

RAWS = ("one_low", "zero_low", "one_high", "zero_high")
TAIL_V = 0.5

NPN_LIST = """\
npn xdut.xout.qa i(@q.qa[ic]) v(outp) v(xdut.xout.tail) v(xdut.xout.fn) 4
npn xdut.xout.qb i(@q.qb[ic]) v(outn) v(xdut.xout.tail) v(xdut.xout.fp) 4
npn xdut.xmid.qc i(@q.qc[ic]) v(xdut.moutp) v(xdut.xmid.e) v(xdut.vcas) 4
mos xdut.xout.mtail v(xdut.xout.tail) v(xdut.nb) 0 0
"""

# the back-termination to OUTN is listed with its terminals the other way round
RPPD_LIST = """\
rppd xdut.xout.rbtp i(@n.rbtp.nr1[ibody]) v(xdut.vbt) v(outp) 10 1
rppd xdut.xout.rbtn i(@n.rbtn.nr1[ibody]) v(outn) v(xdut.vbt) 10 1
rppd xdut.xbias.rnarrow i(@n.rnarrow.nr1[ibody]) v(vcc) v(xdut.xbias.a) 1 5
"""


def unit(current_ma, vce, vbc):
    return current_ma * 1e-3, vce, vbc


def write_ratings(folder, pair=None, resistors=None, npn=NPN_LIST, rppd=RPPD_LIST):
    """Four DC points. pair maps each raw to the output units' (Ic, Vce, Vbc); resistors
    maps it to the ibody of rbtp, rbtn and rnarrow in mA."""
    pair = pair or {
        # qa: 2 mA is over a tenth but under half of its 6 mA, so it counts for vce_max only
        "one_low": (unit(2.0, 0.7, 0.5), unit(0.1, 0.4, 0.9)),
        "one_high": (unit(6.0, 0.9, 0.3), unit(0.1, 0.4, 0.9)),
        "zero_low": (unit(0.1, 0.5, 0.8), unit(5.0, 0.95, 0.25)),
        "zero_high": (unit(0.1, 0.5, 0.8), unit(6.0, 1.1, 0.1)),
    }
    resistors = resistors or {name: (-8.0, 6.0, 0.1) for name in RAWS}
    for name in RAWS:
        (ica, vcea, vbca), (icb, vceb, vbcb) = pair[name]
        outp, outn = TAIL_V + vcea, TAIL_V + vceb
        bodies = [value * 1e-3 for value in resistors[name]]
        columns = {
            "v(outp)": outp, "v(outn)": outn, "v(xdut.xout.tail)": TAIL_V,
            "v(xdut.xout.fn)": outp + vbca, "v(xdut.xout.fp)": outn + vbcb,
            "i(@q.qa[ic])": ica, "i(@q.qb[ic])": icb,
            "i(@q.qc[ic])": 1e-3, "v(xdut.moutp)": 2.0, "v(xdut.xmid.e)": 0.7,
            "v(xdut.nb)": 0.9 if name == "zero_high" else 0.6,
            "i(@n.rbtp.nr1[ibody])": bodies[0], "i(@n.rbtn.nr1[ibody])": bodies[1],
            "i(@n.rnarrow.nr1[ibody])": bodies[2],
        }
        write_raw(folder / f"ratings_{name}.raw", list(columns),
                  [[value] for value in columns.values()])
    (folder / "npn.txt").write_text(npn)
    (folder / "rppd.txt").write_text(rppd)


def run(folder, capsys):
    status = post.main(["ratings", "--dir", str(folder), "--probes", str(folder / "npn.txt"),
                        "--rppd", str(folder / "rppd.txt")])
    captured = capsys.readouterr()
    return status, figures(captured.out), captured.out + captured.err


def test_known_ratings(tmp_path, capsys):
    write_ratings(tmp_path)
    status, values, text = run(tmp_path, capsys)
    assert status == 0
    # 8 mA in 10 um against 0.1 mA in 1 um
    assert values["rppd_density_ma_um"] == pytest.approx(0.8)
    # the tail's gate to ground, in one raw only
    assert values["mos_max_v"] == pytest.approx(0.9)
    assert "xdut.xout.rbtp" in text
    assert values["bt_current_ma"] == pytest.approx(8.0)
    assert values["settled_vce_v"] == pytest.approx(0.9)
    assert values["settled_vbc_v"] == pytest.approx(0.3)
    # qc at 2.0 - 0.7 V, qa's 2 mA point and qb's off points excluded or lower
    assert values["vce_max_v"] == pytest.approx(1.3)


@pytest.mark.parametrize("swap", [False, True])
def test_settled_output_pair_in_both_orders(tmp_path, capsys, swap):
    low = {"one_low": unit(2.0, 0.7, 0.5), "one_high": unit(6.0, 0.9, 0.3),
           "zero_low": unit(0.1, 0.5, 0.8), "zero_high": unit(0.1, 0.5, 0.8)}
    high = {"one_low": unit(0.1, 0.4, 0.9), "one_high": unit(0.1, 0.4, 0.9),
            "zero_low": unit(5.0, 0.95, 0.25), "zero_high": unit(6.0, 1.1, 0.1)}
    pair = {name: (high[name], low[name]) if swap else (low[name], high[name])
            for name in RAWS}
    write_ratings(tmp_path, pair=pair)
    status, values, text = run(tmp_path, capsys)
    assert status == 0
    assert values["settled_vce_v"] == pytest.approx(0.9)
    assert values["settled_vbc_v"] == pytest.approx(0.3)
    assert f"in xdut.xout.{'qb' if swap else 'qa'} (ratings_one_high.raw)" in text


@pytest.mark.parametrize("outp_ma, outn_ma", [(-8.0, 12.0), (-12.0, 8.0)])
def test_back_termination_takes_the_larger_side(tmp_path, capsys, outp_ma, outn_ma):
    resistors = {name: (0.0, 0.0, 0.1) for name in RAWS}
    resistors["zero_high"] = (outp_ma, outn_ma, 0.1)
    write_ratings(tmp_path, resistors=resistors)
    status, values, _ = run(tmp_path, capsys)
    assert status == 0
    assert values["bt_current_ma"] == pytest.approx(12.0)
    assert values["rppd_density_ma_um"] == pytest.approx(1.2)


def test_back_termination_sums_parallel_units(tmp_path, capsys):
    # rbtp as two units, and a second instance beside it the other way round: all carry
    # 3 mA from VBT to OUTP
    rppd = RPPD_LIST.replace("v(outp) 10 1", "v(outp) 10 2") + \
        "rppd xdut.xout.rbtq i(@n.rbtn.nr1[ibody]) v(outp) v(xdut.vbt) 10 1\n"
    rppd = rppd.replace("rppd xdut.xout.rbtn i(@n.rbtn.nr1[ibody]) v(outn)",
                        "rppd xdut.xout.rbtn i(@n.rnarrow.nr1[ibody]) v(outn)")
    write_ratings(tmp_path, rppd=rppd, resistors={name: (-3.0, 3.0, 0.1) for name in RAWS})
    status, values, _ = run(tmp_path, capsys)
    assert status == 0
    assert values["bt_current_ma"] == pytest.approx(9.0)


@pytest.mark.parametrize("raw", RAWS)
def test_density_takes_the_narrow_resistor_in_any_raw(tmp_path, capsys, raw):
    resistors = {name: (-8.0, 6.0, 0.1) for name in RAWS}
    # 0.9 mA a unit in 1 um, against 0.8 mA/um in the back-terminations
    resistors[raw] = (-8.0, 6.0, -0.9)
    write_ratings(tmp_path, resistors=resistors)
    status, values, text = run(tmp_path, capsys)
    assert status == 0
    assert values["rppd_density_ma_um"] == pytest.approx(0.9)
    assert f"xdut.xbias.rnarrow (ratings_{raw}.raw)" in text


def test_missing_raw_fails_with_no_figure(tmp_path, capsys):
    write_ratings(tmp_path)
    (tmp_path / "ratings_zero_high.raw").unlink()
    status, values, text = run(tmp_path, capsys)
    assert status != 0
    assert not values
    assert "ratings_zero_high.raw" in text


def test_missing_rppd_vector_drops_only_the_rppd_figures(tmp_path, capsys):
    write_ratings(tmp_path, rppd=RPPD_LIST.replace("@n.rnarrow", "@n.rgone"))
    status, values, text = run(tmp_path, capsys)
    assert status != 0
    assert "rppd_density_ma_um" not in values
    assert "rgone" in text
    assert values["vce_max_v"] == pytest.approx(1.3)


def test_no_back_termination_fails(tmp_path, capsys):
    write_ratings(tmp_path, rppd=RPPD_LIST.replace("v(outn) v(xdut.vbt)", "v(outn) v(vcc)"))
    status, values, text = run(tmp_path, capsys)
    assert status != 0
    assert "bt_current_ma" not in values
    assert "rppd_density_ma_um" in values


def test_garbled_rppd_line_fails(tmp_path):
    (tmp_path / "rppd.txt").write_text(RPPD_LIST.replace(" 10 1\n", " ten 1\n", 1))
    with pytest.raises(MeasureError, match="width"):
        post.read_probes(tmp_path / "rppd.txt", "rppd")
    (tmp_path / "rppd.txt").write_text("rppd x i(@n.x.nr1[ibody]) v(a) v(b) 10\n")
    with pytest.raises(MeasureError, match="unreadable"):
        post.read_probes(tmp_path / "rppd.txt", "rppd")


def test_output_pair_without_current_fails(tmp_path, capsys):
    off = (unit(0.0, 1.0, 0.0), unit(0.0, 1.0, 0.0))
    write_ratings(tmp_path, pair={name: off for name in RAWS})
    status, values, text = run(tmp_path, capsys)
    assert status != 0
    assert "settled_vce_v" not in values
    assert "carries no current" in text


# the variant's stack: cascodes on the outputs over the pair units, beside a follower whose
# collector is on VCC and so is no part of it
STACK_LIST = """\
npn xdut.xout.qca i(@q.qca[ic]) v(outn) v(xdut.xout.cn) v(xdut.xout.vcas) 4
npn xdut.xout.qpa i(@q.qpa[ic]) v(xdut.xout.cn) v(xdut.xout.tail) v(xdut.xout.fp) 4
npn xdut.xout.qf i(@q.qf[ic]) v(vcc) v(xdut.xout.fp) v(xdut.xout.bp) 10
"""


def stack_runs(cascode_vce, pair_vce):
    """Two DC points: the stack conducting 6 mA in one and 0.1 mA in the other."""
    runs = []
    for name, current in (("ratings_one_low.raw", 6e-3), ("ratings_zero_low.raw", 1e-4)):
        tail = 0.5
        collector = tail + pair_vce
        vectors = {"v(outn)": np.array([collector + cascode_vce]),
                   "v(xdut.xout.cn)": np.array([collector]),
                   "v(xdut.xout.tail)": np.array([tail]),
                   "v(xdut.xout.vcas)": np.array([collector + 0.85]),
                   "v(xdut.xout.fp)": np.array([tail + 0.85]),
                   "v(xdut.xout.bp)": np.array([2.3]), "v(vcc)": np.array([2.5]),
                   "i(@q.qca[ic])": np.array([current]), "i(@q.qpa[ic])": np.array([current]),
                   "i(@q.qf[ic])": np.array([8e-3])}
        runs.append((vectors, name))
    return runs


def test_output_stack_follows_the_cascodes_down(tmp_path):
    (tmp_path / "npn.txt").write_text(STACK_LIST)
    stack = post.output_stack(post.read_probes(tmp_path / "npn.txt"))
    assert [probe[0] for probe in stack] == ["xdut.xout.qca", "xdut.xout.qpa"]


@pytest.mark.parametrize("cascode_vce, pair_vce, worst", [(0.45, 1.0, "xdut.xout.qca"),
                                                          (1.0, 0.45, "xdut.xout.qpa")])
def test_settled_vce_covers_cascodes_and_pair_units(tmp_path, cascode_vce, pair_vce, worst):
    (tmp_path / "npn.txt").write_text(STACK_LIST)
    probes = post.read_probes(tmp_path / "npn.txt")
    (vce, name, run), _ = post.output_pair_settled(probes, stack_runs(cascode_vce, pair_vce))
    assert (vce, name, run) == (pytest.approx(0.45), worst, "ratings_one_low.raw")


def test_back_termination_on_another_node(tmp_path, capsys):
    rppd = RPPD_LIST.replace("v(xdut.vbt)", "v(xdut.xout.vbth)")
    write_ratings(tmp_path, rppd=rppd)
    status, values, _ = run(tmp_path, capsys)
    assert status != 0
    assert "bt_current_ma" not in values
    status = post.main(["ratings", "--dir", str(tmp_path), "--probes", str(tmp_path / "npn.txt"),
                        "--rppd", str(tmp_path / "rppd.txt"),
                        "--back-termination", "v(xdut.xout.vbth)"])
    values = figures(capsys.readouterr().out)
    assert status == 0
    assert values["bt_current_ma"] == pytest.approx(8.0)
