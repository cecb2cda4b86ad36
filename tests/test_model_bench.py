import math

import numpy as np
import pytest

from wkmeas import model
from wkmeas.signals import MeasureError

PERIOD = 1e-6


def write_columns(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


# printed figures

def test_values_read_from_echo_lines():
    text = "Circuit: x\npump_capacity_ua_050 = 1.881\nnoise line\nwell_mult_05u = 2.25\n"
    values = model.parse_values(text, ["pump_capacity_ua_050", "well_mult_05u"], "pump")
    assert values == {"pump_capacity_ua_050": 1.881, "well_mult_05u": 2.25}


def test_missing_value_fails():
    with pytest.raises(MeasureError, match="no well_mult_05u"):
        model.parse_values("pump_capacity_ua_050 = 1.881\n", ["pump_capacity_ua_050", "well_mult_05u"], "pump")


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="not a number"):
        model.parse_values("loss_uw = 0.8x\n", ["loss_uw"], "loss")
    with pytest.raises(MeasureError, match="not finite"):
        model.parse_values("loss_uw = nan\n", ["loss_uw"], "loss")


# sink law

def exponential_sink(slope, gate_at_low, temp_c):
    thermal = model.BOLTZMANN_OVER_Q * (temp_c + 273.15)
    gate = np.arange(0.25, 0.75, 0.01)
    return gate, model.SINK_LOW_A * np.exp((gate - gate_at_low) / (slope * thermal))


@pytest.mark.parametrize("slope, gate_at_low, temp_c", [(1.4, 0.42, 27.0), (1.25, 0.50, 70.0)])
def test_sink_law_recovers_its_exponential(slope, gate_at_low, temp_c):
    gate, current = exponential_sink(slope, gate_at_low, temp_c)
    found_slope, found_gate = model.sink_law(gate, current, temp_c)
    assert found_slope == pytest.approx(slope, rel=1e-3)
    assert found_gate == pytest.approx(gate_at_low, abs=1e-4)


def test_sink_law_temperature_sets_the_slope():
    gate, current = exponential_sink(1.4, 0.42, 27.0)
    cold, _ = model.sink_law(gate, current, 0.0)
    assert cold == pytest.approx(1.4 * 300.15 / 273.15, rel=1e-3)


def test_falling_sink_current_fails():
    gate, current = exponential_sink(1.4, 0.42, 27.0)
    with pytest.raises(MeasureError, match="does not rise"):
        model.sink_law(gate, current[::-1], 27.0)


def test_sink_sweep_short_of_a_crossing_fails():
    gate, current = exponential_sink(1.4, 0.42, 27.0)
    with pytest.raises(MeasureError, match="does not reach 1 uA"):
        model.sink_law(gate[:20], current[:20], 27.0)


# pump parameters

def test_output_resistance_from_capacity():
    r_out, r_cts, multiplication = model.pump_parameters(1.3e-6, 2.0, 2.9e-12, 0.5)
    assert r_out == pytest.approx(1.0e6)
    sharing = 4 / (2 * 1e6 * 2.9e-12)
    assert r_cts == pytest.approx((1.0e6 - sharing) / 5)
    assert multiplication == pytest.approx(2.0 / (1 + 5 * r_cts / 1.0e6))


def test_switch_resistance_floors_at_zero():
    r_out, r_cts, multiplication = model.pump_parameters(2.6e-6, 2.0, 2.9e-12, 0.5)
    assert r_out == pytest.approx(0.5e6)
    assert r_cts == 0.0
    assert multiplication == pytest.approx(2.0)


def test_input_level_enters_output_resistance():
    low, _, _ = model.pump_parameters(1.3e-6, 2.0, 2.9e-12, 0.45)
    high, _, _ = model.pump_parameters(1.3e-6, 2.0, 2.9e-12, 0.6)
    assert low == pytest.approx(1.05 / 1.3e-6)
    assert high == pytest.approx(1.8 / 1.3e-6)


def test_nonpositive_capacity_fails():
    with pytest.raises(MeasureError):
        model.pump_parameters(0.0, 2.0, 2.9e-12, 0.5)


# whole circuit at 1 uA

def circuit_table(path, vout_end=1.2, slope_v_per_s=0.0, vin_current=10e-6):
    time = np.linspace(0.0, 150e-6, 15001)
    vout = vout_end + slope_v_per_s * (time - time[-1]) + 5e-3 * np.sin(2 * math.pi * time / PERIOD)
    names = ["time", "v(vout)", "v(vin_pin)", "i(vin_meter)", "v(clk_pin)", "i(vclk_meter)", "i(vload_meter)"]
    columns = [time, vout, np.full_like(time, 0.5), np.full_like(time, vin_current), np.zeros_like(time),
               np.zeros_like(time), np.full_like(time, 1e-6)]
    write_columns(path, names, columns)


def test_circuit_efficiency_and_output(tmp_path):
    circuit_table(tmp_path / "circuit.txt")
    vout, efficiency = model.circuit_figures(tmp_path / "circuit.txt")
    assert vout == pytest.approx(1.2, abs=1e-5)
    assert efficiency == pytest.approx(100 * 1.2e-6 / 5e-6, rel=1e-4)


def test_circuit_still_moving_fails(tmp_path):
    circuit_table(tmp_path / "circuit.txt", slope_v_per_s=2e-3 / 10e-6)
    with pytest.raises(model.Unsettled, match="still moving"):
        model.circuit_figures(tmp_path / "circuit.txt")


def test_circuit_missing_column_fails(tmp_path):
    write_columns(tmp_path / "circuit.txt", ["time", "v(vout)"], [np.linspace(0, 150e-6, 100), np.ones(100)])
    with pytest.raises(MeasureError, match="no column"):
        model.circuit_figures(tmp_path / "circuit.txt")


# model output

def model_line(vout=1.2):
    return f"0.5 1e-06 1 {vout} 4e-07 0.46 5e-06 0.24 1.003 0 1\n"


def test_model_rows_read(tmp_path):
    (tmp_path / "model.txt").write_text(model_line(1.2) + model_line(1.1))
    rows = model.read_model(tmp_path / "model.txt", 2)
    assert [row["vout"] for row in rows] == [1.2, 1.1]
    assert rows[0]["a_cl"] == 1.003


def test_model_short_or_garbled_fails(tmp_path):
    (tmp_path / "model.txt").write_text(model_line())
    with pytest.raises(MeasureError, match="1 points, expected 2"):
        model.read_model(tmp_path / "model.txt", 2)
    (tmp_path / "model.txt").write_text(model_line().replace("0.24", "x"))
    with pytest.raises(MeasureError, match="not a number"):
        model.read_model(tmp_path / "model.txt", 1)
    (tmp_path / "model.txt").write_text(model_line().replace("0.24", "nan"))
    with pytest.raises(MeasureError, match="not finite"):
        model.read_model(tmp_path / "model.txt", 1)


def pump_netlist(sizes):
    lines = [".subckt wk_pump VIN P1 P2 B1 B2 B1N B2N GATE VOUT X4A X4B NW4 VSS"]
    for index, (w, l) in enumerate(sizes):
        phase = "P1" if index % 2 else "P2"
        lines.append(f"X{index} x{index} {phase} sky130_fd_pr__cap_mim_m3_1 l={l} w={w}")
    lines.append("X90 gn1b B1 sky130_fd_pr__cap_mim_m3_1 l=5.33 w=5.33")
    lines.append("X91 xauxa P1 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92")
    lines.append(".ends wk_pump")
    lines.append(".subckt wk_clkgen CLK P1 P2 B1 B2 B1N B2N VIN VSS")
    lines.append("xcfly1 fly1 P1 sky130_fd_pr__cap_mim_m3_1 w=54 l=54")
    lines.append(".ends wk_clkgen")
    return "\n".join(lines) + "\n"


def test_flying_size_is_the_mean_plate(tmp_path):
    path = tmp_path / "netlist.spice"
    path.write_text(pump_netlist([(38, 38)] * 8))
    assert model.flying_size(path) == pytest.approx((38.0, 38.0))
    # one capacitor at half its area moves the mean plate by a sixteenth of the area
    path.write_text(pump_netlist([(38, 38)] * 7 + [(38, 19)]))
    side, _ = model.flying_size(path)
    assert side ** 2 == pytest.approx(38 * 38 * 15 / 16)


def test_flying_size_needs_every_capacitor(tmp_path):
    path = tmp_path / "netlist.spice"
    path.write_text(pump_netlist([(38, 38)] * 7))
    with pytest.raises(MeasureError, match="7 flying capacitors"):
        model.flying_size(path)
    path.write_text("* no pump here\n")
    with pytest.raises(MeasureError, match="no wk_pump"):
        model.flying_size(path)
