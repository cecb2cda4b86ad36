import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import numpy as np

from .signals import MeasureError, drift, efficiency_pct, mean_power, period_means, read_table, window_mean

STAGES = 4
CLOCK_HZ = 1e6
BRANCHES = 2
HELD_OUTPUT_V = 1.2
MODEL_LOAD_A = 1e-6
OPEN_VIN_V = 0.45
OPEN_LOAD_A = 1.2e-6
LOOP_VIN_V = (0.45, 0.5, 0.55, 0.6)
LOOP_LOAD_A = (0.0, 0.5e-6, 1e-6)
SINK_LOW_A = 0.1e-6
SINK_HIGH_A = 1e-6
BOLTZMANN_OVER_Q = 8.617333e-5
DRIFT_PERIODS = 10
DRIFT_LIMIT_V = 1e-3
PERIOD_S = 1e-6
WINDOW_S = 10e-6

_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|unable to open|"
                    r"undefined parameter|is not a valid", re.I | re.M)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
_MIM = re.compile(r"(?im)^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$")
_SIZE = re.compile(r"(?i)\b([wl])\s*=\s*([0-9.eE+-]+)")
FLYING_MIN_UM2 = 500.0


def parse_values(text, required, where):
    values = {}
    for name, number in _VALUE.findall(text):
        try:
            values[name] = float(number)
        except ValueError:
            raise MeasureError(f"{where}: {name} = {number} is not a number") from None
    missing = [name for name in required if name not in values]
    if missing:
        raise MeasureError(f"{where}: no {', '.join(missing)}")
    bad = [name for name in required if not math.isfinite(values[name])]
    if bad:
        raise MeasureError(f"{where}: {', '.join(bad)} not finite")
    return values


def compose_deck(deck, header, netlist, root, params=()):
    lines = Path(deck).read_text().replace("$ROOT", str(root)).split("\n")
    top = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    top += [f".param {name}={value}" for name, value in params]
    return "\n".join(top + lines[1:])


def run_deck(folder, name, text, root):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    # the decks' own includes name $ROOT
    environment = dict(os.environ, ROOT=str(root))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment)
    output = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if done.returncode != 0 or _ERROR.search(output):
        raise MeasureError(f"{name}: ngspice failed, see {name}.log")
    return output


def flying_size(netlist):
    """Mean plate of the pump's flying capacitors (a plate on P1 or P2, at least FLYING_MIN_UM2),
    as the square of the same area."""
    text = Path(netlist).read_text()
    start = re.search(r"(?im)^\.subckt\s+wk_pump\b", text)
    if not start:
        raise MeasureError(f"{netlist}: no wk_pump")
    end = re.compile(r"(?im)^\.ends\b").search(text, start.end())
    body = text[start.end():end.start() if end else len(text)]
    areas = []
    for top, bottom, rest in _MIM.findall(body):
        size = {key.lower(): float(value) for key, value in _SIZE.findall(rest)}
        if {top.upper(), bottom.upper()} & {"P1", "P2"} and "w" in size and "l" in size:
            if size["w"] * size["l"] >= FLYING_MIN_UM2:
                areas.append(size["w"] * size["l"])
    if len(areas) != BRANCHES * STAGES:
        raise MeasureError(f"{netlist}: {len(areas)} flying capacitors in wk_pump, expected {BRANCHES * STAGES}")
    side = math.sqrt(sum(areas) / len(areas))
    return side, side


def read_sweep(path):
    try:
        rows = [line.split() for line in Path(path).read_text().split("\n")[1:] if line.strip()]
        data = np.array([[float(field) for field in row] for row in rows])
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected two columns of numbers")
    return data[:, 0], data[:, 1]


def sink_law(gate, current, temp_c):
    """Slope factor, and the gate voltage at SINK_LOW_A, of an exponential through two crossings."""
    if np.any(np.diff(gate) <= 0) or np.any(np.diff(current) <= 0) or np.any(current <= 0):
        raise MeasureError("sink current does not rise with its gate")
    crossings = []
    for level in (SINK_LOW_A, SINK_HIGH_A):
        if not current[0] < level < current[-1]:
            raise MeasureError(f"sink sweep does not reach {level * 1e6:g} uA")
        crossings.append(float(np.interp(math.log(level), np.log(current), gate)))
    thermal = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    slope = (crossings[1] - crossings[0]) / (thermal * math.log(SINK_HIGH_A / SINK_LOW_A))
    return slope, crossings[0]


def pump_parameters(capacity_a, well_mult, c_fly, vin):
    """R_OUT from the capacity into the held output, R_CTS as the part of it that charge sharing
    does not explain, and M net of the R_CTS term of the output equation."""
    if capacity_a <= 0 or well_mult <= 0 or c_fly <= 0:
        raise MeasureError("pump capacity, well multiplication and flying capacitance must be positive")
    r_out = ((STAGES + 1) * vin - HELD_OUTPUT_V) / capacity_a
    r_sharing = STAGES / (BRANCHES * CLOCK_HZ * c_fly)
    r_cts = max(0.0, (r_out - r_sharing) / (STAGES + 1))
    multiplication = well_mult / (1 + (STAGES + 1) * r_cts / r_out)
    return r_out, r_cts, multiplication


class Unsettled(MeasureError):
    """The whole circuit ran but its output had not settled; the figures that rest on it are left out."""


def circuit_figures(path):
    names = ["v(vout)", "v(vin_pin)", "i(vin_meter)", "v(clk_pin)", "i(vclk_meter)", "i(vload_meter)"]
    wave = read_table(path, names)
    time, vout = wave["time"], wave["v(vout)"]
    stop = float(time[-1])
    _, means = period_means(time, vout, PERIOD_S, stop - 2 * DRIFT_PERIODS * PERIOD_S, stop)
    moved = drift(means, DRIFT_PERIODS)
    if moved > DRIFT_LIMIT_V:
        raise Unsettled(f"{path}: output still moving, {1e3 * moved:.2f} mV between the last two groups of {DRIFT_PERIODS} periods")
    start = stop - WINDOW_S
    power_in = mean_power(time, wave["v(vin_pin)"], wave["i(vin_meter)"], start, stop)
    power_in += mean_power(time, wave["v(clk_pin)"], wave["i(vclk_meter)"], start, stop)
    power_out = mean_power(time, vout, wave["i(vload_meter)"], start, stop)
    return window_mean(time, vout, start, stop), efficiency_pct(power_out, power_in)


def run_model(folder, root, params, points):
    folder = Path(folder)
    (folder / "points.txt").write_text("".join(f"{vin:.6g} {load:.6g} {regulate}\n" for vin, load, regulate in points))
    build = ["iverilog", "-g2012", "-o", "eval.vvp"]
    build += [f"-Pwattkin_eval.{name}={value:.9g}" for name, value in params.items()]
    build += [str(Path(root) / "model" / name) for name in ("wattkin_checks.sv", "wattkin.sv", "wattkin_eval.sv")]
    for command in (build, ["vvp", "-n", "eval.vvp", "+points=points.txt", "+out=model.txt"]):
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except FileNotFoundError:
            raise MeasureError(f"{command[0]} not found") from None
        if done.returncode != 0:
            raise MeasureError(f"{command[0]} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return read_model(folder / "model.txt", len(points))


MODEL_COLUMNS = ["vin", "iload", "regulate", "vout", "i_well", "v_gate", "p_in", "efficiency", "a_cl", "fast_limit", "in_regulation"]


def read_model(path, count):
    rows = []
    try:
        lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    for number, fields in enumerate(lines, start=1):
        if len(fields) != len(MODEL_COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(MODEL_COLUMNS)}")
        try:
            row = dict(zip(MODEL_COLUMNS, map(float, fields)))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in row.values()):
            raise MeasureError(f"{path}:{number}: value that is not finite")
        rows.append(row)
    if len(rows) != count:
        raise MeasureError(f"{path}: {len(rows)} points, expected {count}")
    return rows


def measure(folder, root, header, netlist, temp_c, vin, report=print):
    """Runs the blocks, the model and the whole circuit; figures go to report as soon as they stand,
    so the block figures are judged even when the whole circuit does not settle."""
    if abs(vin - 0.5) > 1e-6:
        raise MeasureError(f"the model bench runs at VIN 0.5 V, not {vin}")

    def simulate(name, deck, params=()):
        return run_deck(folder, name, compose_deck(Path(root) / deck, header, netlist, root, params), root)

    def publish(figures):
        for name, value in figures.items():
            report(f"{name} = {value:.6g}")

    # blocks
    fly_w, fly_l = flying_size(netlist)
    blocks = parse_values(simulate("blocks", "benches/model_blocks.sp", [("fly_w", fly_w), ("fly_l", fly_l)]),
                          ["c_fly_pf", "divider_ua"], "blocks")
    gate, current = read_sweep(Path(folder) / "sink.txt")
    sink_slope, sink_gate = sink_law(gate, current, temp_c)

    # the four decks do not depend on one another, so they run side by side, one thread each, which
    # keeps the bench to the loss deck's time in a fault run
    decks = {"pump": "benches/pump.sp", "ota": "benches/ota.sp", "loss": "benches/loss.sp", "circuit": "benches/model_circuit.sp"}
    with ThreadPoolExecutor(len(decks)) as pool:
        running = {name: pool.submit(simulate, name, deck) for name, deck in decks.items()}
    output = {name: job.result() for name, job in running.items()}
    pump = parse_values(output["pump"], ["pump_capacity_ua_050", "pump_open_v_045", "well_mult_05u"], "pump")
    ota = parse_values(output["ota"], ["ota_gain_db", "ota_gate_v", "ota_supply_na"], "ota")
    loss = parse_values(output["loss"], ["loss_uw"], "loss")

    # parameters
    r_out, r_cts, multiplication = pump_parameters(1e-6 * pump["pump_capacity_ua_050"], pump["well_mult_05u"],
                                                   1e-12 * blocks["c_fly_pf"], vin)
    params = {
        "R_OUT": r_out, "R_CTS": r_cts, "M": multiplication,
        "A_OTA": 10 ** (ota["ota_gain_db"] / 20), "V_BALANCE": ota["ota_gate_v"],
        "I_SINK_REF": SINK_LOW_A, "V_GATE_REF": sink_gate, "N_SINK": sink_slope, "TEMP_C": temp_c,
        "I_REG": 1e-9 * ota["ota_supply_na"] + 1e-6 * blocks["divider_ua"], "P_LOSS": 1e-6 * loss["loss_uw"],
    }
    (Path(folder) / "params.txt").write_text("".join(f"{name} {value:.9g}\n" for name, value in params.items()))
    publish({
        "r_out_mohm": 1e-6 * r_out,
        "r_cts_kohm": 1e-3 * r_cts,
        "well_mult": multiplication,
        "sink_slope": sink_slope,
        "c_fly_pf": blocks["c_fly_pf"],
        "i_reg_ua": 1e6 * params["I_REG"],
        "p_loss_uw": loss["loss_uw"],
    })

    # model
    points = [(vin, MODEL_LOAD_A, 1), (OPEN_VIN_V, OPEN_LOAD_A, 0)]
    points += [(level, load, 1) for level in LOOP_VIN_V for load in LOOP_LOAD_A]
    rows = run_model(folder, root, params, points)
    regulated, open_loop, grid = rows[0], rows[1], rows[2:]
    efficiency_model = 100 * regulated["efficiency"]
    publish({
        "loop_gain_pct": max(100 * (row["a_cl"] - 1) for row in grid),
        "model_open_error_mv": 1e3 * abs(open_loop["vout"] - pump["pump_open_v_045"]),
        "open_model_v": open_loop["vout"],
        "vout_model_v": regulated["vout"],
        "efficiency_model_pct": efficiency_model,
    })

    # whole circuit
    vout_circuit, efficiency_circuit = circuit_figures(Path(folder) / "circuit.txt")
    publish({
        "model_error_mv": 1e3 * abs(regulated["vout"] - vout_circuit),
        "model_efficiency_error_pct": efficiency_model - efficiency_circuit,
        "vout_circuit_v": vout_circuit,
        "efficiency_circuit_pct": efficiency_circuit,
    })


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temp_c, vin = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"wkmeas model: needs SIGNOFF_DIR, _HEADER, _NETLIST, _TEMP and _VDD ({error})", file=sys.stderr)
        return 2
    root = Path(__file__).resolve().parent.parent
    try:
        measure(folder, root, header, netlist, temp_c, vin, report=lambda line: print(line, flush=True))
    except Unsettled as error:
        # the simulations ran, so the block and model figures above stand; the rows of the whole
        # circuit find no figure and fail
        print(f"wkmeas model: {error}; model_error_mv and model_efficiency_error_pct not printed", file=sys.stderr)
        return 0
    except MeasureError as error:
        print(f"wkmeas model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
