#!/usr/bin/env python3

import argparse
import math
import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import mixmeas  # noqa: E402
from mixmeas import MeasurementError  # noqa: E402

LO_EMF_PEAK = 0.2           # 400 mVpp differential behind 100 ohm
RF_EMF_PEAK = 28.28e-3      # -30 dBm available, as in the conversion bench
RF_HZ = 2.45e9
LO_HZ = 2.448e9
TWOTONE_HZ = (2.452e9, 2.453e9)
TWOTONE_LO_HZ = 2.45e9
TWOTONE_DBM = (-25.0, -19.0)
BIAS_DESIGN = 50e-6
RF_FIT_RANGE = 0.15         # V at the stage-1 gates
QUAD_FIT_RANGE = 0.12       # V of the RF part at the quad gates
PHASES = 720                # points over one LO period
NGSPICE_MINUTES = 20
MODEL_MINUTES = 5
CONVERSION_START = 200e-9
CONVERSION_LENGTH = 500e-9
TWOTONE_START = 200e-9
TWOTONE_LENGTH = 5e-6       # five periods of the 1 MHz products
STEP_PS = 1.0
SAMPLE_PS = 50.0


# FIT ARITHMETIC

def lo_fundamental(level, transfer, amplitude, phases=PHASES):
    """Peak of the LO-frequency part of transfer(amplitude cos theta).

    level and transfer tabulate a static transfer against its input, which
    must cover the whole swing.
    """
    level = np.asarray(level, dtype=float)
    transfer = np.asarray(transfer, dtype=float)
    if level.ndim != 1 or level.shape != transfer.shape or level.size < 3:
        raise MeasurementError("transfer table must be two equal columns of three or more points")
    if np.any(np.diff(level) <= 0):
        raise MeasurementError("transfer table levels must rise")
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise MeasurementError(f"LO amplitude {amplitude} V is not positive")
    if amplitude > min(-level[0], level[-1]):
        raise MeasurementError(
            f"LO amplitude {amplitude:.4g} V runs past the sweep ({level[0]:.4g} to {level[-1]:.4g} V)")
    theta = 2.0 * np.pi * np.arange(phases) / phases
    values = np.interp(amplitude * np.cos(theta), level, transfer)
    return float(2.0 * np.mean(values * np.cos(theta)))


def lo_mean(level, transfer, amplitude, phases=PHASES):
    """Mean of transfer(amplitude cos theta) over one LO period."""
    theta = 2.0 * np.pi * np.arange(phases) / phases
    return float(np.mean(np.interp(amplitude * np.cos(theta), level, transfer)))


def odd_terms(level, response, span):
    """First- and third-order coefficients of the odd part of a response.

    The odd part (f(x) - f(-x)) / 2 is fitted with x, x**3 and x**5 over
    |x| <= span, so the fifth order does not leak into the third.
    """
    level = np.asarray(level, dtype=float)
    response = np.asarray(response, dtype=float)
    if level.shape != response.shape or level.ndim != 1:
        raise MeasurementError("odd fit needs two equal columns")
    order = np.argsort(level)
    level, response = level[order], response[order]
    if not (level[0] <= -span and level[-1] >= span):
        raise MeasurementError(f"sweep {level[0]:.4g} to {level[-1]:.4g} V does not cover +-{span:.4g} V")
    inside = np.linspace(0.0, span, 25)[1:]
    odd = (np.interp(inside, level, response) - np.interp(-inside, level, response)) / 2.0
    basis = np.column_stack((inside, inside**3, inside**5))
    coefficients, *_ = np.linalg.lstsq(basis, odd, rcond=None)
    return float(coefficients[0]), float(coefficients[1])


def corner_frequency(freq, response):
    """Frequency where the response falls 3 dB below its lowest-frequency value."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=float)
    if freq.ndim != 1 or freq.shape != response.shape or freq.size < 3:
        raise MeasurementError("pole sweep needs two equal columns of three or more points")
    if np.any(np.diff(freq) <= 0) or not np.all(response > 0):
        raise MeasurementError("pole sweep needs rising frequencies and a positive response")
    relative = 20.0 * np.log10(response / response[0])
    below = np.nonzero(relative <= -3.0)[0]
    if below.size == 0:
        raise MeasurementError(f"response stays within 3 dB up to {freq[-1]:.4g} Hz")
    index = below[0]
    if index == 0:
        raise MeasurementError("response is already 3 dB down at the first frequency")
    span = (-3.0 - relative[index - 1]) / (relative[index] - relative[index - 1])
    return float(10.0 ** (math.log10(freq[index - 1]) + span * math.log10(freq[index] / freq[index - 1])))


def compose(paths, stage1, quad):
    """Model parameters from the block figures.

    paths: source_rf, gates_rf, quad_rf (RF: pins over EMF, stage-1 gates
    over pins, quad gates over stage-1 gates, at the RF) and source_lo,
    gates_lo, quad_lo (the same for the LO). stage1: dc_rf and dc_lo (DC gain
    of the RF and LO pairs), cubic_rf (k in x - k x**3 of the RF pair) and
    lo_table (levels, LO part of the outputs). quad: level, first and third
    (odd-order coefficients in the RF part against the LO level) and rest
    (output with no RF part).
    """
    lo_pins = LO_EMF_PEAK * paths["source_lo"]
    lo_gates = lo_pins * paths["gates_lo"]

    # The stage-1 pole acts on the compressed LO, so the DC fundamental is
    # scaled by the pole's loss at the LO frequency.
    lo_quad = lo_fundamental(*stage1["lo_table"], lo_gates) * paths["quad_lo"] / stage1["dc_lo"]

    first = lo_fundamental(quad["level"], quad["first"], lo_quad)
    third = lo_fundamental(quad["level"], quad["third"], lo_quad)
    rest = lo_mean(quad["level"], quad["rest"], lo_quad)
    if not first > 0:
        raise MeasurementError(f"quad conversion {first:.4g} per volt is not positive")

    rf_to_quad = paths["gates_rf"] * paths["quad_rf"]
    gain = rf_to_quad * first / lo_pins
    cubic = paths["gates_rf"] ** 2 * (stage1["cubic_rf"] - third / first * paths["quad_rf"] ** 2)
    return {
        "gain": gain,
        "c3": cubic,
        "offset": rest,
        "lo_pins": lo_pins,
        "lo_gates": lo_gates,
        "lo_quad": lo_quad,
        "quad_first": first,
        "quad_third": third,
    }


# SIMULATIONS

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this through a signoff command bench")
    return value


def run(command, folder, minutes, log):
    with open(os.path.join(folder, log), "w") as handle:
        try:
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=60 * minutes, env=dict(os.environ, OMP_NUM_THREADS="1"))
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"{command[0]} timed out after {minutes} min (log {log})") from None
    if result.returncode != 0:
        raise MeasurementError(f"{' '.join(command)} exited with {result.returncode} (log {log})")


def spice(name, folder, header, netlist):
    """Run bench/NAME.sp with the corner's header and cells in folder."""
    with open(os.path.join(ROOT, "bench", f"{name}.sp")) as handle:
        lines = handle.read().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}", ".options num_threads=1"]
    for line in lines[1:]:
        if line.lower().startswith(".include ") and not os.path.isabs(line.split()[1]):
            line = f".include {os.path.join(ROOT, line.split()[1])}"
        deck.append(line)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    run(["ngspice", "-b", path], folder, NGSPICE_MINUTES, f"{name}.log")
    with open(os.path.join(folder, f"{name}.log")) as handle:
        log = handle.read()
    # gmin stepping after a singular first matrix is only a warning, and the
    # bias check below still refuses a wrong operating point
    for marker in ("Error", "error:", "Timestep too small", "simulation(s) aborted", "interrupted due to error"):
        if marker in log:
            raise MeasurementError(f"{name}: ngspice reports '{marker}' (log {name}.log)")


def read(folder, name):
    return mixmeas.read_wrdata(os.path.join(folder, name))


def check_bias(folder, name):
    current = float(mixmeas.column(read(folder, name), "ibias", name)[0])
    mixmeas.check_bias(current, BIAS_DESIGN)
    return current


def model(folder, parameters, stimulus, stop_s, record):
    """Run the real-number model in Icarus and return its record."""
    build = os.path.join(folder, "model")
    os.makedirs(build, exist_ok=True)
    binary = os.path.join(build, f"{record}.vvp")
    settings = dict(parameters, **stimulus, STEP_PS=STEP_PS, SAMPLE_PS=SAMPLE_PS, STOP_NS=stop_s * 1e9)
    command = ["iverilog", "-g2012", "-o", binary, "-s", "record_tb"]
    for key, value in settings.items():
        command += ["-P", f"record_tb.{key}={value:.12e}"]
    command += [os.path.join(ROOT, "model", "quevix_mixer.sv"), os.path.join(ROOT, "model", "record_tb.sv")]
    run(command, build, MODEL_MINUTES, f"{record}.compile.log")

    # iverilog keeps a parameter's default when -P cannot read the value, and
    # still exits with 0, so any compiler output counts as a failure.
    with open(os.path.join(build, f"{record}.compile.log")) as handle:
        if handle.read().strip():
            raise MeasurementError(f"{record}: iverilog printed messages (log model/{record}.compile.log)")

    output = os.path.join(build, f"{record}.txt")
    run(["vvp", "-n", binary, f"+out={output}"], build, MODEL_MINUTES, f"{record}.log")
    with open(os.path.join(build, f"{record}.log")) as handle:
        log = handle.read()
    if "record_tb: GAIN=" not in log or " rows to " not in log:
        raise MeasurementError(f"{record}: the model record did not finish (log model/{record}.log)")
    printed = dict(pair.split("=") for line in log.splitlines() if line.startswith("record_tb: ")
                   and "=" in line for pair in line.split()[1:])
    for key, value in settings.items():
        if key not in printed or not math.isclose(float(printed[key]), value, rel_tol=1e-6, abs_tol=1e-15):
            raise MeasurementError(f"{record}: the model ran with {key}={printed.get(key)}, not {value:.9e}")
    return mixmeas.read_wrdata(output)


def model_tones(columns, freqs, start, length, source):
    time = mixmeas.column(columns, "time", source)
    output = mixmeas.column(columns, "if_out", source)
    return [mixmeas.tone_amplitude(time, output, freq, start, length) for freq in freqs]


# BLOCK SWEEPS

def block_figures(folder, header, netlist):
    spice("fit_stage1", folder, header, netlist)
    spice("fit_quad", folder, header, netlist)
    spice("fit_ac", folder, header, netlist)
    bias = [check_bias(folder, f"fit_{name}_bias.txt") for name in ("stage1", "quad", "ac")]

    # STAGE 1
    lo = read(folder, "fit_stage1_lo.txt")
    rf = read(folder, "fit_stage1_rf.txt")
    lo_level = mixmeas.column(lo, "v-sweep", "fit_stage1_lo.txt")
    rf_level = mixmeas.column(rf, "v-sweep", "fit_stage1_rf.txt")

    # sum carries +LO and dif -LO, while both carry +RF
    lo_part = (mixmeas.column(lo, "sum") - mixmeas.column(lo, "dif")) / 2.0
    rf_part = (mixmeas.column(rf, "sum") + mixmeas.column(rf, "dif")) / 2.0
    dc_lo, _ = odd_terms(lo_level, lo_part, 0.02)
    dc_rf, third_rf = odd_terms(rf_level, rf_part, RF_FIT_RANGE)
    if not (dc_lo > 0 and dc_rf > 0):
        raise MeasurementError(f"stage-1 DC gains {dc_rf:.4g} and {dc_lo:.4g} must be positive")
    stage1 = {"dc_rf": dc_rf, "dc_lo": dc_lo, "cubic_rf": -third_rf / dc_rf, "lo_table": (lo_level, lo_part)}

    # QUAD
    grid = read(folder, "fit_quad.txt")
    rf_level = mixmeas.column(grid, "v-sweep", "fit_quad.txt")
    lo_level = mixmeas.column(grid, "lo", "fit_quad.txt")
    output = mixmeas.column(grid, "follower", "fit_quad.txt")
    quad_output = mixmeas.column(grid, "quad", "fit_quad.txt")
    levels = np.unique(np.round(lo_level, 9))
    first, third, rest, follower = [], [], [], []
    for level in levels:
        row = np.abs(lo_level - level) < 1e-6
        if np.count_nonzero(row) < 5:
            raise MeasurementError(f"fit_quad.txt: only {np.count_nonzero(row)} RF points at LO {level:.4g} V")
        c1, c3 = odd_terms(rf_level[row], output[row], QUAD_FIT_RANGE)
        first.append(c1)
        third.append(c3)
        rest.append(float(np.interp(0.0, rf_level[row], output[row])))
        q1, _ = odd_terms(rf_level[row], quad_output[row], QUAD_FIT_RANGE)
        follower.append(c1 / q1 if q1 else math.nan)
    quad = {"level": levels, "first": np.array(first), "third": np.array(third), "rest": np.array(rest)}
    middle = np.argmin(np.abs(levels - 0.1))

    # SMALL-SIGNAL PATHS
    paths = {}
    for tag in ("rf", "lo"):
        name = f"fit_ac_{tag}.txt"
        table = read(folder, name)
        pins, gates = mixmeas.column(table, "pins", name)[0], mixmeas.column(table, "gates", name)[0]
        sum_, dif = mixmeas.column(table, "sum", name)[0], mixmeas.column(table, "dif", name)[0]
        if not (pins > 0 and gates > 0 and sum_ > 0 and dif > 0):
            raise MeasurementError(f"{name}: a path has zero gain")
        paths[f"source_{tag}"] = float(pins)
        paths[f"gates_{tag}"] = float(gates / pins)
        paths[f"quad_{tag}"] = float((sum_ + dif) / 2.0 / gates)
    pole = read(folder, "fit_ac_pole.txt")
    pole_hz = corner_frequency(mixmeas.column(pole, "frequency", "fit_ac_pole.txt"),
                               mixmeas.column(pole, "response", "fit_ac_pole.txt"))

    fitted = compose(paths, stage1, quad)
    fitted["pole_hz"] = pole_hz
    fitted.update(paths)
    fitted.update(stage1_rf_db=20 * math.log10(dc_rf), stage1_lo_db=20 * math.log10(dc_lo),
                  stage1_cubic=stage1["cubic_rf"], follower_gain=follower[middle],
                  bias_ua=1e6 * float(np.mean(bias)))
    return fitted


def wake_time(folder, header, netlist):
    """Microseconds from pd falling until the bias has settled, at the corner."""
    spice("wake", folder, header, netlist)
    figures = mixmeas.measure_wake(read(folder, "wake.txt"), bias_column="ibias", bias_design=BIAS_DESIGN,
                                   source="wake.txt")
    wake_us = figures["wake_us"]
    # A wake that never settled reads as the record length, which is no wake time
    if figures.get("woke") != 1:
        raise MeasurementError("wake.txt: the bias did not settle by the end of the record")
    if not (math.isfinite(wake_us) and wake_us > 0):
        raise MeasurementError(f"wake.txt: wake time {wake_us} us is not positive")
    return float(wake_us)


# MODEL RUNS

def model_conversion(folder, parameters, fitted):
    rf_pins = RF_EMF_PEAK * fitted["source_rf"]
    stimulus = {"RF1_HZ": RF_HZ, "RF1_V": rf_pins, "RF2_HZ": RF_HZ, "RF2_V": 0.0,
                "LO_HZ": LO_HZ, "LO_V": fitted["lo_pins"]}
    record = model(folder, parameters, stimulus, CONVERSION_START + CONVERSION_LENGTH, "conversion")
    (amplitude,) = model_tones(record, [2e6], CONVERSION_START, CONVERSION_LENGTH, "model conversion")
    return mixmeas.ratio_db(amplitude, rf_pins)


def model_twotone(folder, parameters, fitted, levels_dbm=TWOTONE_DBM):
    results = []
    for level in levels_dbm:
        emf = math.sqrt(8.0 * mixmeas.SOURCE_OHMS * 1e-3 * 10.0 ** (level / 10.0))
        pins = emf * fitted["source_rf"]
        stimulus = {"RF1_HZ": TWOTONE_HZ[0], "RF1_V": pins, "RF2_HZ": TWOTONE_HZ[1], "RF2_V": pins,
                    "LO_HZ": TWOTONE_LO_HZ, "LO_V": fitted["lo_pins"]}
        tag = "twotone_" + f"{level:+.1f}".replace("+", "p").replace("-", "m").replace(".", "_") + "dbm"
        record = model(folder, parameters, stimulus, TWOTONE_START + TWOTONE_LENGTH, tag)
        amplitudes = model_tones(record, [2e6, 3e6, 1e6, 4e6], TWOTONE_START, TWOTONE_LENGTH, tag)
        results.append((amplitudes[:2], amplitudes[2:]))
    return results


def transistor_conversion(folder, header, netlist):
    spice("conversion", folder, header, netlist)
    figures = mixmeas.measure_conversion(read(folder, "conversion.txt"), CONVERSION_START, CONVERSION_LENGTH,
                                         bias_column="ibias", bias_design=BIAS_DESIGN, source="conversion.txt")
    return figures["gain_db"]


def write_im3(folder, levels_dbm, results):
    """Output tone and product levels in dBV against the level per tone."""
    with open(os.path.join(folder, "model_im3.csv"), "w") as handle:
        handle.write("level_dbm,fundamental_dbv,im3_dbv,iip3_dbm\n")
        for level, (tones, products) in zip(levels_dbm, results):
            handle.write(f"{level:.6g},{mixmeas.fundamental_db(tones):.6g},{mixmeas.im3_db(products):.6g},"
                         f"{mixmeas.iip3(level, tones, products):.6g}\n")


def write_parameters(folder, parameters, fitted):
    with open(os.path.join(folder, "quevix_mixer.params"), "w") as handle:
        handle.write(f"# quevix_mixer parameters fitted at {os.environ.get('SIGNOFF_CORNER', '?')} by model/fit.py\n")
        for key, value in parameters.items():
            handle.write(f"{key} = {value:.6e}\n")
        handle.write("# block figures\n")
        for key, value in fitted.items():
            if isinstance(value, float):
                handle.write(f"# {key} = {value:.6e}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the real-number model at the signoff corner")
    parser.add_argument("--no-transistors", action="store_true",
                        help="skip the transistor conversion run (model sweeps only)")
    parser.add_argument("--im3-levels", type=mixmeas.finite_float, nargs="+", metavar="DBM",
                        help="also run the model's two-tone record at these levels per tone and "
                             "write model_im3.csv into the run folder")
    arguments = parser.parse_args(argv)

    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        for tool in ("ngspice", "iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise MeasurementError(f"{tool} is not installed")

        fitted = block_figures(folder, header, netlist)
        wake_us = wake_time(folder, header, netlist)
        parameters = {"GAIN": fitted["gain"], "C3": fitted["c3"], "OFFSET": fitted["offset"],
                      "POLE_HZ": fitted["pole_hz"], "T_WAKE_NS": 1e3 * wake_us}
        write_parameters(folder, parameters, fitted)
        for key in ("bias_ua", "stage1_rf_db", "stage1_lo_db", "source_rf", "gates_rf", "quad_rf",
                    "lo_pins", "lo_quad", "follower_gain"):
            print(f"{key} = {fitted[key]:.6g}")
        print(f"gain_per_volt = {parameters['GAIN']:.6g}")
        print(f"c3_per_volt2 = {parameters['C3']:.6g}")
        print(f"offset_mv = {1e3 * parameters['OFFSET']:.6g}")
        print(f"pole_mhz = {1e-6 * parameters['POLE_HZ']:.6g}")
        print(f"wake_us = {wake_us:.6g}")

        model_gain = model_conversion(folder, parameters, fitted)
        print(f"model_gain_db = {model_gain:.6g}")
        low, high = model_twotone(folder, parameters, fitted)
        figures = mixmeas.measure_twotone(low, high, *TWOTONE_DBM)
        print(f"iip3_dbm = {figures['iip3_dbm']:.6g}")
        print(f"iip3_high_dbm = {figures['iip3_high_dbm']:.6g}")

        if arguments.im3_levels:
            write_im3(folder, arguments.im3_levels, model_twotone(folder, parameters, fitted, arguments.im3_levels))

        if not arguments.no_transistors:
            transistor_gain = transistor_conversion(folder, header, netlist)
            print(f"transistor_gain_db = {transistor_gain:.6g}")
            print(f"gain_error_db = {abs(model_gain - transistor_gain):.6g}")
    except MeasurementError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
