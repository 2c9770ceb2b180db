"""Command bench model_fit: the model against the whole circuit at one corner.

It runs the block simulations of limitpump.blocks, predicts the output at the row's input
power and load, runs the whole circuit (benches/harvest.sp, with the extracted core) at the
same point, and prints vout_error_pct with both outputs. Nothing is shared with another bench.
"""

import os
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from limitpump import blocks, characterise, harvest_post, measure, model, netlist, raw

ROOT = Path(__file__).resolve().parent.parent
HARVEST_DECK = ROOT / "benches" / "harvest.sp"
CIRCUIT_TIMEOUT_S = 1800


class CommandError(Exception):
    """A command bench that can't run."""


@dataclass
class Environment:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    temp: float
    pin_dbm: float
    rload: float


def environment(pin_dbm=-12.0, rload=100e3):
    """The corner that signoff hands a command bench, with the row's input power and load."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CommandError(f"{', '.join(missing)} not set")
    env = os.environ
    return Environment(folder=Path(env["SIGNOFF_DIR"]), header=Path(env["SIGNOFF_HEADER"]),
                       netlist=Path(env["SIGNOFF_NETLIST"]), corner=env["SIGNOFF_CORNER"],
                       temp=float(env["SIGNOFF_TEMP"]),
                       pin_dbm=float(env.get("SIGNOFF_PIN_DBM") or pin_dbm),
                       rload=float(env.get("SIGNOFF_RLOAD") or rload))


def inline(path):
    """A deck's text with its .include lines replaced by the files, recursively."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines.append(inline((path.parent / words[1]).resolve()))
        else:
            lines.append(line)
    return "\n".join(lines)


def circuit_deck(env):
    """benches/harvest.sp on the corner's header and netlist, at the row's point."""
    body = inline(HARVEST_DECK).split("\n", 1)[1]
    head, end = body.rsplit("\n.end", 1)
    if end.strip():
        raise CommandError(f"{HARVEST_DECK}: text after .end")
    return (f"model_fit whole circuit\n.include {env.header.resolve()}\n.include {env.netlist.resolve()}\n"
            f"{head}\n.param pin_dbm={env.pin_dbm}\n.param rload={env.rload}\n.end\n")


def start_circuit(env):
    folder = env.folder / "circuit"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(circuit_deck(env))
    (folder / "cells.spice").write_text(env.netlist.read_text())
    log = (folder / "run.log").open("w")
    return folder, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_circuit(env, folder, process):
    try:
        code = process.wait(timeout=CIRCUIT_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        process.kill()
        raise CommandError(f"the whole circuit ran past {CIRCUIT_TIMEOUT_S} s") from None
    if code != 0:
        raise CommandError(f"the whole circuit's ngspice exited {code}; see {folder / 'run.log'}")
    return harvest_post.figures(folder, env.temp, env.pin_dbm)


def circuit_swing(folder):
    """The whole circuit's swing at each rectifier input, fundamental peak, settled."""
    waves = raw.read(folder / "harvest.raw")
    time = waves["time"]
    stop = time[-1]
    start = stop - measure.SETTLED_PERIODS * measure.PERIOD_S
    diff = waves["v(xip.rf_p)"] - waves["v(xip.rf_n)"]
    return abs(blocks.fundamental(time, diff, start, stop)) / 2


def parameter_figures(params, point):
    """The fitted parameters, printed for the record."""
    figures = {"tune_code_model": params.code}
    for number, stage in enumerate(params.stages, 1):
        figures[f"stage{number}_drop_mv"] = 1e3 * (stage.drop + stage.per_swing * point.swing)
        figures[f"stage{number}_rout_kohm"] = 1e-3 * stage.rout
    figures["store_pf"] = 1e12 * params.network.store
    figures["limiter_ua"] = 1e6 * params.loads.limiter(point.vout)
    figures["detector_ua"] = 1e6 * params.loads.detector(point.vout)
    figures["reverse_na"] = 1e9 * params.loads.reverse(point.vout)
    return figures


def run():
    env = environment()
    folder, process = start_circuit(env)
    try:
        deck = blocks.Deck(env.header, env.netlist, env.folder / "blocks")
        params, found, points = characterise.parameters(deck, env.corner)
        point = model.solve(params, env.pin_dbm, env.rload)
    except BaseException:
        process.kill()
        raise
    circuit = finish_circuit(env, folder, process)
    vout_circuit = circuit["vout_mean_v"]
    figures = {
        "vout_error_pct": 100 * abs(point.vout - vout_circuit) / vout_circuit,
        "vout_model_v": point.vout,
        "vout_circuit_v": vout_circuit,
        "swing_model_v": point.swing,
        "swing_circuit_v": circuit_swing(folder),
        "efficiency_model_pct": 100 * point.efficiency,
        "efficiency_circuit_pct": circuit["efficiency_pct"],
        "ripple_model_mv": 1e3 * point.ripple,
        "tune_code_circuit": circuit["tune_code"],
        "limiter_onset_v": found.onset,
        "servo_na": 1e9 * max(p.servo for p in points),
    }
    figures.update(parameter_figures(params, point))
    figures.update(without_limiter(params, env))
    return figures


def without_limiter(params, env):
    """The model's output with the limiter's curve taken out: how far the clamp holds the
    output down, printed for the record (the pump is extrapolated above its runs)."""
    flat = model.Curve(np.array([0.0, 3.0]), np.array([0.0, 0.0]))
    free = replace(params, loads=replace(params.loads, limiter=flat))
    point = model.solve(free, env.pin_dbm, env.rload)
    return {"vout_no_limiter_v": point.vout, "efficiency_no_limiter_pct": 100 * point.efficiency}


def main(run_bench=run):
    try:
        figures = run_bench()
    except (CommandError, blocks.BlockError, model.ModelError, harvest_post.RunError, raw.RawError,
            measure.MeasureError, netlist.NetlistError, OSError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
