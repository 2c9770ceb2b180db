"""Input-power and load sweeps: the model at every corner, the transistors at tt.

    python3 -m limitpump.sweeps model     command bench model_sweep (sweep/limitpump.toml):
                                          the model at one corner over every input power and load
    python3 -m limitpump.sweeps report    doc/results/sweep_power.* and sweep_load.*, from the
                                          model's records and the transistor sweeps' output
    python3 -m limitpump.sweeps pg        doc/results/pg_temperature.*, from the pg_threshold
                                          runs at 0, 27 and 70 C

make sweep, make loads and make pgtemp run them (Makefile).
"""

import csv
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from limitpump import blocks, characterise, model, model_fit

POWERS_DBM = (-15.0, -12.0, -9.0, -6.0, -3.0, 0.0)
LOADS_OHM = (20e3, 50e3, 100e3, 200e3, 500e3, 1e6)
SWEEP_LOAD_OHM = 100e3
SWEEP_POWER_DBM = -12.0
CORNERS = ("tt", "ss_cold", "ff_hot")
# each load's chain of powers runs in a worker of its own, each ngspice run on one thread
WORKERS = 2
RECORD = "model_sweep.json"
ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "doc" / "results"


def point_at(deck, corner, found, pin_dbm, rload, vcentre):
    """Solve at one point, linearised about vcentre; once more about the answer if it falls
    outside the runs' bracket. Returns the record and the point's parameters."""
    runs = 0
    for attempt in range(2):
        params, _ = characterise.local(deck, corner, found, pin_dbm, vcentre)
        runs += 4
        point = model.solve(params, pin_dbm, rload)
        if abs(point.vout - vcentre) <= characterise.OUTPUT_SPAN_V:
            break
        vcentre = point.vout
    else:
        raise model.ModelError(f"the output {point.vout:.3f} V stays outside the bracket of its own runs")
    return {"vout_v": point.vout, "efficiency_pct": 100 * point.efficiency, "ripple_mv": 1e3 * point.ripple,
            "swing_v": point.swing, "core_runs": runs}, params


def load_chain(env, found, nominal, rload):
    """Every input power at one load, each point linearised about the output that the
    parameters of the -12 dBm point predict for it."""
    deck = blocks.Deck(env.header, env.netlist, env.folder / f"load_{rload:.0f}")
    records = []
    for pin_dbm in POWERS_DBM:
        record = {"corner": env.corner, "pin_dbm": pin_dbm, "rload_ohm": rload}
        try:
            try:
                vcentre = model.solve(nominal, pin_dbm, rload).vout
            except model.ModelError:
                vcentre = found.onset + characterise.ONSET_OFFSET_V
            values, _ = point_at(deck, env.corner, found, pin_dbm, rload, vcentre)
            record.update(values, status="solved")
        except (model.ModelError, blocks.BlockError) as problem:
            record["status"] = f"failed: {problem}"
        records.append(record)
    return records


def model_bench():
    start = time.monotonic()
    env = model_fit.environment()
    deck = blocks.Deck(env.header, env.netlist, env.folder / "base")
    found = characterise.base(deck)
    nominal, _ = characterise.local(deck, env.corner, found, SWEEP_POWER_DBM,
                                    found.onset + characterise.ONSET_OFFSET_V)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        chains = list(pool.map(lambda rload: load_chain(env, found, nominal, rload), LOADS_OHM))
    records = [record for chain in chains for record in chain]
    minutes = (time.monotonic() - start) / 60
    (env.folder / RECORD).write_text(json.dumps({"corner": env.corner, "code": found.code, "minutes": minutes,
                                                 "points": records}, indent=1))
    failed = [record for record in records if record["status"] != "solved"]
    print(f"points = {len(records)}")
    print(f"failed_points = {len(failed)}")
    print(f"minutes = {minutes:.3g}")
    return 1 if failed else 0


# --- report -------------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^(\S+) (\S+)((?: \S+=\S+)*): (.*)$")


def printed_points(text, bench):
    """{(corner, {parameter: value}): {figure: value}} from the lines that 'signoff sim' prints
    for bench; ranges (a..b) are left out."""
    points = {}
    for line in text.splitlines():
        found = FIGURE_LINE.match(line.strip())
        if not found or found.group(1) != bench:
            continue
        at = tuple((name, float(value)) for name, _, value in (item.partition("=") for item in found.group(3).split()))
        figures = {}
        for item in found.group(4).split(", "):
            name, _, value = item.partition("=")
            try:
                figures[name] = float(value)
            except ValueError:
                pass
        points[(found.group(2), at)] = figures
    return points


def transistor_points(text):
    """{(pin_dbm, rload): {figure: value}} of the harvest sweeps at tt."""
    return {(dict(at)["pin_dbm"], dict(at)["rload"]): figures
            for (corner, at), figures in printed_points(text, "harvest").items() if corner == "tt"}


def model_records(folder):
    """The model_sweep record of each corner, from the out folders of make."""
    records = {}
    for corner in CORNERS:
        found = sorted(Path(folder).glob(f"model.{corner}/**/{RECORD}"))
        records[corner] = json.loads(found[0].read_text()) if found else None
    return records


def rows_for(kind, models, transistors):
    """CSV rows of one sweep, every expected point, failures and missing runs included."""
    if kind == "power":
        wanted = [(pin, SWEEP_LOAD_OHM) for pin in POWERS_DBM]
    else:
        wanted = [(SWEEP_POWER_DBM, load) for load in LOADS_OHM]
    rows = []
    for corner in CORNERS:
        record = models.get(corner)
        by_point = {(p["pin_dbm"], p["rload_ohm"]): p for p in record["points"]} if record else {}
        for pin, load in wanted:
            point = by_point.get((pin, load))
            row = {"source": "model", "corner": corner, "pin_dbm": pin, "rload_ohm": load}
            if point is None:
                row["status"] = "failed: no model record"
            else:
                row.update({key: point.get(key) for key in ("vout_v", "efficiency_pct", "ripple_mv")},
                           status=point["status"])
            rows.append(row)
    for pin, load in wanted:
        figures = transistors.get((pin, load))
        row = {"source": "transistors", "corner": "tt", "pin_dbm": pin, "rload_ohm": load}
        if figures is None or "vout_mean_v" not in figures:
            row["status"] = "failed: the run printed no output"
        else:
            row.update(vout_v=figures["vout_mean_v"], efficiency_pct=figures.get("efficiency_pct"),
                       ripple_mv=figures.get("ripple_mv"), status="settled")
        rows.append(row)
    return rows


COLUMNS = ("source", "corner", "pin_dbm", "rload_ohm", "vout_v", "efficiency_pct", "ripple_mv", "status")


def write_csv(path, rows, note, columns=COLUMNS, generator="report"):
    """A table with the generator and its runs named in its first line."""
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by limitpump/sweeps.py {generator} ({note}); do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: _cell(row.get(key)) for key in columns})


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _cell(value):
    if isinstance(value, float):
        return str(int(value)) if value.is_integer() and abs(value) < 1e9 else f"{value:.5g}"
    return "" if value is None else value


def plot_power(path, models, rows):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6.4), sharex=True)
    record = models.get("tt")
    for load in LOADS_OHM:
        points = [p for p in (record or {}).get("points", []) if p["rload_ohm"] == load and p["status"] == "solved"]
        pins = [p["pin_dbm"] for p in points]
        label = f"{load / 1e3:g} k" if load < 1e6 else "1 M"
        top.plot(pins, [p["vout_v"] for p in points], "-", label=f"model tt, {label}")
        bottom.plot(pins, [p["efficiency_pct"] for p in points], "-", label=f"model tt, {label}")
    for corner, style in (("ss_cold", "--"), ("ff_hot", ":")):
        own = [r for r in rows if r["source"] == "model" and r["corner"] == corner and r["status"] == "solved"]
        top.plot([r["pin_dbm"] for r in own], [r["vout_v"] for r in own], "k" + style, label=f"model {corner}, 100 k")
        bottom.plot([r["pin_dbm"] for r in own], [r["efficiency_pct"] for r in own], "k" + style)
    runs = [r for r in rows if r["source"] == "transistors" and r["status"] == "settled"]
    top.plot([r["pin_dbm"] for r in runs], [r["vout_v"] for r in runs], "ko", label="transistors tt, 100 k")
    bottom.plot([r["pin_dbm"] for r in runs], [r["efficiency_pct"] for r in runs], "ko")
    top.axhline(1.0, color="grey", lw=0.8)
    top.axhline(1.8, color="grey", lw=0.8)
    top.set_ylabel("output (V)")
    bottom.set_ylabel("efficiency (%)")
    bottom.set_xlabel("available input power (dBm)")
    top.legend(fontsize=6, ncol=2)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_load(path, rows):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6.4), sharex=True)
    for corner, style in (("tt", "-"), ("ss_cold", "--"), ("ff_hot", ":")):
        own = [r for r in rows if r["source"] == "model" and r["corner"] == corner and r["status"] == "solved"]
        loads = [r["rload_ohm"] / 1e3 for r in own]
        top.semilogx(loads, [r["vout_v"] for r in own], "k" + style, label=f"model {corner}")
        bottom.semilogx(loads, [r["efficiency_pct"] for r in own], "k" + style, label=f"model {corner}")
    runs = [r for r in rows if r["source"] == "transistors" and r["status"] == "settled"]
    top.semilogx([r["rload_ohm"] / 1e3 for r in runs], [r["vout_v"] for r in runs], "ko", label="transistors tt")
    bottom.semilogx([r["rload_ohm"] / 1e3 for r in runs], [r["efficiency_pct"] for r in runs], "ko")
    top.axhline(1.0, color="grey", lw=0.8)
    top.set_ylabel("output at -12 dBm (V)")
    bottom.set_ylabel("efficiency (%)")
    bottom.set_xlabel("load (kOhm)")
    top.legend(fontsize=7)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def report(build=ROOT / "build"):
    build = Path(build)
    models = model_records(build / "sweep")
    minutes = {corner: (record or {}).get("minutes") for corner, record in models.items()}
    model_note = ", ".join(f"{corner} {value:.0f} min" if value else f"{corner} missing"
                           for corner, value in minutes.items())
    RESULTS.mkdir(parents=True, exist_ok=True)
    for kind, text_name in (("power", "sweep_power.txt"), ("load", "sweep_load.txt")):
        text_path = build / text_name
        transistors = transistor_points(text_path.read_text()) if text_path.is_file() else {}
        took = build / f"{text_name[:-4]}.seconds"
        took_note = f"{float(took.read_text()) / 60:.0f} min" if took.is_file() else "time not recorded"
        rows = rows_for(kind, models, transistors)
        note = (f"model: the model_sweep runs that make sweep and make loads share, {model_note}; "
                f"transistors: harvest with the extracted core at tt, {took_note}")
        write_csv(RESULTS / f"sweep_{kind}.csv", rows, note)
        if kind == "power":
            plot_power(RESULTS / "sweep_power.png", models, rows)
        else:
            plot_load(RESULTS / "sweep_load.png", rows)
        missing = [row for row in rows if not row["status"] in ("solved", "settled")]
        print(f"sweep_{kind}: {len(rows)} rows, {len(missing)} failed or missing")
    return 0


PG_TEMPS_C = (0.0, 27.0, 70.0)


def pg_report(build=ROOT / "build"):
    """Power-good thresholds against temperature, each corner trimmed at 27 C as at wafer test."""
    rows = []
    for corner in CORNERS:
        path = Path(build) / f"pg_temp.{corner}.txt"
        points = printed_points(path.read_text(), "pg_threshold") if path.is_file() else {}
        for temp in PG_TEMPS_C:
            figures = points.get((corner, (("temp", temp),)))
            row = {"corner": corner, "temp_c": temp}
            if figures and {"vrise", "vfall"} <= figures.keys():
                row.update(rise_v=figures["vrise"], fall_v=figures["vfall"], status="measured")
            else:
                row["status"] = "failed: the run printed no thresholds"
            rows.append(row)
    RESULTS.mkdir(parents=True, exist_ok=True)
    write_csv(RESULTS / "pg_temperature.csv", rows,
              "make pgtemp: pg_threshold at 0, 27 and 70 C, schematic detector, trimmed at 27 C",
              columns=("corner", "temp_c", "rise_v", "fall_v", "status"), generator="pg")

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, style in (("tt", "-"), ("ss_cold", "--"), ("ff_hot", ":")):
        own = [row for row in rows if row["corner"] == corner and row["status"] == "measured"]
        temps = [row["temp_c"] for row in own]
        axes.plot(temps, [row["rise_v"] for row in own], "k" + style + "o", ms=3, label=f"{corner.split('_')[0]} rising")
        axes.plot(temps, [row["fall_v"] for row in own], "C0" + style + "s", ms=3, label=f"{corner.split('_')[0]} falling")
    axes.axhspan(0.80, 0.95, color="grey", alpha=0.12)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("output at the flag's edge (V)")
    axes.legend(fontsize=6, ncol=3)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(RESULTS / "pg_temperature.png", dpi=90)
    plt.close(figure)
    failed = [row for row in rows if row["status"] != "measured"]
    print(f"pg_temperature: {len(rows)} rows, {len(failed)} failed or missing")
    return 0


def main(argv):
    if argv[1:] == ["model"]:
        return model_bench()
    if argv[1:] == ["report"]:
        return report()
    if argv[1:] == ["pg"]:
        return pg_report()
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
