# writes doc/output_load.png, output_vin.png, powerup.png and loadstep.png from the run folder of signoff/wattkin.toml given as its argument (build/signoff/wattkin)
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from wkmeas.signals import MeasureError, period_means, read_schedule, read_table

DOC = os.path.dirname(os.path.abspath(__file__))
CORNERS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SUPPLIES = [0.45, 0.5, 0.6]
STYLES = {0.45: ":", 0.5: "--", 0.6: "-"}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(folder):
    values = {}
    try:
        with open(os.path.join(folder, "post.log")) as handle:
            lines = handle.read().splitlines()
    except OSError:
        return values
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, name, legend_right=False):
    if legend_right:
        figure.axes[0].legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.tight_layout()
    figure.savefig(os.path.join(DOC, name), dpi=100)
    plt.close(figure)
    print(f"wrote doc/{name}")


def load_figures(run):
    return {(corner, vdd): figures(os.path.join(run, "spec", "load", f"{corner}_vdd_{vdd:g}"))
            for corner in CORNERS for vdd in SUPPLIES}


def plot_output_against_load(table):
    figure, (axis,) = new_figure()
    for (corner, vdd), values in table.items():
        label = f"{corner}, VIN {vdd:g} V"
        if "vout_noload_v" not in values:
            continue
        if "vout_load_v" in values:
            axis.plot([0, 1], [values["vout_noload_v"], values["vout_load_v"]], STYLES[vdd],
                      color=CORNERS[corner], marker="o", label=label)
        else:
            # no settled loaded output in this run: the no-load point alone, hollow
            axis.plot([0], [values["vout_noload_v"]], "o", markerfacecolor="none",
                      color=CORNERS[corner], label=f"{label},\nno settled figure at 1 uA")
    axis.set_xlabel("load current (uA)")
    axis.set_ylabel("VOUT (V)")
    axis.set_xticks([0, 1])
    axis.grid(True, alpha=0.3)
    save(figure, "output_load.png", legend_right=True)


def plot_output_against_supply(table):
    figure, (axis,) = new_figure()
    for corner, colour in CORNERS.items():
        for key, style, name in (("vout_noload_v", "--", "no load"), ("vout_load_v", "-", "1 uA")):
            points = [(vdd, table[corner, vdd][key]) for vdd in SUPPLIES if key in table[corner, vdd]]
            if points:
                supply, level = zip(*points)
                axis.plot(supply, level, style, color=colour, marker="o", label=f"{corner}, {name}")
    axis.set_xlabel("VIN (V)")
    axis.set_ylabel("VOUT (V)")
    axis.set_xticks(SUPPLIES)
    axis.grid(True, alpha=0.3)
    save(figure, "output_vin.png", legend_right=True)


def plot_power_up(run):
    figure, (output, gate) = new_figure(rows=2)
    for corner, colour in CORNERS.items():
        path = os.path.join(run, "spec", "function", f"{corner}_iload_1u", "function.txt")
        try:
            wave = read_table(path, ["v(vout)", "v(xdut.gate)"])
        except MeasureError as error:
            print(f"skipped {corner}: {error}", file=sys.stderr)
            continue
        time = 1e6 * wave["time"]
        output.plot(time, wave["v(vout)"], color=colour, linewidth=0.8, label=corner)
        gate.plot(time, wave["v(xdut.gate)"], color=colour, linewidth=0.8)
    output.set_ylabel("VOUT (V)")
    output.legend(fontsize=7, loc="lower right")
    gate.set_ylabel("GATE (V)")
    gate.set_xlabel("time from the start of the VIN ramp (us)")
    for axis in (output, gate):
        axis.grid(True, alpha=0.3)
    save(figure, "powerup.png")


def plot_load_step(run):
    figure, (axis,) = new_figure()
    cases = [("tt", 0.5), ("slow_cold", 0.45), ("fast_hot", 0.6), ("fast_hot", 0.45)]
    for corner, vdd in cases:
        folder = os.path.join(run, "spec", "load", f"{corner}_vdd_{vdd:g}")
        try:
            schedule = read_schedule(os.path.join(folder, "schedule.txt"), ["period", "step", "stop"])
            wave = read_table(os.path.join(folder, "load.txt"), ["v(vout)"])
        except MeasureError as error:
            print(f"skipped {corner}, {vdd:g} V: {error}", file=sys.stderr)
            continue
        # each run steps its load once it has settled, so time is taken from its own step
        period, step = schedule["period"], schedule["step"]
        starts, means = period_means(wave["time"], wave["v(vout)"], period, step - 25 * period, schedule["stop"])
        axis.plot(1e6 * (starts + period / 2 - step), means, STYLES[vdd], color=CORNERS[corner],
                  label=f"{corner}, VIN {vdd:g} V")
    axis.axvline(0, color="grey", linewidth=0.6)
    axis.set_xlabel("time from the 0 to 1 uA step (us)")
    axis.set_ylabel("VOUT, clock-period mean (V)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    save(figure, "loadstep.png")


def main(argv):
    if len(argv) != 2 or not os.path.isdir(argv[1]):
        print("usage: python3 doc/plots.py RUN_FOLDER (the run folder of signoff/wattkin.toml)", file=sys.stderr)
        return 2
    run = argv[1]
    table = load_figures(run)
    plot_output_against_load(table)
    plot_output_against_supply(table)
    plot_power_up(run)
    plot_load_step(run)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
