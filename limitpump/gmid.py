"""gm/ID sweeps of the kit's devices, plotted to doc/gmid.png."""
import pathlib
import shutil
import subprocess
import tempfile

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "gmid.sp"
FIGURE = ROOT / "doc" / "gmid.png"
LENGTHS = [0.5, 1, 2, 4]
DEVICES = [
    ("nfet_01v8_lvt", "xn"),
    ("pfet_01v8_lvt", "xp"),
    ("nfet_01v8", "xs"),
]


def run_deck():
    """Run the deck in a temporary folder; return its table and its printed lines."""
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(DECK, folder)
        result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder,
                                capture_output=True, text=True, check=True)
        with open(pathlib.Path(folder) / "gmid.txt") as table:
            names = table.readline().split()
            values = numpy.loadtxt(table)
    columns = {name: values[:, index] for index, name in enumerate(names)}
    printed = [line for line in result.stdout.splitlines() if line.startswith("ron_um")]
    return columns, printed


def device_curves(columns, model, instance):
    """gm/ID, ID/W, gm/gds against VGS for one device at one length."""
    prefix = f"@m.{instance}.msky130_fd_pr__{model}"
    drain_current = numpy.abs(columns[prefix + "[id]"])
    transconductance = columns[prefix + "[gm]"]
    output_conductance = columns[prefix + "[gds]"]
    gm_over_id = transconductance / drain_current
    current_density = drain_current / 1e-6
    intrinsic_gain = transconductance / output_conductance
    return gm_over_id, current_density, intrinsic_gain


def plot(columns):
    gate_source = columns["v-sweep"]
    figure, axes = pyplot.subplots(3, 3, figsize=(9, 7.5), sharex="row")
    for column, (model, prefix) in enumerate(DEVICES):
        for index, length in enumerate(LENGTHS):
            gm_over_id, current_density, intrinsic_gain = device_curves(
                columns, model, f"{prefix}{index + 1}")
            useful = (gate_source > 0.05) & (gm_over_id > 2)
            label = f"L = {length} um"
            axes[0, column].plot(gate_source[useful], gm_over_id[useful], label=label)
            axes[1, column].semilogy(gm_over_id[useful], current_density[useful])
            axes[2, column].semilogy(gm_over_id[useful], intrinsic_gain[useful])
        axes[0, column].set_title(model, fontsize=10)
        axes[0, column].set_xlabel("|VGS| (V)")
        axes[1, column].set_xlabel("gm/ID (1/V)")
        axes[2, column].set_xlabel("gm/ID (1/V)")
    axes[0, 0].set_ylabel("gm/ID (1/V)")
    axes[1, 0].set_ylabel("ID/W (A/m)")
    axes[2, 0].set_ylabel("gm/gds")
    axes[0, 0].legend(fontsize=7)
    for axis in axes.flat:
        axis.grid(True, which="major", alpha=0.4)
        axis.tick_params(labelsize=8)
    figure.suptitle("SKY130 tt, 27 C, |VDS| = 0.5 V, W = 1 um", fontsize=10)
    figure.tight_layout()
    FIGURE.parent.mkdir(exist_ok=True)
    figure.savefig(FIGURE, dpi=64)


def main():
    columns, printed = run_deck()
    plot(columns)
    for line in printed:
        print(line)
    print(f"wrote {FIGURE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
