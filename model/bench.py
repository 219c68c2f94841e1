#!/usr/bin/env python3
"""Model bench: fit the real-number model from block runs at one corner, run it on the
PRBS7 stimulus, and compare its swing with the chain's own on transistors."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, ngspice, rawfile  # noqa: E402
from measure.post import PrbsRun, PrbsWave  # noqa: E402
from model import extract  # noqa: E402

# the line runs through all but the top point, which shows the high-swing variant's cap
ISWING_MA = (0.40, 0.46, 0.52, 0.60)
NOMINAL_ISWING_MA = 0.52
CONTROL_V = (-0.2, 0.0, 0.2)
PIN_PEAK_V = 0.15
SWEEP_V = 0.6
SWEEP_STEP_V = 0.005
TEMPERATURES_C = (-40.0, 105.0)


class BenchError(Exception):
    pass


# What differs between the two products: the output stage, the rail that the output loads
# return to, the VBT sink's tie, the chain's prbs deck and its operating-point seed
VARIANTS = {
    "driver": {
        "title": "LEIRA-DRIVE",
        "rail": "vcc",
        "supplies": "",
        "sink": "vcc",
        "output": "xout vcc 0 moutp moutn outp outn vbt iswing nb vbn output_stage",
        "chain": "benches/prbs.sp",
        "seed": "build/nodeset/leira_drive.inc",
    },
    "hv": {
        "title": "LEIRA-DRIVE-HV",
        "rail": "vcco",
        "supplies": "vcco vcco 0 {vcco}",
        "sink": "0",
        "output": "xout vcc vcco 0 moutp moutn outp outn iswing nb vbn output_stage_hv",
        "chain": "build/benches/hv/prbs.sp",
        "seed": "build/nodeset/leira_drive_hv.inc",
    },
}


def environment(variant):
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER"]
    if variant["rail"] != "vcc":
        names.append(f"SIGNOFF_{variant['rail'].upper()}")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {' '.join(missing)} unset")
    env = {name: os.environ[name] for name in names}
    env["variant"] = variant
    env["rail_v"] = float(env.get(f"SIGNOFF_{variant['rail'].upper()}", env["SIGNOFF_VDD"]))
    return env


def block_seed(path):
    """The chain's operating-point seed with its nodes named as the block decks name them.

    The block decks place the blocks at the top level, where the chain has them under xdut,
    so the prefix goes; seeds of blocks that a deck leaves out are ignored by ngspice.
    """
    path = ROOT / path
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the operating-point seed {path}: {error.strerror}") from None
    lines = [line.replace("v(xdut.", "v(") for line in text.splitlines()
             if line.startswith(".nodeset")]
    if not lines:
        raise BenchError(f"{path} holds no .nodeset line")
    return "\n".join(lines)


def preamble(env, title):
    variant = env["variant"]
    rail = variant["rail"]
    return f"""{variant['title']} model bench, {title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
vcc vcc 0 {{vdd}}
{variant['supplies']}

* settled node voltages of the chain seed each block's operating point (tools/nodeset.py)
{block_seed(variant['seed'])}

* IREF and ISWING from bench mirrors with 0.3 V of headroom
biref vcc iref i = 100u * min(1, max(0, v(vcc, iref) / 0.3))
biswing vcc iswing i = {NOMINAL_ISWING_MA}m * v(iswing_scale) * min(1, max(0, v(vcc, iswing) / 0.3))
vswingscale iswing_scale 0 dc 1
xbias vcc 0 iref iswing nb nb vbn vbn vcas vbt {variant['sink']} bias_cell

* crossing control about VCC - 0.7 V
bxcm xcm 0 v = max(0, v(vcc) - 0.7)
vxdp xcp xcm 0
vxdn xcn xcm 0

* output loads: pad, modulator segment and 50 ohm to the output rail
cpadoutp outp 0 50f
cmodp outp 0 100f
rloadp {rail} outp 50
cpadoutn outn 0 50f
cmodn outn 0 100f
rloadn {rail} outn 50
"""


CONTROL_HEAD = """.control
set num_threads=1
set filetype=binary
option method=gear reltol=1e-4
"""

DRIVEN_INPUT = """* differential drive about a fixed common mode
vcommon common 0 dc {common}
vdiff diff 0 dc 0 ac 1
ep {positive} common diff 0 0.5
en {negative} common diff 0 -0.5
"""


def sweeps(block):
    """DC transfer and small-signal response of a block driven through vdiff."""
    return f"""dc vdiff {-SWEEP_V} {SWEEP_V} {SWEEP_STEP_V}
write {block}_dc.raw
ac dec 20 100meg 300g
write {block}_ac.raw"""


def input_deck(env):
    """Input stage from a matched 50 ohm source, loaded by the rest of the chain less the servo."""
    return preamble(env, "input stage") + f"""
* floating EMF between the 50 ohm sources, so the pins keep their own common mode
vemf emfp emfn dc 0 ac 1
rsp emfp inp 50
rsn emfn inn 50
cpadinp inp 0 50f
cpadinn inn 0 50f

xin vcc 0 inp inn ioutp ioutn vbn input_stage
xmid vcc 0 ioutp ioutn moutp moutn vbn nb vcas mfp mfn mid_limiter
xxs vcc 0 xcp xcn moutp moutn vbn vcas xshift_pair
{env['variant']['output']}

.save v(inp) v(inn) v(ioutp) v(ioutn) v(emfp) v(emfn)
{CONTROL_HEAD}
op
write input_op.raw
dc vemf {-2 * SWEEP_V} {2 * SWEEP_V} {2 * SWEEP_STEP_V}
write input_dc.raw
ac dec 20 100meg 300g
write input_ac.raw
.endc
.end
"""


def middle_deck(env, common):
    """Middle limiter and crossing-shift pair, driven at the input stage's common mode."""
    controls = []
    for index, control in enumerate(CONTROL_V):
        controls.append(f"alter vxdp dc = {control / 2}\nalter vxdn dc = {-control / 2}\nop\n"
                        f"write middle_shift_{index}.raw")
    return preamble(env, "middle limiter") + DRIVEN_INPUT.format(
        common=common, positive="ioutp", negative="ioutn") + f"""
xmid vcc 0 ioutp ioutn moutp moutn vbn nb vcas mfp mfn mid_limiter
xxs vcc 0 xcp xcn moutp moutn vbn vcas xshift_pair
{env['variant']['output']}

.save v(ioutp) v(ioutn) v(moutp) v(moutn)
{CONTROL_HEAD}{sweeps("middle")}
{chr(10).join(controls)}
.endc
.end
"""


def output_deck(env, common, drive):
    """Output stage driven at the middle limiter's common mode and settled levels."""
    steps = []
    for index, iswing in enumerate(ISWING_MA):
        steps.append(f"alter vswingscale dc = {iswing / NOMINAL_ISWING_MA}")
        for sign, label in ((1, "high"), (-1, "low")):
            steps.append(f"alter vdiff dc = {sign * drive}\nop\nwrite output_iswing_{index}_{label}.raw")
    steps.append("alter vswingscale dc = 1")
    for index, temperature in enumerate(TEMPERATURES_C):
        steps.append(f"option temp = {temperature}")
        for sign, label in ((1, "high"), (-1, "low")):
            steps.append(f"alter vdiff dc = {sign * drive}\nop\nwrite output_temp_{index}_{label}.raw")
    return preamble(env, "output stage") + DRIVEN_INPUT.format(
        common=common, positive="moutp", negative="moutn") + f"""
{env['variant']['output']}

.save v(moutp) v(moutn) v(outp) v(outn) v({env['variant']['rail']})
{CONTROL_HEAD}{sweeps("output")}
{chr(10).join(steps)}
.endc
.end
"""


def chain_deck(env):
    """The product's own prbs deck, whose chain is connected by its top-level netlist."""
    title, body = (ROOT / env["variant"]["chain"]).read_text().split("\n", 1)
    return (f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
            + body.replace("$ROOT", str(ROOT)))


def read(folder, name):
    return rawfile.read(folder / name)


def node(vectors, name, path):
    return rawfile.vector(vectors, f"v({name})", path)


def differential(folder, raw, positive, negative, sweep=None):
    vectors = read(folder, raw)
    value = node(vectors, positive, raw) - node(vectors, negative, raw)
    if sweep is None:
        return vectors, value
    return vectors, value, rawfile.vector(vectors, sweep, raw).real


def settled_level(sweep, output, drive):
    """Half the output step between the drive levels +drive and -drive of a DC sweep."""
    if not sweep[0] < -drive < drive < sweep[-1]:
        raise MeasureError(f"DC sweep does not reach +-{drive:.4g} V")
    return float(np.interp(drive, sweep, output) - np.interp(-drive, sweep, output)) / 2


def fit_input(folder):
    vectors, out, emf = differential(folder, "input_dc.raw", "ioutp", "ioutn", "v(v-sweep)")
    pins = (node(vectors, "inp", "input_dc.raw") - node(vectors, "inn", "input_dc.raw")).real
    gain, limit = extract.limiter(pins, out.real, "input stage DC sweep")
    settled = settled_level(pins, out.real, PIN_PEAK_V)
    ac, response = differential(folder, "input_ac.raw", "ioutp", "ioutn")
    source = node(ac, "emfp", "input_ac.raw") - node(ac, "emfn", "input_ac.raw")
    frequency = rawfile.vector(ac, "frequency", "input_ac.raw").real
    poles = extract.two_poles(frequency, response / (0.5 * source), "input stage AC")
    op = read(folder, "input_op.raw")
    common = float(0.5 * (node(op, "ioutp", "input_op.raw") + node(op, "ioutn", "input_op.raw")).real[0])
    return {"gain": gain, "limit": limit, "poles": poles, "common": common, "settled": settled}


def fit_middle(folder, drive_level):
    vectors, out, drive = differential(folder, "middle_dc.raw", "moutp", "moutn", "v(v-sweep)")
    gain, limit = extract.limiter(drive, out.real, "middle limiter DC sweep")
    settled = settled_level(drive, out.real, drive_level)
    ac, response = differential(folder, "middle_ac.raw", "moutp", "moutn")
    frequency = rawfile.vector(ac, "frequency", "middle_ac.raw").real
    poles = extract.two_poles(frequency, response, "middle limiter AC")
    offsets, commons = [], []
    for index in range(len(CONTROL_V)):
        raw = f"middle_shift_{index}.raw"
        op = read(folder, raw)
        offsets.append(float((node(op, "moutp", raw) - node(op, "moutn", raw)).real[0]))
        commons.append(float(0.5 * (node(op, "moutp", raw) + node(op, "moutn", raw)).real[0]))
    shift, _ = extract.line(CONTROL_V, offsets, "crossing shift")
    return {"gain": gain, "limit": limit, "poles": poles, "shift": shift,
            "common": commons[CONTROL_V.index(0.0)], "settled": settled}


def levels(folder, prefix, rail):
    """Swing per side (worse side) and the idle-high level below the output rail from two
    settled states."""
    states = {}
    for label in ("high", "low"):
        raw = f"{prefix}_{label}.raw"
        op = read(folder, raw)
        states[label] = {name: float(node(op, name, raw).real[0]) for name in ("outp", "outn", rail)}
    high, low = states["high"], states["low"]
    swing_p = high["outp"] - low["outp"]
    swing_n = low["outn"] - high["outn"]
    if min(swing_p, swing_n) <= 0:
        raise MeasureError(f"{prefix}: the outputs do not follow the drive")
    drop = high[rail] - 0.5 * (high["outp"] + low["outn"])
    return min(swing_p, swing_n), drop


def fit_output(folder, temperature, model_drive, rail):
    vectors, out, sweep = differential(folder, "output_dc.raw", "outp", "outn", "v(v-sweep)")
    gain, _ = extract.limiter(sweep, out.real, "output stage DC sweep")
    ac, response = differential(folder, "output_ac.raw", "outp", "outn")
    frequency = rawfile.vector(ac, "frequency", "output_ac.raw").real
    poles = extract.two_poles(frequency, response, "output stage AC")
    swings, drops = [], []
    for index in range(len(ISWING_MA)):
        swing, drop = levels(folder, f"output_iswing_{index}", rail)
        swings.append(extract.limit_for_level(swing, gain, model_drive, "output swing"))
        drops.append(drop)
    per_ma, at_zero, cap = extract.capped_line(ISWING_MA, swings, "swing against ISWING")
    drop_per_ma, drop_at_zero = extract.line(ISWING_MA[:-1], drops[:-1], "H_out against ISWING")
    hot_cold = [extract.limit_for_level(levels(folder, f"output_temp_{index}", rail)[0], gain, model_drive,
                                        "output swing") for index in range(len(TEMPERATURES_C))]
    reference = per_ma * NOMINAL_ISWING_MA + at_zero
    slope, _ = extract.line(TEMPERATURES_C, hot_cold, "swing against temperature")
    return {"gain": gain, "poles": poles, "swing_per_ma": per_ma, "swing_at_zero": at_zero,
            "cap": cap, "tc": slope / reference, "temp_ref": temperature,
            "drop": drop_per_ma * NOMINAL_ISWING_MA + drop_at_zero, "drop_per_ma": drop_per_ma}


def model_middle_level(inp, mid):
    """The model's own settled middle limiter output for the PRBS drive at the pins."""
    first = inp["limit"] * np.tanh(inp["gain"] * PIN_PEAK_V / inp["limit"])
    return float(mid["limit"] * np.tanh(mid["gain"] * first / mid["limit"]))


def parameters(stages):
    inp, mid, out = stages
    return {
        "INPUT_GAIN": inp["gain"], "INPUT_LIMIT_V": inp["limit"],
        "INPUT_POLE1_HZ": inp["poles"][0], "INPUT_POLE2_HZ": inp["poles"][1],
        "MIDDLE_GAIN": mid["gain"], "MIDDLE_LIMIT_V": mid["limit"],
        "MIDDLE_POLE1_HZ": mid["poles"][0], "MIDDLE_POLE2_HZ": mid["poles"][1],
        "SHIFT_V_PER_V": mid["shift"],
        "OUTPUT_GAIN": out["gain"],
        "OUTPUT_POLE1_HZ": out["poles"][0], "OUTPUT_POLE2_HZ": out["poles"][1],
        "SWING_V_PER_MA": out["swing_per_ma"], "SWING_AT_ZERO_V": out["swing_at_zero"],
        "SWING_TC_PER_K": out["tc"], "TEMP_REF_C": out["temp_ref"], "SWING_CAP_V": out["cap"],
        "HIGH_DROP_V": out["drop"], "HIGH_DROP_V_PER_MA": out["drop_per_ma"],
        "ISWING_REF_MA": NOMINAL_ISWING_MA,
    }


def write_parameters(folder, values):
    lines = [f"    , .{name}({value:.9g})" for name, value in values.items()]
    text = "// written by model/bench.py from the block runs in this folder\n" + "\n".join(lines) + "\n"
    (folder / "model_parameters.svh").write_text(text)


def run_model(folder, out_name, vcc, temperature, order=7, bits=190, control=0.0,
              iswing=NOMINAL_ISWING_MA, step_fs=250.0, sample_fs=500.0, vload=None):
    """Compile and run the model's PRBS bench in folder; returns the output file. The output
    rail vload is VCC unless given."""
    binary = folder / "model.vvp"
    flags = [f"-Ptb_leira_drive.{name}={value}" for name, value in (
        ("ORDER", order), ("BITS", bits), ("VCC_V", vcc),
        ("VLOAD_V", vcc if vload is None else vload), ("TEMP_C", temperature),
        ("CONTROL_V", control), ("ISWING_MA", iswing), ("STEP_FS", step_fs),
        ("SAMPLE_FS", sample_fs))]
    compile_run = subprocess.run(["iverilog", "-g2012", "-I", str(folder), *flags, "-o", str(binary),
                                  str(ROOT / "model/leira_drive.sv"), str(ROOT / "model/tb_leira_drive.sv")],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compile_run.stderr[-2000:]}")
    output = folder / out_name
    run = subprocess.run(["vvp", "-n", str(binary), f"+out={output}"], capture_output=True, text=True)
    if run.returncode != 0 or not output.exists():
        raise BenchError(f"the model run failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return output


def model_wave(path, **pattern):
    """The model's outputs as a PrbsWave; pattern gives bits and first for other than PRBS7."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable model output ({error})") from None
    if table.shape[1] != 3:
        raise MeasureError(f"{path}: expected time, outp and outn")
    return PrbsWave(table[:, 0], table[:, 1], table[:, 2], **pattern)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--variant", choices=sorted(VARIANTS), default="driver")
    args = parser.parse_args(argv)
    try:
        env = environment(VARIANTS[args.variant])
        folder = Path(env["SIGNOFF_DIR"])
        vcc = float(env["SIGNOFF_VDD"])
        temperature = float(env["SIGNOFF_TEMP"])

        ngspice.run(folder, "input", input_deck(env))
        inp = fit_input(folder)
        ngspice.run(folder, "middle", middle_deck(env, inp["common"]))
        mid = fit_middle(folder, inp["settled"])
        ngspice.run(folder, "output", output_deck(env, mid["common"], mid["settled"]))
        out = fit_output(folder, temperature, model_middle_level(inp, mid), env["variant"]["rail"])
        values = parameters((inp, mid, out))
        write_parameters(folder, values)

        wave = model_wave(run_model(folder, "model_prbs.txt", vcc, temperature, vload=env["rail_v"]))
        model_swing = wave.swing()
        ngspice.run(folder, "chain", chain_deck(env))
        chain = PrbsRun(folder / "prbs.raw")
        chain_swing = chain.swing()
    except (BenchError, MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        scale, unit = (1e-9, "ghz") if name.endswith("_HZ") else (1.0, "")
        label = name.lower().replace("_hz", "_ghz") if unit else name.lower()
        figure(label, value * scale)
    figure("model_swing_vpp", model_swing)
    figure("model_bit_errors", wave.errors)
    figure("chain_swing_vpp", chain_swing)
    figure("chain_bit_errors", chain.errors)
    figure("swing_error_pct", abs(100.0 * (model_swing / chain_swing - 1.0)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
