import csv
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "poly_tc"
CONFIG = "crossings/poly_tc.toml"
LIMITS = ROOT / "signoff" / "wattkin.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"

CORNERS = ["slow_cold", "fast_hot"]
PROBE_CORNERS = ["tt", "slow_cold", "fast_hot"]
PROBE_TEMPS = [0, 25, 30, 70]
PROBE_DEVICES = [("0p69", 0.69, 100), ("0p35", 0.35, 300)]
LATE_US = 20
HEAD = 0.0592
JOBS = int(os.environ.get("JOBS", "2"))

# the architecture's factor, beside the kit's
ARCHITECTURE_TC1 = -1.47e-3
ARCHITECTURE_TC2 = 2.7e-6
ARCHITECTURE_TNOM = 30

# the regulator's share of the pump's headroom, in nA
REGULATOR_BUDGET_NA = 200

CLKGEN_FIGURES = ["dead_time_ns", "b_margin_min_ns", "b_swing_min_vin", "power_uw", "start_us",
                  "share_min_ns", "share_left_max_v"]
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?"
DEVICE = re.compile(r"^sky130_fd_pr__res_xhigh_po(_\w+)?$", re.I)


class Failure(Exception):
    pass


# kit model

def kit_subckt():
    text = (KIT / "models_resistors.spice").read_text()
    found = re.search(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?^\.ends\s+sky130_fd_pr__res_xhigh_po\s*$",
                      text, re.M | re.S | re.I)
    if not found:
        raise Failure("no sky130_fd_pr__res_xhigh_po subcircuit in models_resistors.spice")
    return found.group(0)


def kit_coefficients(subckt):
    if not re.search(r"leff\s*=\s*\{l-0\.0592\}", subckt):
        raise Failure("the kit's xhigh_po no longer has leff = l - 0.0592")
    model = re.search(rf"\.model\s+resbody\s+r\s+tc1\s*=\s*\{{({NUMBER})({NUMBER})\*sw_sky130_fd_pr__res_xhigh_po_rs\}}"
                      rf"\s+tc2\s*=\s*({NUMBER})\s+tnom\s*=\s*({NUMBER})", subckt, re.I)
    if not model:
        raise Failure("the kit's .model resbody is not of the form tc1 = {a+b*rs} tc2 tnom")
    return tuple(float(value) for value in model.groups())


def sheet_resistance(res):
    name = {"high": "high", "low": "low"}.get(res, "nom")
    text = (KIT / f"parameters_res_{name}.spice").read_text()
    found = re.search(rf"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{{({NUMBER})\+corner_factor\*({NUMBER})\}}", text)
    if not found:
        raise Failure(f"no xhigh_po sheet resistance in parameters_res_{name}.spice")
    # signoff's run decks set corner_factor = 1
    return float(found.group(1)) + float(found.group(2))


def kit_factor(coefficients, res, temp):
    offset, slope, tc2, tnom = coefficients
    tc1 = offset + slope * sheet_resistance(res)
    return 1 + tc1 * (temp - tnom) + tc2 * (temp - tnom) ** 2


def architecture_factor(temp):
    delta = temp - ARCHITECTURE_TNOM
    return 1 + ARCHITECTURE_TC1 * delta + ARCHITECTURE_TC2 * delta ** 2


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def limits():
    rows = {}
    for path in (LIMITS, ROOT / "signoff" / "wattkin.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows.setdefault(row["figure"], row)
    return rows


# generated files

def write_frozen(subckt):
    lines = subckt.splitlines()
    frozen = []
    replaced = False
    skipping = False
    for line in lines:
        if skipping and line.startswith("+"):
            continue
        skipping = False
        if re.match(r"^rbody\s+t1\s+t2\s+resbody\s", line, re.I):
            frozen.append("rbody t1 t2 resbody r = {rbody}")
            replaced = skipping = True
            continue
        frozen.append(line)
    if not replaced:
        raise Failure("no rbody line in the kit's xhigh_po subcircuit")
    text = "\n".join(frozen)
    text = re.sub(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\s", ".subckt xhigh_po_frozen ", text, flags=re.I | re.M)
    text = re.sub(r"^\.ends\s+sky130_fd_pr__res_xhigh_po", ".ends xhigh_po_frozen", text, flags=re.I | re.M)
    (OUT / "xhigh_po_frozen.spice").write_text(
        "* the kit's res_xhigh_po with the body's voltage factors at their zero-bias value of 1,\n"
        "* so that ngspice applies the resbody model's tc1, tc2 and tnom\n" + text + "\n")


def write_probe():
    lines = ["res_xhigh_po over temperature, the kit's subcircuit beside its frozen copy",
             ".include $ROOT/build/poly_tc/xhigh_po_frozen.spice",
             "",
             "* the corner's supply, which nothing else uses",
             "vsupply supply 0 {vdd}",
             "rsupply supply 0 1meg",
             "",
             "vbias bias 0 0.1"]
    for name, width, length in PROBE_DEVICES:
        lines += [f"vkit{name} bias kit{name} 0",
                  f"xkit{name} kit{name} 0 0 sky130_fd_pr__res_xhigh_po_{name} l={length}",
                  f"vfrozen{name} bias frozen{name} 0",
                  f"xfrozen{name} frozen{name} 0 0 xhigh_po_frozen w={width} l={length}"]
    lines += ["", ".control", "set num_threads=1", "op"]
    for name, _, _ in PROBE_DEVICES:
        lines += [f"let value = 0.1 / i(vfrozen{name}) / 1e3",
                  f'echo "frozen_{name}_corner_kohm = $&value"']
    lines += ["dc temp 0 70 5"]
    for name, _, _ in PROBE_DEVICES:
        for kind in ("kit", "frozen"):
            lines.append(f"let r_{kind}{name} = 0.1 / i(v{kind}{name}) / 1e3")
            for temp in PROBE_TEMPS:
                lines += [f"let value = r_{kind}{name}[{temp // 5}]",
                          f'echo "{kind}_{name}_{temp}c_kohm = $&value"']
    lines += [".endc", "", ".end", ""]
    (OUT / "factor.sp").write_text("\n".join(lines))


SHARE = """
* share of B and BN at each edge of the B lines in the last period
* the share pmos conducts while share_bar is low; left is what still stands between the lines
let share_level = rail_avg / 2
let share_min = 1e9
let share_left_max = -1
let shares_found = 1
foreach k 1 2
  if $k = 1
    let t_up = t_p1_rise
  else
    let t_up = t_p2_rise
  end
  if t_up > 0
    let share_on = -1
    let share_off = -1
    let share_on_next = -1
    let share_off_next = -1
    meas tran share_on when v(xclkgen.share_bar$k)=$&share_level fall=1 td=$&t_up > /dev/null
    if share_on > 0
      meas tran share_off when v(xclkgen.share_bar$k)=$&share_level rise=1 td=$&share_on > /dev/null
    end
    if share_off > 0
      meas tran share_on_next when v(xclkgen.share_bar$k)=$&share_level fall=1 td=$&share_off > /dev/null
    end
    if share_on_next > 0
      meas tran share_off_next when v(xclkgen.share_bar$k)=$&share_level rise=1 td=$&share_on_next > /dev/null
    end
    if share_off_next > 0
      let share_gap = abs(v(b$k) - v(b{$k}n))
      meas tran left_rise find share_gap at=$&share_off > /dev/null
      meas tran left_fall find share_gap at=$&share_off_next > /dev/null
      let length_rise = (share_off - share_on) * 1e9
      let length_fall = (share_off_next - share_on_next) * 1e9
      echo "b{$k}_share_rise_ns = $&length_rise"
      echo "b{$k}_share_fall_ns = $&length_fall"
      echo "b{$k}_share_rise_left_v = $&left_rise"
      echo "b{$k}_share_fall_left_v = $&left_fall"
      let share_min = (share_min + length_rise - abs(share_min - length_rise)) / 2
      let share_min = (share_min + length_fall - abs(share_min - length_fall)) / 2
      let share_left_max = (share_left_max + left_rise + abs(share_left_max - left_rise)) / 2
      let share_left_max = (share_left_max + left_fall + abs(share_left_max - left_fall)) / 2
    else
      let shares_found = 0
    end
  else
    let shares_found = 0
  end
end
if shares_found > 0
  echo "share_min_ns = $&share_min"
  echo "share_left_max_v = $&share_left_max"
end
"""


def later(text, pattern, shift):
    found = list(re.finditer(pattern, text, re.M))
    if len(found) != 1:
        raise Failure(f"benches/clkgen.sp: no single line matching {pattern}")
    value = float(found[0].group(2)) + shift
    return text[:found[0].start(2)] + f"{value:g}" + text[found[0].end(2):]


def write_clkgen():
    """Writes both clock generator decks and returns the start of each one's measured period, in us."""
    text = (ROOT / "benches" / "clkgen.sp").read_text()
    window = re.search(r"^let t0 = (\d+(?:\.\d*)?)u\s*$", text, re.M)
    if not window:
        raise Failure("benches/clkgen.sp: no let t0 = ...u line")
    closing = [match.start() for match in re.finditer(r"^\.endc\s*$", text, re.M)]
    if not closing:
        raise Failure("benches/clkgen.sp has no .endc")
    at = closing[-1]
    text = text[:at] + SHARE.lstrip("\n") + text[at:]
    text = re.sub(r"^\.control\s*$", ".save v(xclkgen.share_bar1) v(xclkgen.share_bar2)\n\n.control",
                  text, count=1, flags=re.M)
    (OUT / "clkgen.sp").write_text(text)

    # the same bench measured 20 us later, because at slow_cold the first B pulse comes less
    # than a period before the bench's own window
    text = later(text, r"^(tran\s+\S+\s+)(\d+(?:\.\d*)?)u\b", LATE_US)
    text = later(text, r"^(let t0 = )(\d+(?:\.\d*)?)u\s*$", LATE_US)
    text = later(text, r"^(let t1 = )(\d+(?:\.\d*)?)u\s*$", LATE_US)
    (OUT / "clkgen_late.sp").write_text(text)
    return {"clkgen": float(window.group(1)), "clkgen_late": float(window.group(1)) + LATE_US}


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device_width(tokens, model):
    widths = [token[2:] for token in tokens if token.lower().startswith("w=")]
    suffix = DEVICE.match(model).group(1)
    try:
        if widths:
            return float(widths[0])
        return float(suffix[1:].replace("p", "."))
    except (TypeError, ValueError):
        raise Failure(f"{tokens[0]}: no width in um for {model}")


def scale_line(line, factor, head, held):
    tokens = line.split()
    if not tokens or not tokens[0].lower().startswith("x"):
        return [line], None
    model = next((token for token in tokens[1:] if "=" not in token and DEVICE.match(token)), None)
    if model is None:
        return [line], None
    lengths = [index for index, token in enumerate(tokens) if token.lower().startswith("l=")]
    if len(lengths) != 1:
        raise Failure(f"{tokens[0]}: no single l= on the res_xhigh_po instance")
    value = tokens[lengths[0]][2:]
    try:
        length = float(value)
    except ValueError:
        raise Failure(f"{tokens[0]}: l={value} is not a number in um")
    scaled = head + (length - head) * factor
    tokens[lengths[0]] = f"l={scaled:.4f}"
    lines = [" ".join(tokens)]
    if held:
        # the kit puts half of the poly's capacitance, 1.06e-4 pF/um2 over weff by l + 2.08, on
        # each end; these give back what the new length took away, negative where it added
        width = device_width(tokens, model)
        name = tokens[0][1:]
        change = f"{length:.4f}-{scaled:.4f}"
        for end, node in (("0", tokens[1]), ("1", tokens[2])):
            lines.append(f"c{name}_held{end} {node} {tokens[3]} "
                         f"{{0.53e-16*({width}-0.056+2*sw_polycd)*({change})*sw_fox_poly_cap}}")
    return lines, (tokens[0], length, scaled)


def write_cells(folder, factor, head, held):
    folder.mkdir(parents=True, exist_ok=True)
    changed = []
    for source in sorted((ROOT / "ip").glob("*.spice")):
        lines = []
        for line in logical_lines(source.read_text()):
            new, change = scale_line(line, factor, head, held)
            if change:
                changed.append((source.stem,) + change)
            lines += new
        (folder / source.name).write_text("\n".join(lines) + "\n")
    if not changed:
        raise Failure("no res_xhigh_po instance found in ip/")
    with open(folder / "lengths.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "instance", "drawn_um", "scaled_um"])
        writer.writerows(changed)
    return changed


# runs

def simulate(label, bench, corner, cells):
    name = f"{label}_{bench}_{corner}"
    folder = OUT / "runs" / name
    log = OUT / "runs" / f"{name}.log"
    command = ["signoff", "sim", CONFIG, bench, "-j", "1", "--corner", corner, "--samples", "0",
               "--out", str(folder.relative_to(ROOT)), "-D", f"cells={cells}"]
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
    # signoff's summary line names at most 30 figures, so they are read from ngspice's own log
    summary = [line for line in log.read_text().splitlines() if line.startswith(f"{bench} {corner}:")]
    if not summary or re.search(r"\bError\b|ngspice:", summary[0]):
        status = status or 1
    figures = {}
    deck_log = folder / "spec" / bench / corner / "run.log"
    if deck_log.exists():
        for line in deck_log.read_text().splitlines():
            found = re.match(rf"^(\w+) = ({NUMBER})\s*$", line.strip(), re.I)
            if found:
                figures[found.group(1)] = float(found.group(2))
    print(f"{name}: exit {status}, {len(figures)} figures", flush=True)
    return name, status, figures


def run_all(cases):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda case: simulate(*case), cases))
    return {name: (status, figures) for name, status, figures in results}


def need(results, name, figure, problems):
    status, figures = results[name]
    if status != 0:
        problems.append(f"{name}: signoff sim exited {status} (build/poly_tc/runs/{name}.log)")
    if figure not in figures:
        problems.append(f"{name}: no {figure} (build/poly_tc/runs/{name}.log)")
        return None
    return figures[figure]


def judge(value, low=None, high=None):
    if value is None:
        return "no figure"
    if low is not None and value < low:
        return "not met"
    if high is not None and value > high:
        return "not met"
    return "met"


def number(value, digits=4):
    return "none" if value is None else f"{value:.{digits}g}"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "runs").mkdir(exist_ok=True)
    table = corners()
    rows = limits()
    subckt = kit_subckt()
    coefficients = kit_coefficients(subckt)

    # factor, settled on the frozen copy
    write_frozen(subckt)
    write_probe()
    windows = write_clkgen()
    problems = []
    probe = run_all([("probe", "factor", corner, "ip") for corner in PROBE_CORNERS])
    report = ["# Poly temperature coefficient", "", "## Factor", "",
              "| Device | Res | Model | 0 C | 25 C | 30 C | 70 C |", "|---|---|---|---|---|---|---|"]
    for corner in PROBE_CORNERS:
        res = table[corner].get("res", "typ")
        name = f"probe_factor_{corner}"
        for device, _, _ in PROBE_DEVICES:
            for kind in ("kit", "frozen"):
                values = [need(probe, name, f"{kind}_{device}_{temp}c_kohm", problems) for temp in PROBE_TEMPS]
                if None in values:
                    continue
                cells = [f"{value:.2f} kOhm" if temp == 25 else f"{value / values[1]:.4f}"
                         for temp, value in zip(PROBE_TEMPS, values)]
                report.append(f"| {device} | {res} | {kind} | " + " | ".join(cells) + " |")
                if kind != "frozen":
                    continue
                # the heads keep their own coefficient, which moves these devices by under 1e-5
                own = need(probe, name, f"frozen_{device}_corner_kohm", problems)
                checks = list(zip(PROBE_TEMPS, values)) + [(table[corner]["temp"], own)]
                for temp, value in checks:
                    expected = kit_factor(coefficients, res, temp)
                    if value is None or abs(value / values[1] - expected) > 2e-4:
                        problems.append(f"{name}: {device} at {temp} C reads {number(value)} kOhm against "
                                        f"{values[1]:.5g} at 25 C, the model's factor is {expected:.5f}")
    if problems:
        print("\n".join(report))
        print("\n".join(["", "FAILED:"] + problems))
        return 2

    # scaled copies
    factors = {}
    report += ["", "| Corner | Temperature | Res | Kit factor | Architecture factor |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        temp = table[corner]["temp"]
        res = table[corner].get("res", "typ")
        factors[corner] = kit_factor(coefficients, res, temp)
        report.append(f"| {corner} | {temp} C | {res} | {factors[corner]:.4f} | {architecture_factor(temp):.4f} |")
        for cell, instance, drawn, scaled in write_cells(OUT / "scaled" / corner, factors[corner], HEAD, False):
            print(f"{corner}: {cell} {instance} l={drawn:g} -> {scaled:.4f}")
        write_cells(OUT / "held" / corner, factors[corner], HEAD, True)

    folders = {"drawn": lambda corner: "ip",
               "scaled": lambda corner: f"build/poly_tc/scaled/{corner}",
               "held": lambda corner: f"build/poly_tc/held/{corner}"}
    labels = tuple(folders)
    cases = [(label, bench, corner, folders[label](corner))
             for corner in CORNERS for bench in ("clkgen", "clkgen_late", "ota", "trim") for label in labels]
    results = run_all(cases)

    report += ["", "## Figures", "",
               "| Figure | Limit | " + " | ".join(f"{corner} {label}" for corner in CORNERS for label in labels) + " |",
               "|---|---|" + "---|" * (len(labels) * len(CORNERS))]
    missed = []

    def add(title, limit, values, low=None, high=None):
        cells = []
        for key, value in values:
            verdict = judge(value, low, high)
            if verdict == "not met":
                missed.append(f"{title} at {key}: {number(value)}")
            cells.append(number(value) + (", not met" if verdict == "not met" else ""))
        report.append(f"| {title} | {limit} | " + " | ".join(cells) + " |")

    def bounds(figure):
        row = rows.get(figure)
        if not row or "corners" in row:
            return "", None, None
        low, high = row.get("min"), row.get("max")
        words = [f"at least {low:g}" if low is not None else "", f"at most {high:g}" if high is not None else ""]
        return " ".join(word for word in words if word), low, high

    for bench, window in (("clkgen", ""), ("clkgen_late", f", {LATE_US} us later")):
        for figure in CLKGEN_FIGURES:
            limit, low, high = bounds(f"clkgen.{figure}")
            values = [(f"{corner} {label}", need(results, f"{label}_{bench}_{corner}", figure, problems))
                      for corner in CORNERS for label in labels]
            add(figure + window, limit, values, low, high)
    notes = []
    for bench, start in windows.items():
        for corner in CORNERS:
            for label in labels:
                first = results[f"{label}_{bench}_{corner}"][1].get("start_us")
                if first is not None and first > start - 1:
                    notes.append(f"{label}_{bench}_{corner}: the first B pulse comes at {first:.2f} us, "
                                 f"less than a period before the measured period at {start:g} us")

    for figure, bench in (("ota_supply_na", "ota"), ("divider_current_na", "trim")):
        limit, low, high = bounds(f"{bench}.{figure}")
        values = [(f"{corner} {label}", need(results, f"{label}_{bench}_{corner}", figure, problems))
                  for corner in CORNERS for label in labels]
        add(figure, limit, values, low, high)
    totals = []
    for corner in CORNERS:
        for label in labels:
            supply = results[f"{label}_ota_{corner}"][1].get("ota_supply_na")
            divider = results[f"{label}_trim_{corner}"][1].get("divider_current_na")
            totals.append((f"{corner} {label}", None if supply is None or divider is None else supply + divider))
    add("regulator_na", f"at most {REGULATOR_BUDGET_NA}", totals, None, REGULATOR_BUDGET_NA)
    problems = list(dict.fromkeys(problems))

    if notes:
        report += [""] + notes
    text = "\n".join(report) + "\n"
    (OUT / "summary.md").write_text(text)
    print(text)
    if problems:
        print("\n".join(["FAILED:"] + problems))
        return 2
    if missed:
        print("\n".join(["MISSED:"] + missed))
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Failure as error:
        print(f"FAILED: {error}")
        sys.exit(2)
