#!/usr/bin/env python3
"""The real-number model's parameters from block runs at this corner, and its fundamental against the transistor path's."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from decks import simulate  # noqa: E402
from measure import model_fit, spectrum  # noqa: E402

FREQUENCY = 1e6
WINDOW = 1.5e-6  # one whole period, 1.1 us after the QFG short opens, as in the sfdr bench
POINTS = 1024
STREAM = ROOT / "benches" / "data" / "stream.txt"
MODEL = [ROOT / "model" / "stream_tb.sv", ROOT / "model" / "code_stream.sv", ROOT / "model" / "ashquad_model.sv"]
CASES = [ROOT / "tests" / "cases" / "model_calibration_tb.sv", ROOT / "model" / "code_stream.sv", ROOT / "model" / "ashquad_model.sv", ROOT / "rtl" / "aq_cal.sv"]
STRETCH = 0.01  # each review case stretches one resistor's body by 1%
# The transistor cases read 0.003 to 0.157 nA for the leg case over the corners, and 117.9 to 129.8 nA for the
# MSB case at ff_hot over the window settings recorded, 5% either side of its middle.
LEG_TOLERANCE_NA = 1.0
MSB_TOLERANCE = 0.05
HOLD_RATIO = 10  # the converter bench's two gate holds, 1 and 10 GOhm
LOWEST_CORNER = 1e-3  # Hz; a pseudo-resistor corner below the hold's resolution is written as this


def stream_amplitude(vrefh, vrefl):
    """Differential fundamental at the ladders' outputs for the full-scale stream, held for each 32 MS/s sample."""
    codes = []
    for line in STREAM.read_text().splitlines():
        words = line.split()
        if words and not line.startswith("*"):
            codes.append(int("".join(word[0] for word in words[1:9]), 2))
    if len(codes) < 32:
        raise spectrum.MeasureError(f"{STREAM} holds {len(codes)} codes, not a whole period of 32")
    fundamental = 2 * abs(np.fft.rfft(np.array(codes[:32], dtype=float))[1]) / 32
    hold = math.sin(math.pi / 32) / (math.pi / 32)
    # each ladder swings its code's fundamental; the two are in antiphase
    return 2 * fundamental / 256 * (vrefh - vrefl) * hold


# CONVERTER AND TRIM
def converter(folder):
    # the sine on each reference is set from the nominal references; its measured amplitude is what counts
    amplitude = stream_amplitude(0.31, 0.06)
    text = simulate(folder, "model_converter", {"$AMPLITUDE": f"{amplitude:.6g}", "$VCCD": os.environ["SIGNOFF_VCCD"]})
    values = model_fit.printed(text, ["model_offset_100000_a", "model_common_a", "model_vrefh_v", "model_vrefl_v", "model_rcal_ohm",
                                      "model_trim_0_a", "model_trim_63_a", "model_trim_32_half_a"])
    unit, half, offset = model_fit.trim_law(values["model_trim_0_a"], values["model_trim_63_a"],
                                            values["model_offset_100000_a"], values["model_trim_32_half_a"])

    # GM OVER FREQUENCY
    frequency, (vdiff, gm, coupling, bootstrap) = model_fit.read_ac(folder / "model_ac_hold1.txt", 4)
    frequency_10, (_, _, coupling_10, _) = model_fit.read_ac(folder / "model_ac_hold10.txt", 4)
    frequency_short, (_, gm_short, _, _) = model_fit.read_ac(folder / "model_ac_short.txt", 4)
    corner_hold = model_fit.rising_corner(frequency, coupling, model_fit.value_at(frequency, coupling, 1e4))
    corner_hold_10 = model_fit.rising_corner(frequency_10, coupling_10, model_fit.value_at(frequency_10, coupling_10, 1e4))
    bootstrap_hz = model_fit.rising_corner(frequency, bootstrap, model_fit.value_at(frequency, bootstrap, FREQUENCY))
    # between the gates' corner and the bootstrap's, where Gm stands on its low-frequency shelf
    middle = math.sqrt(corner_hold * bootstrap_hz)
    gm_short_s = model_fit.value_at(frequency_short, gm_short, middle).real

    # FULL-SCALE SINE
    # A small-signal Gm would sit above the full-scale fundamental by about three times the third
    # harmonic's share. The converter's own run at full-scale amplitude gives both, so the model takes
    # the small-signal gm_s and the cubic term that together make the measured full-scale Gm.
    time, (positive, negative, input_p, input_n) = spectrum.read_columns(folder / "model_sine.txt", 4)
    current = spectrum.phasors(spectrum.whole_periods(time, positive - negative, FREQUENCY, WINDOW, 1, POINTS), 1, 3)
    voltage = spectrum.phasors(spectrum.whole_periods(time, input_p - input_n, FREQUENCY, WINDOW, 1, POINTS), 1, 3)
    gm_large, gm_small, cubic = model_fit.cubic(voltage, current)

    # The ladder pole carries the ladders' whole loss at 1 MHz, their small DC loss in the switches included.
    return {
        "vrefh_v": values["model_vrefh_v"],
        "vrefl_v": values["model_vrefl_v"],
        "ladder_pole_hz": model_fit.pole_from_gain(abs(model_fit.value_at(frequency, vdiff, FREQUENCY)), FREQUENCY),
        "gm_s": gm_small,
        "gm_dc_s": model_fit.shelf(model_fit.value_at(frequency, gm, middle), middle, gm_short_s,
                                   abs(model_fit.value_at(frequency, gm, FREQUENCY)), corner_hold, bootstrap_hz),
        "gm_short_s": gm_short_s,
        "cubic_per_v2": cubic,
        "highpass_hz": max(model_fit.own_corner(corner_hold_10, corner_hold, HOLD_RATIO), LOWEST_CORNER),
        "bootstrap_hz": bootstrap_hz,
        "offset_a": offset,
        "common_a": values["model_common_a"],
        "trim_unit_a": unit,
        "trim_half_a": half,
        "rcal_ohm": values["model_rcal_ohm"],
    }, {
        "gm_ac_s": abs(model_fit.value_at(frequency, gm, FREQUENCY)),
        "gm_full_scale_s": gm_large,
        "sine_amplitude_v": abs(voltage[1]),
    }


# COMPARATOR
def comparator(folder):
    values = model_fit.printed(simulate(folder, "model_comp", {}),
                               ["model_comp_noise_v", "model_comp_sense", "model_comp_resolved", "model_comp_trip_v"])
    if values["model_comp_sense"] != 1:
        raise spectrum.MeasureError("the comparator decides high for its positive input below the negative one")
    # The decision is high when the input difference plus the offset is positive, so the offset is minus the trip point.
    # A trip point beyond the runs' 10 mV is taken at 10 mV, a bound that comp_offset_resolved = 0 marks.
    return {"comp_offset_v": -values["model_comp_trip_v"], "comp_noise_v": values["model_comp_noise_v"]}, {
        "comp_offset_resolved": values["model_comp_resolved"]}


# MODEL ON THE STREAM
def plusargs(parameters):
    return [f"+{name}={value:.9g}" for name, value in parameters.items()]


def run_model(folder, parameters):
    (folder / "model_parameters.txt").write_text("\n".join(plusargs(parameters)) + "\n")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "model_stream.vvp", *map(str, MODEL)],
                           cwd=folder, capture_output=True, text=True)
    done = build if build.returncode else subprocess.run(
        ["vvp", "-n", "model_stream.vvp", f"+stream={STREAM}", "+out=model_wave.txt", *plusargs(parameters)],
        cwd=folder, capture_output=True, text=True)
    (folder / "model_run.log").write_text(build.stdout + build.stderr + done.stdout + done.stderr)
    if build.returncode or done.returncode or "model_points" not in done.stdout:
        sys.stderr.write(build.stderr[-2000:] + done.stdout[-2000:] + done.stderr[-2000:])
        raise SystemExit("the model run failed")
    return read_samples(folder / "model_wave.txt")


def read_samples(path):
    """Time and the two pin currents that the model's stream bench wrote, one point a line."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise spectrum.MeasureError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 3 or table.shape[0] < POINTS:
        raise spectrum.MeasureError(f"{path} holds {table.shape[0]} lines of {table.shape[1]} columns, not {POINTS} of 3")
    return table[:, 0], table[:, 1], table[:, 2]


def fundamental(time, positive, negative):
    """Fundamental on each output and the third harmonic in dBc, from one whole period of the difference."""
    samples = spectrum.whole_periods(time, positive - negative, FREQUENCY, WINDOW, 1, POINTS)
    amplitudes = spectrum.harmonics(samples, 1, 3)
    return amplitudes[1] / 2, spectrum.level_dbc(amplitudes, 3)


# REVIEW CASES ON THE MODEL
def calibrate(folder, arguments):
    """One calibration of the logic around the model, as the whole-circuit bench runs it."""
    done = subprocess.run(["vvp", "-n", "model_case.vvp", f"+stream={STREAM}", *arguments], cwd=folder, capture_output=True, text=True)
    with open(folder / "model_cases.log", "a") as log:
        log.write(" ".join(arguments) + "\n" + done.stdout + done.stderr)
    if done.returncode:
        raise SystemExit(f"the model's calibration run failed: {done.stdout[-1000:]}{done.stderr[-1000:]}")
    return model_fit.printed(done.stdout, ["case_legs_chopped_v", "case_trim_code", "case_offset_a"])


def cases(folder, transistor_logs):
    """The model's figures for the review cases, from the parameters of a model run in the same folder, and
    each against the transistor case's figure where its run log is given."""
    parameters = dict(word[1:].split("=", 1) for word in (folder / "model_parameters.txt").read_text().split())
    shares = model_fit.printed((folder / "model_converter_run.log").read_text(), ["model_rcal_body_share", "model_msb_body_share"])
    (folder / "model_cases.log").unlink(missing_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "model_case.vvp", *map(str, CASES)],
                           cwd=folder, capture_output=True, text=True)
    if build.returncode:
        raise SystemExit(f"the model's case bench does not compile: {build.stderr[-2000:]}")
    # devices are silent in the transistor cases, so the comparator's noise is off here; plusargs take their first value
    common = ["+comp_noise_v=0", *(f"+{name}={value}" for name, value in parameters.items())]
    equal = calibrate(folder, common)
    msb_error = STRETCH * shares["model_msb_body_share"]
    leg_error = STRETCH * shares["model_rcal_body_share"]
    msb = calibrate(folder, [f"+msb_leg_error={msb_error:.6g}", *common])
    leg = calibrate(folder, [f"+rcal_leg_error={leg_error:.6g}", *common])
    unit, rcal = float(parameters["trim_unit_a"]), float(parameters["rcal_ohm"])
    # as the transistor cases: a code that moved is taken out at the trim law's step, and the leg case is referred over Rp + Rn
    figures = {
        "msb_case_change_na": abs(msb["case_offset_a"] - equal["case_offset_a"] - (msb["case_trim_code"] - equal["case_trim_code"]) * 2 * unit) * 1e9,
        "leg_case_change_na": abs(leg["case_legs_chopped_v"] - equal["case_legs_chopped_v"]) / (rcal * (2 + leg_error)) * 1e9,
    }
    print(f"msb_case_code_equal = {equal['case_trim_code']:.0f}")
    print(f"msb_case_code_long = {msb['case_trim_code']:.0f}")
    missed = []
    for name, value in figures.items():
        print(f"model_{name} = {value:.4g}")
        if transistor_logs:
            transistor = [model_fit.printed(Path(log).read_text(), [name])[name] for log in transistor_logs
                          if re.search(rf"(?m)^{name}\s*=", Path(log).read_text())]
            if len(transistor) != 1:
                raise SystemExit(f"{len(transistor)} of the given logs print {name}")
            tolerance = LEG_TOLERANCE_NA if name.startswith("leg") else MSB_TOLERANCE * transistor[0]
            print(f"transistor_{name} = {transistor[0]:.4g}")
            print(f"difference_{name} = {value - transistor[0]:.4g}")
            if abs(value - transistor[0]) > tolerance:
                missed.append(f"{name} differs by {value - transistor[0]:.4g} nA against {tolerance:.3g} nA")
    if missed:
        raise SystemExit("; ".join(missed))


def main():
    if sys.argv[1:2] == ["cases"]:
        cases(Path(sys.argv[2]).resolve(), sys.argv[3:])
        return
    folder = Path(os.environ["SIGNOFF_DIR"])
    parameters, checks = converter(folder)
    comparator_parameters, comparator_checks = comparator(folder)
    parameters.update(comparator_parameters)
    checks.update(comparator_checks)

    simulate(folder, "model_path", {})
    path_time, (path_p, path_n) = spectrum.read_columns(folder / "model_path_wave.txt", 2)
    transistor, transistor_h3 = fundamental(path_time, path_p, path_n)
    model, model_h3 = fundamental(*run_model(folder, parameters))

    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for name, value in checks.items():
        print(f"{name} = {value:.6g}")
    print(f"gm_ratio = {parameters['gm_s'] / checks['gm_ac_s']:.5g}")
    # The comparator's offset and noise, referred to the output through both legs, against one trim step of two units
    error = model_fit.comparator_error(parameters["comp_offset_v"], parameters["comp_noise_v"], parameters["rcal_ohm"])
    print(f"comp_error_na = {error * 1e9:.4g}")
    print(f"comp_step_share = {error / (2 * parameters['trim_unit_a']):.4g}")
    # The signed trim reaches 63 units either side of no trim current between the outputs
    print(f"trim_span_ua = {63 * parameters['trim_unit_a'] * 1e6:.4g}")
    print(f"fund_model_ua = {model * 1e6:.5g}")
    print(f"fund_transistor_ua = {transistor * 1e6:.5g}")
    print(f"h3_model_dbc = {model_h3:.4g}")
    print(f"h3_transistor_dbc = {transistor_h3:.4g}")
    print(f"fund_error_pct = {model_fit.error_pct(model, transistor):.4g}")


if __name__ == "__main__":
    main()
