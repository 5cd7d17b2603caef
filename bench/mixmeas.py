#!/usr/bin/env python3

import argparse
import math
import os
import re
import sys

import numpy as np

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NOT_A_NUMBER = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)

SOURCE_OHMS = 100.0     # differential RF source
PIN_OHMS = 50.0         # each RF pin's half of the source
BOLTZMANN = 1.380649e-23
POINTS_PER_PERIOD = 10  # coarsest time step accepted for a tone
PERIOD_TOLERANCE = 1e-6
BIAS_LOW = 0.5
BIAS_HIGH = 2.0
IM3_SLOPE_RANGE = (2.0, 4.0)
LO_NETS = ("gates", "sum", "dif")
FROZEN_TOLERANCE = 0.01  # of the LO peak at each net


class MeasurementError(Exception):
    pass


class BiasOutOfRange(MeasurementError):
    pass


class NotSettled(MeasurementError):
    """The bias current has not settled, or not inside its window, by the end of the record."""


# WRDATA READER

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to float array, in file order. Rows with
    the wrong field count, fields that are not numbers and NaN or infinite
    values raise MeasurementError. Repeated names are accepted only when the
    columns hold the same data, because `wrdata file time v(x)` writes the
    scale twice.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None

    numbered = [(index + 1, line.split()) for index, line in enumerate(lines) if line.strip()]
    if not numbered:
        raise MeasurementError(f"{path}: file is empty")

    header_line, names = numbered[0]
    if any(NUMBER.fullmatch(name) or NOT_A_NUMBER.fullmatch(name) for name in names):
        raise MeasurementError(f"{path}: line {header_line} is not a header of vector names (set wr_vecnames)")

    rows = []
    for line_number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}: line {line_number} has {len(fields)} fields, header has {len(names)}")
        for field in fields:
            if NOT_A_NUMBER.fullmatch(field):
                raise MeasurementError(f"{path}: line {line_number} holds {field}")
            if not NUMBER.fullmatch(field):
                raise MeasurementError(f"{path}: line {line_number} has a non-numeric field '{field}'")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: data hold a value out of floating-point range")

    columns = {}
    for index, name in enumerate(names):
        if name in columns:
            if not np.array_equal(columns[name], table[:, index]):
                raise MeasurementError(f"{path}: column '{name}' appears twice with different data")
            continue
        columns[name] = table[:, index]
    return columns


def _column_key(name):
    key = name.strip().lower()
    match = re.fullmatch(r"([vi])\((.+)\)", key)
    if match and match.group(1) == "v":
        return match.group(2)
    if match:
        return match.group(2) + "#branch"
    return key


def column(columns, name, source="data"):
    """Return the column called name, accepting v(x) for x and i(x) for x#branch."""
    if name in columns:
        return columns[name]
    hits = [key for key in columns if _column_key(key) == _column_key(name)]
    if len(hits) == 1:
        return columns[hits[0]]
    if hits:
        raise MeasurementError(f"{source}: column '{name}' is ambiguous ({', '.join(hits)})")
    raise MeasurementError(f"{source}: no column '{name}' (columns: {', '.join(columns)})")


# WINDOWING

def integral(time, values):
    return np.sum(np.diff(time) * (values[1:] + values[:-1])) / 2.0


def _trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError("time and values differ in shape")
    if time.size < 2:
        raise MeasurementError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("samples hold NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards (more than one sweep in the file?)")
    return time, values


def window(time, values, start, length):
    """Cut [start, start + length] out of a trace, interpolating both edges."""
    time, values = _trace(time, values)
    if not (math.isfinite(start) and math.isfinite(length) and length > 0):
        raise MeasurementError(f"bad window start {start} length {length}")
    stop = start + length

    # Accept a last sample a hair short of the window end, as left by ngspice at tstop
    slack = PERIOD_TOLERANCE * length
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"window {start:.6g} s to {stop:.6g} s is not covered by data from "
            f"{time[0]:.6g} s to {time[-1]:.6g} s")

    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    cut_time = np.concatenate(([start], time[inside], [stop]))
    cut_values = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return cut_time, cut_values


def window_mean(time, values, start, length):
    cut_time, cut_values = window(time, values, start, length)
    return float(integral(cut_time, cut_values) / length)


def window_minimum(time, values, start, length):
    return float(np.min(window(time, values, start, length)[1]))


def check_whole_periods(freq, length):
    if not (math.isfinite(freq) and freq > 0):
        raise MeasurementError(f"frequency {freq} Hz is not positive")
    periods = freq * length
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE * periods:
        raise MeasurementError(
            f"window of {length:.6g} s holds {periods:.9g} periods of {freq:.6g} Hz, not a whole number")


def tone_amplitude(time, values, freq, start, length):
    """Peak amplitude of the component at freq, by quadrature correlation.

    The mean over the window is removed first, then
    amplitude = 2/T * |integral of v(t) exp(-j 2 pi f t) dt|, by the
    trapezoid rule over the simulator's own time points.
    """
    check_whole_periods(freq, length)
    cut_time, cut_values = window(time, values, start, length)

    # A coarse step makes the trapezoid sum miss the tone without any warning
    largest_step = float(np.max(np.diff(cut_time)))
    if largest_step > 1.0 / (POINTS_PER_PERIOD * freq):
        raise MeasurementError(
            f"time step up to {largest_step:.3g} s is too coarse for {freq:.6g} Hz "
            f"(at most {1.0 / (POINTS_PER_PERIOD * freq):.3g} s)")

    centred = cut_values - integral(cut_time, cut_values) / length
    phasor = np.exp(-2j * np.pi * freq * (cut_time - start))
    return float(2.0 / length * abs(integral(cut_time, centred * phasor)))


# FIGURES

def check_bias(current, design):
    """Reject a bias reference current outside 0.5 to 2 times its design value."""
    if not (math.isfinite(design) and design > 0):
        raise MeasurementError(f"bias design current {design} A is not positive")
    if not math.isfinite(current):
        raise MeasurementError("bias current is not a number")
    if not BIAS_LOW * design <= current <= BIAS_HIGH * design:
        raise BiasOutOfRange(
            f"bias current {current * 1e6:.4g} uA is outside {BIAS_LOW} to {BIAS_HIGH} "
            f"times the design value {design * 1e6:.4g} uA")


def ratio_db(numerator, denominator):
    if not (numerator > 0 and denominator > 0):
        raise MeasurementError(f"cannot take the dB ratio of {numerator:.3g} to {denominator:.3g}")
    return 20.0 * math.log10(numerator / denominator)


def fundamental_db(tone_amplitudes):
    """Mean of the tone amplitudes in dB (dBV of peak)."""
    amplitudes = np.asarray(tone_amplitudes, dtype=float)
    if not np.all(amplitudes > 0):
        raise MeasurementError("a fundamental tone has zero amplitude")
    return float(np.mean(20.0 * np.log10(amplitudes)))


def im3_db(product_amplitudes):
    """Power mean of the third-order products in dB (dBV of peak)."""
    amplitudes = np.asarray(product_amplitudes, dtype=float)
    power = float(np.mean(amplitudes**2))
    if not (math.isfinite(power) and power > 0):
        raise MeasurementError("the third-order products have zero amplitude")
    return 10.0 * math.log10(power)


def iip3(level_dbm, tone_amplitudes, product_amplitudes):
    """Input-referred third-order intercept in dBm.

    level_dbm is the available power per tone of the 100 ohm differential
    source, P = A**2 / (8 * 100 ohm) for an open-circuit differential peak
    amplitude A per tone. The output amplitudes only enter as the ratio of
    fundamentals to products, so their unit does not matter:
    IIP3 = Pin + (P_fund - P_im3) / 2.
    """
    return level_dbm + (fundamental_db(tone_amplitudes) - im3_db(product_amplitudes)) / 2.0


def available_power_dbm(amplitude, resistance=SOURCE_OHMS):
    """Available power in dBm of a source with open-circuit peak amplitude (V)."""
    return 10.0 * math.log10(amplitude**2 / (8.0 * resistance) / 1e-3)


def delivered_power_dbm(amplitude, resistance):
    """Power in dBm of a tone of peak amplitude (V) across a resistance."""
    if not (amplitude > 0 and resistance > 0):
        raise MeasurementError(f"cannot take the power of {amplitude:.3g} V across {resistance:.3g} ohm")
    return 10.0 * math.log10(amplitude**2 / (2.0 * resistance) / 1e-3)


def settle_time(time, current, tail=1e-6, t0=0.0, fraction=0.9):
    """Settle time of a bias start, returned with the final current.

    The final value is the mean over the last `tail` seconds. The settle
    time is the instant, measured from t0, after which the current stays
    above fraction times the final value to the end of the record. The
    threshold crossing is interpolated between samples.
    """
    time, current = _trace(time, current)
    end = float(time[-1])
    if not (math.isfinite(tail) and tail > 0):
        raise MeasurementError(f"tail {tail} s is not positive")
    tail_start = end - tail
    if tail_start < time[0]:
        raise MeasurementError(f"record of {end - time[0]:.6g} s is shorter than the tail of {tail:.6g} s")
    # ngspice with uic stores its first point one step after t = 0, so t0 may
    # precede the record
    if not (math.isfinite(t0) and 0.0 <= t0 <= end):
        raise MeasurementError(f"t0 = {t0} s lies outside 0 to the end of the record")

    final = window_mean(time, current, tail_start, tail)
    if not final > 0:
        raise NotSettled(f"final bias current {final * 1e6:.4g} uA is not positive")
    threshold = fraction * final

    below = np.flatnonzero(current <= threshold)
    if below.size == 0:
        crossing = float(time[0])
    else:
        last = int(below[-1])
        if last == time.size - 1:
            raise NotSettled("bias current is below its threshold at the end of the record")
        before, after = current[last], current[last + 1]
        crossing = float(time[last] + (threshold - before) / (after - before) * (time[last + 1] - time[last]))

    # A crossing inside the tail means the final value was still moving
    if crossing > tail_start:
        raise NotSettled(
            f"bias current settles at {crossing:.6g} s, inside the final-value window "
            f"from {tail_start:.6g} s")
    return max(crossing, t0) - t0, final


def nf_dsb(nf_db_values):
    """DSB noise figure in dB from the mean of the linear noise factors."""
    values = np.asarray(nf_db_values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError("at least two noise figure values are needed")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a noise figure value is not finite")
    if np.any(values < 0):
        raise MeasurementError("a noise figure below 0 dB is not physical")
    return float(10.0 * math.log10(np.mean(10.0 ** (values / 10.0))))


def frozen_lo(peak, frozen, tolerance=FROZEN_TOLERANCE, source="data"):
    """Frozen LO levels of the peak run in mV, each checked against its LO peak.

    peak and frozen hold one differential level for each of the stage-1 gates,
    sum and dif, in that order: the LO peak from the .ac run, and the DC level
    that the injected currents reached.
    """
    peak = np.asarray(peak, dtype=float)
    frozen = np.asarray(frozen, dtype=float)
    if peak.shape != (len(LO_NETS),) or frozen.shape != peak.shape:
        raise MeasurementError(f"{source}: needs one row for each of {', '.join(LO_NETS)}")
    if not (np.all(np.isfinite(peak)) and np.all(np.isfinite(frozen))):
        raise MeasurementError(f"{source}: an LO level is not finite")
    if not peak[0] > 0:
        raise MeasurementError(f"{source}: LO peak at the gates is not positive")
    if not peak[1] * peak[2] < 0:
        raise MeasurementError(f"{source}: LO peaks at sum and dif do not have opposite signs")

    figures = {}
    for net, target, level in zip(LO_NETS, peak, frozen):
        if abs(level - target) > tolerance * abs(target):
            raise MeasurementError(
                f"{source}: frozen LO at {net} is {1e3 * level:.4g} mV, not its peak of {1e3 * target:.4g} mV")
        figures[f"lo_{net}_mv"] = 1e3 * level
    return figures


def measure_noise(conversion, points, start, length=500e-9, if_freq=2e6, rf_freq=2.45e9, *,
                  temp_c, bias_column, bias_design, bias_sign=1, time_column="time",
                  rf_column="rf_emf", if_p="if_p", if_n="if_n", source="data"):
    """DSB noise figure from frozen-LO .noise records and a conversion record.

    conversion holds the RF source EMF and the IF output of a transient run,
    which give the conversion gain from the EMF. points maps an LO operating
    point to (front, baseband): the input-referred noise density of the RF
    band at the EMF in V/rtHz, and the IF output noise density in V/rtHz.
    The RF-band noise converts like the signal, so it enters as a noise
    factor of its own. The baseband noise is referred to the EMF through the
    conversion gain against the source noise of both sidebands.
    """
    time = column(conversion, time_column, source)
    rf = column(conversion, rf_column, source)
    intermediate = column(conversion, if_p, source) - column(conversion, if_n, source)
    check_bias(window_mean(time, bias_sign * column(conversion, bias_column, source), start, length),
               bias_design)
    gain = tone_amplitude(time, intermediate, if_freq, start, length) / tone_amplitude(time, rf, rf_freq, start, length)
    if not gain > 0:
        raise MeasurementError(f"{source}: conversion gain from the EMF is zero")

    if not (math.isfinite(temp_c) and temp_c > -273.15):
        raise MeasurementError(f"temperature {temp_c} C is not physical")
    source_density = 4.0 * BOLTZMANN * (temp_c + 273.15) * SOURCE_OHMS
    if len(points) < 2:
        raise MeasurementError("at least two LO operating points are needed")

    figures = {"gain_emf_db": 20.0 * math.log10(gain)}
    values = []
    for label, (front, baseband) in points.items():
        front = np.asarray(front, dtype=float)
        baseband = np.asarray(baseband, dtype=float)
        for name, density in (("front", front), ("baseband", baseband)):
            if density.size == 0 or not np.all(np.isfinite(density)) or np.any(density <= 0):
                raise MeasurementError(f"{label}: {name} noise density is empty, not finite or not positive")
        front_factor = float(np.mean(front**2)) / source_density
        baseband_factor = float(np.mean(baseband**2)) / (2.0 * gain**2 * source_density)
        if front_factor < 1:
            raise MeasurementError(f"{label}: RF-band noise factor {front_factor:.4g} is below 1")
        figures[f"nf_front_{label}_db"] = 10.0 * math.log10(front_factor)
        figures[f"nf_{label}_db"] = 10.0 * math.log10(front_factor + baseband_factor)
        values.append(figures[f"nf_{label}_db"])
    figures["nf_dsb_db"] = nf_dsb(values)
    return figures


# SUB-COMMANDS

def measure_conversion(columns, start, length=500e-9, if_freq=2e6, rf_freq=2.45e9, *,
                       bias_column, bias_design, bias_sign=1,
                       supply_column="i(vdd)", supply_sign=-1, time_column="time",
                       rf_p="rf_p", rf_n="rf_n", if_p="if_p", if_n="if_n", source="data"):
    time = column(columns, time_column, source)
    rf = column(columns, rf_p, source) - column(columns, rf_n, source)
    intermediate = column(columns, if_p, source) - column(columns, if_n, source)
    supply = supply_sign * column(columns, supply_column, source)
    bias = bias_sign * column(columns, bias_column, source)

    if_amplitude = tone_amplitude(time, intermediate, if_freq, start, length)
    rf_amplitude = tone_amplitude(time, rf, rf_freq, start, length)
    supply_current = window_mean(time, supply, start, length)
    bias_current = window_mean(time, bias, start, length)

    # A wrong sign would turn the supply limit into a free pass
    if not supply_current > 0:
        raise MeasurementError(
            f"{source}: mean supply current {supply_current * 1e3:.4g} mA is not positive (check --supply-sign)")
    check_bias(bias_current, bias_design)

    return {
        "gain_db": ratio_db(if_amplitude, rf_amplitude),
        "if_amplitude_mv": if_amplitude * 1e3,
        "rf_amplitude_mv": rf_amplitude * 1e3,
        "supply_ma": supply_current * 1e3,
        "bias_ua": bias_current * 1e6,
    }


def twotone_levels(columns, start, length=1e-6, f1=2e6, f2=3e6, *, bias_column,
                   bias_design, bias_sign=1, time_column="time", if_p="if_p",
                   if_n="if_n", source="data"):
    """Tone and third-order product amplitudes of one two-tone record."""
    if not (f2 > f1 > 0) or not 2 * f1 - f2 > 0:
        raise MeasurementError(f"tones {f1:.6g} Hz and {f2:.6g} Hz need 0 < 2 f1 - f2 < f1 < f2")
    time = column(columns, time_column, source)
    output = column(columns, if_p, source) - column(columns, if_n, source)
    bias = bias_sign * column(columns, bias_column, source)

    check_bias(window_mean(time, bias, start, length), bias_design)
    tones = [tone_amplitude(time, output, freq, start, length) for freq in (f1, f2)]
    products = [tone_amplitude(time, output, freq, start, length) for freq in (2 * f1 - f2, 2 * f2 - f1)]
    return tones, products


def measure_twotone(low, high, level_low_dbm, level_high_dbm):
    """IIP3 at both levels and the IM3 slope; low and high are (tones, products)."""
    if not level_high_dbm > level_low_dbm:
        raise MeasurementError(
            f"high level {level_high_dbm} dBm must exceed low level {level_low_dbm} dBm")
    slope = (im3_db(high[1]) - im3_db(low[1])) / (level_high_dbm - level_low_dbm)

    # Products at the numerical floor follow the fundamentals at 1 dB/dB and
    # would report a huge IIP3, so such a run is refused.
    if not IM3_SLOPE_RANGE[0] <= slope <= IM3_SLOPE_RANGE[1]:
        raise MeasurementError(
            f"IM3 slope {slope:.3g} dB/dB lies outside {IM3_SLOPE_RANGE[0]} to {IM3_SLOPE_RANGE[1]}, "
            "so the products are not third-order distortion")
    return {
        "iip3_dbm": iip3(level_low_dbm, *low),
        "iip3_high_dbm": iip3(level_high_dbm, *high),
        "im3_slope": slope,
    }


def measure_offset(columns, start, length, lo_freq=2.448e9, *, bias_column, bias_design,
                   bias_sign=1, time_column="time", if_p="if_p", if_n="if_n", source="data"):
    """Mean differential output over whole LO periods."""
    check_whole_periods(lo_freq, length)
    time = column(columns, time_column, source)
    output = column(columns, if_p, source) - column(columns, if_n, source)
    check_bias(window_mean(time, bias_sign * column(columns, bias_column, source), start, length),
               bias_design)
    return {"offset_mv": window_mean(time, output, start, length) * 1e3}


def measure_leakage(columns, start, length, lo_freq=2.448e9, *, bias_column, bias_design,
                    bias_sign=1, time_column="time", rf_p="rf_p", rf_n="rf_n", if_p="if_p",
                    if_n="if_n", source="data"):
    """LO tone at the RF pins and mean differential IF output, RF off.

    The differential tone is given in dBm into the 100 ohm source, and each
    pin's tone in dBm into its own 50 ohm.
    """
    check_whole_periods(lo_freq, length)
    time = column(columns, time_column, source)
    pin_p = column(columns, rf_p, source)
    pin_n = column(columns, rf_n, source)
    output = column(columns, if_p, source) - column(columns, if_n, source)
    check_bias(window_mean(time, bias_sign * column(columns, bias_column, source), start, length),
               bias_design)

    differential = tone_amplitude(time, pin_p - pin_n, lo_freq, start, length)
    figures = {"lo_rf_uv": differential * 1e6,
               "lo_rf_dbm": delivered_power_dbm(differential, SOURCE_OHMS)}
    for label, values in (("p", pin_p), ("n", pin_n)):
        amplitude = tone_amplitude(time, values, lo_freq, start, length)
        figures[f"lo_rf_{label}_uv"] = amplitude * 1e6
        figures[f"lo_rf_{label}_dbm"] = delivered_power_dbm(amplitude, PIN_OHMS)
    figures["lo_rf_cm_uv"] = tone_amplitude(time, (pin_p + pin_n) / 2.0, lo_freq, start, length) * 1e6
    figures["if_dc_mv"] = window_mean(time, output, start, length) * 1e3
    return figures


def measure_startup(ramp, zero, bias_design, tail=1e-6, t0=0.0, notes=None):
    """Settle times of the ramp and zero-current starts; each is (time, current).

    A start that has not settled inside the bias window by the end of its
    record gets the record length as its settle time, which is a lower
    bound, and started_<label> = 0. The record must therefore be longer
    than the settle limit that the figure is held to.
    """
    figures = {}
    for label, (time, current) in (("ramp", ramp), ("zero", zero)):
        try:
            settle, final = settle_time(time, current, tail=tail, t0=t0)
            check_bias(final, bias_design)
            started = 1
        except (NotSettled, BiasOutOfRange) as error:
            settle = float(np.asarray(time, dtype=float)[-1]) - t0
            started = 0
            if notes is not None:
                notes.append(f"{label} start: {error}; settle time set to the record length, a lower bound")
        except MeasurementError as error:
            raise MeasurementError(f"{label} start: {error}") from None
        figures[f"settle_{label}_us"] = settle * 1e6
        figures[f"started_{label}"] = started
    figures["settle_us"] = max(figures["settle_ramp_us"], figures["settle_zero_us"])
    return figures


def measure_standby(columns, start, length, lo_freq=2.448e9, *, bias_column, bias_sign=1,
                    supply_column="i(vdd)", supply_sign=-1, time_column="time", source="data"):
    """Mean supply current with pd high, over whole LO periods.

    The bias reference current is printed beside it and not held to the
    window, since it is meant to be off.
    """
    check_whole_periods(lo_freq, length)
    time = column(columns, time_column, source)
    supply = supply_sign * column(columns, supply_column, source)
    bias = bias_sign * column(columns, bias_column, source)
    return {"standby_ua": window_mean(time, supply, start, length) * 1e6,
            "bias_off_ua": window_mean(time, bias, start, length) * 1e6}


def logic_edges(time, values, source="data"):
    """Times of the falls and rises of a logic trace through half its highest level.

    Returns two lists, falls and rises, each crossing interpolated between samples.
    """
    time, values = _trace(time, values)
    high = float(np.max(values))
    if not high > 0:
        raise MeasurementError(f"{source}: the logic trace never rises above 0 V")
    above = values > high / 2.0
    falls, rises = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        before, after = values[index], values[index + 1]
        crossing = float(time[index] + (high / 2.0 - before) / (after - before) * (time[index + 1] - time[index]))
        (falls if above[index] else rises).append(crossing)
    return falls, rises


def falling_edge(time, values, source="data"):
    """Time of the first fall of a logic trace that starts high."""
    time, values = _trace(time, values)
    falls, rises = logic_edges(time, values, source)
    if not values[0] > np.max(values) / 2.0:
        raise MeasurementError(f"{source}: the logic trace starts low")
    if not falls:
        raise MeasurementError(f"{source}: the logic trace never falls")
    return falls[0]


def band_settle_time(time, values, start, tolerance=0.01, tail=1e-6):
    """Time from start until a trace stays within tolerance of its final value.

    The final value is the mean over the last `tail` seconds, and the band
    is tolerance times its magnitude. Returns the settle time and the final
    value, or raises NotSettled when the trace is still outside its band
    inside the final-value window.
    """
    time, values = _trace(time, values)
    end = float(time[-1])
    if not (math.isfinite(tail) and 0 < tail < end - start):
        raise MeasurementError(f"tail {tail} s does not fit between {start:.6g} s and the end of the record")
    tail_start = end - tail
    final = window_mean(time, values, tail_start, tail)
    band = tolerance * abs(final)
    if not band > 0:
        raise NotSettled(f"final value {final:.4g} is zero")

    after = time >= start
    outside = np.flatnonzero(after & (np.abs(values - final) > band))
    if outside.size == 0:
        return 0.0, final
    last = int(outside[-1])
    if last == time.size - 1:
        raise NotSettled("still outside its band at the end of the record")
    edge = final + np.sign(values[last] - final) * band
    before, after_value = values[last], values[last + 1]
    crossing = float(time[last] + (edge - before) / (after_value - before) * (time[last + 1] - time[last]))
    if crossing > tail_start:
        raise NotSettled(f"settles at {crossing:.6g} s, inside the final-value window from {tail_start:.6g} s")
    return max(crossing - start, 0.0), final


def measure_wake(columns, *, bias_column, bias_design, bias_sign=1, time_column="time",
                 pd_column="pd", tolerance=0.01, tail=1e-6, source="data", notes=None):
    """Wake time from pd falling until the bias current and every bias node settle.

    Every column other than time and pd is a bias node, judged within
    tolerance of its final value. A wake whose bias current ends outside its
    window, or whose nodes have not settled by the end of the record, gets
    the record length after the fall as its wake time, a lower bound, and
    woke = 0. The record must therefore be longer than the wake limit.
    """
    time = column(columns, time_column, source)
    fall = falling_edge(time, column(columns, pd_column, source), source)
    skip = {_column_key(time_column), _column_key(pd_column)}
    nodes = {name: values for name, values in columns.items() if _column_key(name) not in skip}
    if _column_key(bias_column) not in {_column_key(name) for name in nodes}:
        raise MeasurementError(f"{source}: no column '{bias_column}'")
    if len(nodes) < 2:
        raise MeasurementError(f"{source}: no bias node besides the bias current")

    record = float(time[-1]) - fall
    figures = {}
    woke = 1
    for name, values in nodes.items():
        label = _column_key(name)
        if label == _column_key(bias_column):
            values = bias_sign * values
        try:
            settle, final = band_settle_time(time, values, fall, tolerance, tail)
            if label == _column_key(bias_column):
                check_bias(final, bias_design)
                figures["bias_ua"] = final * 1e6
        except (NotSettled, BiasOutOfRange) as error:
            settle = record
            woke = 0
            if notes is not None:
                notes.append(f"{label}: {error}; wake time set to the record length, a lower bound")
        figures[f"wake_{label}_us"] = settle * 1e6
    figures["wake_us"] = max(value for key, value in figures.items() if key.startswith("wake_"))
    figures["woke"] = woke
    return figures


def measure_toggle(columns, early=2e-6, late=3e-6, length=500e-9, if_freq=2e6, rf_freq=2.45e9,
                   lo_freq=2.448e9, tolerance=0.01, *, bias_column, bias_design, bias_sign=1,
                   supply_column="i(vdd)", supply_sign=-1, time_column="time", pd_column="pd",
                   rf_p="rf_p", rf_n="rf_n", if_p="if_p", if_n="if_n", source="data"):
    """Gain, bias settling and standby current of each wake of a toggled pd.

    Each fall of pd starts a wake that lasts until the next rise or the end
    of the record. Its gain is taken in two windows, early and late after the
    fall, and its bias settle time within tolerance of the current over the
    late window. The standby current is the mean supply current over
    the last whole LO periods before each fall that follows a rise.
    """
    time = column(columns, time_column, source)
    falls, rises = logic_edges(time, column(columns, pd_column, source), source)
    if not falls:
        raise MeasurementError(f"{source}: pd never falls")
    rf = column(columns, rf_p, source) - column(columns, rf_n, source)
    intermediate = column(columns, if_p, source) - column(columns, if_n, source)
    bias = bias_sign * column(columns, bias_column, source)
    supply = supply_sign * column(columns, supply_column, source)
    standby_length = 49 / lo_freq

    figures = {}
    gains = []
    for number, fall in enumerate(falls, start=1):
        end = min([rise for rise in rises if rise > fall] + [float(time[-1])])
        if fall + late + length > end:
            raise MeasurementError(
                f"{source}: wake {number} lasts {1e6 * (end - fall):.4g} us, shorter than its late window")
        for label, offset in (("early", early), ("late", late)):
            gain = ratio_db(tone_amplitude(time, intermediate, if_freq, fall + offset, length),
                            tone_amplitude(time, rf, rf_freq, fall + offset, length))
            figures[f"gain_{label}_{number}_db"] = gain
            gains.append(gain)

        # The pull-downs conduct before pd reaches half its level, so the
        # bias is judged only up to the end of the late window.
        inside = (time >= fall) & (time <= fall + late + length)
        try:
            settle, final = band_settle_time(time[inside], bias[inside], fall, tolerance, length)
        except NotSettled as error:
            raise MeasurementError(f"{source}: wake {number}: bias current {error}") from None
        check_bias(final, bias_design)
        figures[f"settle_{number}_us"] = settle * 1e6

        off = [rise for rise in rises if rise < fall]
        if off:
            stop = fall - standby_length / 10.0
            if stop - standby_length < off[-1]:
                raise MeasurementError(f"{source}: power-down before wake {number} is too short")
            figures[f"standby_{number}_ua"] = window_mean(time, supply, stop - standby_length, standby_length) * 1e6

    reference = figures[f"gain_late_{len(falls)}_db"]
    figures["gain_change_db"] = max(abs(gain - reference) for gain in gains)
    figures["settle_us"] = max(figures[f"settle_{number}_us"] for number in range(1, len(falls) + 1))
    figures["wakes"] = len(falls)
    return figures


def measure_bias(columns, tail=1e-6, tolerance=0.01, *, bias_column, bias_sign=1,
                 time_column="time", source="data"):
    """Bias reference current, the mean over the last `tail` seconds of a start.

    The current must stay within tolerance of that mean over the whole tail.
    It is not held to the bias window here, because the rows on this figure
    are the window, and a sample outside it must fail its row, not void it.
    """
    time, current = _trace(column(columns, time_column, source),
                           bias_sign * column(columns, bias_column, source))
    if not (math.isfinite(tail) and 0 < tail <= (time[-1] - time[0]) / 2):
        raise MeasurementError(
            f"{source}: tail {tail:.6g} s is not positive or longer than half the "
            f"{time[-1] - time[0]:.6g} s record")
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise MeasurementError(f"tolerance {tolerance} is not positive")

    start = float(time[-1]) - tail
    final = window_mean(time, current, start, tail)
    cut = window(time, current, start, tail)[1]
    drift = float(np.max(np.abs(cut - final)))
    if drift > tolerance * abs(final):
        raise NotSettled(
            f"{source}: bias current moves by {drift * 1e6:.4g} uA about its final "
            f"{final * 1e6:.4g} uA over the last {tail:.6g} s")
    return {"bias_ua": final * 1e6}


def measure_headroom(columns, start, length=None, *, bias_column, bias_design,
                     bias_sign=1, time_column="time", worst_name="worst", source="data"):
    time = column(columns, time_column, source)
    if length is None:
        length = float(time[-1]) - start
    check_bias(window_mean(time, bias_sign * column(columns, bias_column, source), start, length),
               bias_design)

    figures = {}
    for name, values in columns.items():
        bare = re.fullmatch(r"v\((.+)\)", name)
        match = re.fullmatch(r"margin_(\w+)", bare.group(1) if bare else name)
        if not match:
            continue
        figure = f"{match.group(1)}_mv"
        if figure in figures:
            raise MeasurementError(f"{source}: two margin columns give the figure '{figure}'")
        figures[figure] = window_minimum(time, values, start, length) * 1e3
    if not figures:
        raise MeasurementError(f"{source}: no margin_<name> columns")
    if f"{worst_name}_mv" in figures:
        raise MeasurementError(f"{source}: margin column 'margin_{worst_name}' clashes with the worst figure")
    figures[f"{worst_name}_mv"] = min(figures.values())
    return figures


# COMMAND LINE

def finite_float(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not finite")
    return value


def build_parser():
    parser = argparse.ArgumentParser(
        prog="mixmeas",
        description="Measure Quevix mixer figures from ngspice wrdata files "
                    "(written with wr_singlescale and wr_vecnames). Prints 'name = number' "
                    "lines, or a message on stderr and a non-zero exit when a figure cannot be made.")
    commands = parser.add_subparsers(dest="command", required=True)

    files = argparse.ArgumentParser(add_help=False)
    files.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                       help="run folder holding the wrdata files (default: $SIGNOFF_DIR, else the current folder)")
    files.add_argument("--time-column", default="time", help="name of the time column (default: time)")

    bias = argparse.ArgumentParser(add_help=False)
    bias.add_argument("--bias-column", required=True, help="column of the bias reference current")
    bias.add_argument("--bias-design", type=finite_float, required=True,
                      help="design bias current in A; the mean must lie within 0.5 to 2 times it")
    bias.add_argument("--bias-sign", type=int, choices=(1, -1), default=1,
                      help="multiplies the bias column so that the current reads positive (default: 1)")

    window_start = argparse.ArgumentParser(add_help=False)
    window_start.add_argument("--start", type=finite_float, required=True, help="window start in s")

    differential = argparse.ArgumentParser(add_help=False)
    differential.add_argument("--if-p-column", default="if_p", help="IF positive output (default: if_p)")
    differential.add_argument("--if-n-column", default="if_n", help="IF negative output (default: if_n)")

    conversion = commands.add_parser(
        "conversion", parents=[files, bias, window_start, differential],
        help="conversion gain, supply current and bias current",
        description="Conversion gain from the IF and RF tone amplitudes, mean supply and bias current.")
    conversion.add_argument("--file", default="conversion.txt", help="wrdata file (default: conversion.txt)")
    conversion.add_argument("--length", type=finite_float, default=500e-9,
                            help="window length in s, whole periods of both tones (default: 500e-9)")
    conversion.add_argument("--if-freq", type=finite_float, default=2e6, help="IF tone in Hz (default: 2e6)")
    conversion.add_argument("--rf-freq", type=finite_float, default=2.45e9, help="RF tone in Hz (default: 2.45e9)")
    conversion.add_argument("--rf-p-column", default="rf_p", help="RF positive input (default: rf_p)")
    conversion.add_argument("--rf-n-column", default="rf_n", help="RF negative input (default: rf_n)")
    conversion.add_argument("--supply-column", default="i(vdd)", help="supply source current (default: i(vdd))")
    conversion.add_argument("--supply-sign", type=int, choices=(1, -1), default=-1,
                            help="multiplies the supply column so that drawn current reads positive "
                                 "(default: -1, the ngspice sign of a source delivering current)")

    twotone = commands.add_parser(
        "twotone", parents=[files, bias, window_start, differential],
        help="two-tone IIP3 from a low and a high input level",
        description="Two-tone IIP3 at both levels and the IM3 slope between them. Levels are the "
                    "available power per tone of the 100 ohm source.")
    twotone.add_argument("--file-low", default="twotone_low.txt", help="low-level record (default: twotone_low.txt)")
    twotone.add_argument("--file-high", default="twotone_high.txt",
                         help="high-level record (default: twotone_high.txt)")
    twotone.add_argument("--level-low-dbm", type=finite_float, required=True, help="low level per tone in dBm")
    twotone.add_argument("--level-high-dbm", type=finite_float, required=True, help="high level per tone in dBm")
    twotone.add_argument("--length", type=finite_float, default=1e-6, help="window length in s (default: 1e-6)")
    twotone.add_argument("--f1", type=finite_float, default=2e6, help="lower IF tone in Hz (default: 2e6)")
    twotone.add_argument("--f2", type=finite_float, default=3e6, help="upper IF tone in Hz (default: 3e6)")

    startup = commands.add_parser(
        "startup", parents=[files, bias],
        help="bias settle time after a supply ramp and a zero-current start",
        description="Time until the bias current stays above 90 %% of its final value, for both starts.")
    startup.add_argument("--ramp", default="startup_ramp.txt", help="supply-ramp record (default: startup_ramp.txt)")
    startup.add_argument("--zero", default="startup_zero.txt",
                         help="zero-current start record (default: startup_zero.txt)")
    startup.add_argument("--tail", type=finite_float, default=1e-6,
                         help="final value is the mean over the last TAIL s (default: 1e-6)")
    startup.add_argument("--t0", type=finite_float, default=0.0, help="time origin in s (default: 0)")

    offset = commands.add_parser(
        "offset", parents=[files, bias, window_start, differential],
        help="mean differential IF output over whole LO periods")
    offset.add_argument("--file", default="offset.txt", help="wrdata file (default: offset.txt)")
    offset.add_argument("--length", type=finite_float, required=True,
                        help="window length in s, a whole number of LO periods")
    offset.add_argument("--lo-freq", type=finite_float, default=2.448e9, help="LO in Hz (default: 2.448e9)")

    leakage = commands.add_parser(
        "leakage", parents=[files, bias, window_start, differential],
        help="LO tone at the RF pins and mean IF output, RF off",
        description="LO amplitude at the RF pins by correlation, differential and at each pin, in uV "
                    "and in dBm (into 100 ohm differential, 50 ohm at a pin), and the mean differential "
                    "IF output in mV, all over whole LO periods.")
    leakage.add_argument("--file", default="lo_leakage.txt", help="wrdata file (default: lo_leakage.txt)")
    leakage.add_argument("--length", type=finite_float, required=True,
                         help="window length in s, a whole number of LO periods")
    leakage.add_argument("--lo-freq", type=finite_float, default=2.448e9, help="LO in Hz (default: 2.448e9)")
    leakage.add_argument("--rf-p-column", default="rf_p", help="RF positive input (default: rf_p)")
    leakage.add_argument("--rf-n-column", default="rf_n", help="RF negative input (default: rf_n)")

    standby = commands.add_parser(
        "standby", parents=[files, window_start],
        help="mean supply current with pd high",
        description="Mean supply current over whole LO periods, with the bias current that should be off.")
    standby.add_argument("--bias-column", required=True, help="column of the bias reference current")
    standby.add_argument("--bias-sign", type=int, choices=(1, -1), default=1,
                         help="multiplies the bias column so that the current reads positive (default: 1)")
    standby.add_argument("--file", default="standby.txt", help="wrdata file (default: standby.txt)")
    standby.add_argument("--length", type=finite_float, required=True,
                         help="window length in s, a whole number of LO periods")
    standby.add_argument("--lo-freq", type=finite_float, default=2.448e9, help="LO in Hz (default: 2.448e9)")
    standby.add_argument("--supply-column", default="i(vdd)", help="supply source current (default: i(vdd))")
    standby.add_argument("--supply-sign", type=int, choices=(1, -1), default=-1,
                         help="multiplies the supply column so that drawn current reads positive (default: -1)")

    wake = commands.add_parser(
        "wake", parents=[files, bias],
        help="time from pd falling until every bias node settles",
        description="Time from pd falling until the bias current and every other column stay within "
                    "TOLERANCE of their final values.")
    wake.add_argument("--file", default="wake.txt", help="wrdata file (default: wake.txt)")
    wake.add_argument("--pd-column", default="pd", help="power-down input (default: pd)")
    wake.add_argument("--tolerance", type=finite_float, default=0.01,
                      help="band about each final value, as a fraction of it (default: 0.01)")
    wake.add_argument("--tail", type=finite_float, default=1e-6,
                      help="final value is the mean over the last TAIL s (default: 1e-6)")

    toggle = commands.add_parser(
        "toggle", parents=[files, bias, differential],
        help="gain, bias settling and standby of each wake of a toggled pd",
        description="For each fall of pd: the gain in an early and a late window, the bias settle time, "
                    "and the standby current before it.")
    toggle.add_argument("--file", default="pd_toggle.txt", help="wrdata file (default: pd_toggle.txt)")
    toggle.add_argument("--pd-column", default="pd", help="power-down input (default: pd)")
    toggle.add_argument("--early", type=finite_float, default=2e-6, help="early window after the fall in s (default: 2e-6)")
    toggle.add_argument("--late", type=finite_float, default=3e-6, help="late window after the fall in s (default: 3e-6)")
    toggle.add_argument("--length", type=finite_float, default=500e-9,
                        help="window length in s, whole periods of both tones (default: 500e-9)")

    bias_only = commands.add_parser(
        "bias", parents=[files],
        help="bias reference current at the end of a start",
        description="Mean bias reference current over the last TAIL s of a start from the "
                    "zero-current state, which must stay within TOLERANCE of it.")
    bias_only.add_argument("--bias-column", required=True, help="column of the bias reference current")
    bias_only.add_argument("--bias-sign", type=int, choices=(1, -1), default=1,
                           help="multiplies the bias column so that the current reads positive (default: 1)")
    bias_only.add_argument("--file", default="bias.txt", help="wrdata file (default: bias.txt)")
    bias_only.add_argument("--tail", type=finite_float, default=1e-6,
                           help="final value is the mean over the last TAIL s (default: 1e-6)")
    bias_only.add_argument("--tolerance", type=finite_float, default=0.01,
                           help="band about the final value, as a fraction of it (default: 0.01)")

    headroom = commands.add_parser(
        "headroom", parents=[files, bias, window_start],
        help="minimum of every margin_<name> column",
        description="Minimum over the window of every margin_<name> column in mV, and the worst of them.")
    headroom.add_argument("--file", default="headroom.txt", help="wrdata file (default: headroom.txt)")
    headroom.add_argument("--length", type=finite_float, default=None,
                          help="window length in s (default: to the end of the record)")
    headroom.add_argument("--worst-name", default="worst",
                          help="figure name of the smallest margin, printed as NAME_mv (default: worst)")

    noise = commands.add_parser(
        "noise", parents=[files, bias, window_start, differential],
        help="DSB noise figure averaged over LO operating points",
        description="DSB noise figure at each frozen LO operating point, from the files "
                    "noise_front_LABEL.txt (column inoise_spectrum) and noise_if_LABEL.txt "
                    "(column onoise_spectrum), averaged as linear noise factors. The LO levels that "
                    "the peak run froze at the stage-1 gates, sum and dif must match their LO peaks.")
    noise.add_argument("--file", default="noise_conversion.txt",
                       help="conversion record with the RF EMF (default: noise_conversion.txt)")
    noise.add_argument("--lo-file", default="noise_lo.txt",
                       help="LO peak and frozen level at the stage-1 gates, sum and dif, in columns "
                            "peak and frozen (default: noise_lo.txt)")
    noise.add_argument("--points", nargs="+", default=["zero", "peak"],
                       help="LO operating point labels (default: zero peak)")
    noise.add_argument("--length", type=finite_float, default=500e-9,
                       help="window length in s, whole periods of both tones (default: 500e-9)")
    noise.add_argument("--if-freq", type=finite_float, default=2e6, help="IF tone in Hz (default: 2e6)")
    noise.add_argument("--rf-freq", type=finite_float, default=2.45e9, help="RF tone in Hz (default: 2.45e9)")
    noise.add_argument("--rf-column", default="rf_emf", help="RF source EMF (default: rf_emf)")
    temp = os.environ.get("SIGNOFF_TEMP")
    noise.add_argument("--temp", type=finite_float, default=None if temp is None else finite_float(temp),
                       required=temp is None,
                       help="source temperature in C (default: $SIGNOFF_TEMP)")
    return parser


def _load(arguments, name):
    path = os.path.join(arguments.dir, name)
    return read_wrdata(path), path


def run(arguments):
    bias = {}
    if hasattr(arguments, "bias_design"):
        bias = dict(bias_column=arguments.bias_column, bias_design=arguments.bias_design,
                    bias_sign=arguments.bias_sign)

    if arguments.command == "conversion":
        columns, path = _load(arguments, arguments.file)
        return measure_conversion(
            columns, arguments.start, arguments.length, arguments.if_freq, arguments.rf_freq,
            supply_column=arguments.supply_column, supply_sign=arguments.supply_sign,
            time_column=arguments.time_column, rf_p=arguments.rf_p_column, rf_n=arguments.rf_n_column,
            if_p=arguments.if_p_column, if_n=arguments.if_n_column, source=path, **bias)

    if arguments.command == "twotone":
        levels = []
        for name in (arguments.file_low, arguments.file_high):
            columns, path = _load(arguments, name)
            levels.append(twotone_levels(
                columns, arguments.start, arguments.length, arguments.f1, arguments.f2,
                time_column=arguments.time_column, if_p=arguments.if_p_column,
                if_n=arguments.if_n_column, source=path, **bias))
        return measure_twotone(levels[0], levels[1], arguments.level_low_dbm, arguments.level_high_dbm)

    if arguments.command == "startup":
        records = []
        for name in (arguments.ramp, arguments.zero):
            columns, path = _load(arguments, name)
            current = arguments.bias_sign * column(columns, arguments.bias_column, path)
            records.append((column(columns, arguments.time_column, path), current))
        notes = []
        figures = measure_startup(records[0], records[1], arguments.bias_design, arguments.tail,
                                  arguments.t0, notes)
        for note in notes:
            print(f"mixmeas startup: {note}", file=sys.stderr)
        return figures

    if arguments.command == "offset":
        columns, path = _load(arguments, arguments.file)
        return measure_offset(columns, arguments.start, arguments.length, arguments.lo_freq,
                              time_column=arguments.time_column, if_p=arguments.if_p_column,
                              if_n=arguments.if_n_column, source=path, **bias)

    if arguments.command == "leakage":
        columns, path = _load(arguments, arguments.file)
        return measure_leakage(columns, arguments.start, arguments.length, arguments.lo_freq,
                               time_column=arguments.time_column, rf_p=arguments.rf_p_column,
                               rf_n=arguments.rf_n_column, if_p=arguments.if_p_column,
                               if_n=arguments.if_n_column, source=path, **bias)

    if arguments.command == "standby":
        columns, path = _load(arguments, arguments.file)
        return measure_standby(columns, arguments.start, arguments.length, arguments.lo_freq,
                               bias_column=arguments.bias_column, bias_sign=arguments.bias_sign,
                               supply_column=arguments.supply_column, supply_sign=arguments.supply_sign,
                               time_column=arguments.time_column, source=path)

    if arguments.command == "wake":
        columns, path = _load(arguments, arguments.file)
        notes = []
        figures = measure_wake(columns, time_column=arguments.time_column, pd_column=arguments.pd_column,
                               tolerance=arguments.tolerance, tail=arguments.tail, source=path,
                               notes=notes, **bias)
        for note in notes:
            print(f"mixmeas wake: {note}", file=sys.stderr)
        return figures

    if arguments.command == "toggle":
        columns, path = _load(arguments, arguments.file)
        return measure_toggle(columns, arguments.early, arguments.late, arguments.length,
                              time_column=arguments.time_column, pd_column=arguments.pd_column,
                              if_p=arguments.if_p_column, if_n=arguments.if_n_column, source=path, **bias)

    if arguments.command == "bias":
        columns, path = _load(arguments, arguments.file)
        return measure_bias(columns, arguments.tail, arguments.tolerance, bias_column=arguments.bias_column,
                            bias_sign=arguments.bias_sign, time_column=arguments.time_column, source=path)

    if arguments.command == "headroom":
        columns, path = _load(arguments, arguments.file)
        return measure_headroom(columns, arguments.start, arguments.length, time_column=arguments.time_column,
                                worst_name=arguments.worst_name, source=path, **bias)

    levels, levels_path = _load(arguments, arguments.lo_file)
    lo = frozen_lo(column(levels, "peak", levels_path), column(levels, "frozen", levels_path),
                   source=levels_path)

    conversion, path = _load(arguments, arguments.file)
    points = {}
    for label in arguments.points:
        front, front_path = _load(arguments, f"noise_front_{label}.txt")
        baseband, baseband_path = _load(arguments, f"noise_if_{label}.txt")
        points[label] = (column(front, "inoise_spectrum", front_path),
                         column(baseband, "onoise_spectrum", baseband_path))
    figures = measure_noise(conversion, points, arguments.start, arguments.length, arguments.if_freq,
                            arguments.rf_freq, temp_c=arguments.temp, time_column=arguments.time_column,
                            rf_column=arguments.rf_column, if_p=arguments.if_p_column,
                            if_n=arguments.if_n_column, source=path, **bias)
    return {**figures, **lo}


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        figures = run(arguments)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
    except MeasurementError as error:
        print(f"mixmeas {arguments.command}: {error}", file=sys.stderr)
        return 1

    # Print only once every figure is known, so a failure leaves stdout empty
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
