#!/usr/bin/env python3
"""Figures of the whole-circuit benches, read from the columns that the decks write with wrdata."""

import argparse
import math
import sys

import numpy as np

CLOCK_HZ = 345.6e3
LEAK_CLOCKS = 16
BAND_V = 2e-3
SAMPLE_LEAD_S = 20e-9  # the SAR's sample is taken just ahead of the rising clk edge
BIQUAD_SETTLED_S = 4 * 45e-6  # four of the biquad's slowest time constants at code 8
CORNER_DISTANCE_V = 5e-3  # least distance from equilibrium that the corner fit reads


class MeasureError(Exception):
    pass


# READING

def read_columns(path, names):
    """The named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    width = len(header)
    try:
        table = np.array([[float(word) for word in row] for row in rows if len(row) == width])
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from None
    if len(table) != len(rows):
        raise MeasureError(f"{path} has {len(rows) - len(table)} short or long lines")
    wanted = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path} has no column {name} (it has {' '.join(header)})")
        wanted[name] = table[:, header.index(name)]
    time = wanted[names[0]]
    if len(time) < 3 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has no rising time column")
    return wanted


# EDGES AND SAMPLES

def rising_edges(time, wave, level):
    """Times where wave crosses level going up, by linear interpolation."""
    above = wave >= level
    where = np.nonzero(~above[:-1] & above[1:])[0]
    return time[where] + (level - wave[where]) * (time[where + 1] - time[where]) / (wave[where + 1] - wave[where])


def first_rise(time, wave, level, name):
    edges = rising_edges(time, wave, level)
    if not len(edges):
        raise MeasureError(f"{name} never rises through {level:g} V")
    return edges[0]


def samples(time, wave, instants):
    return np.interp(instants, time, wave)


def sample_instants(time, clock, level):
    """The SAR's sampling instants, just ahead of each rising clk edge."""
    edges = rising_edges(time, clock, level)
    if len(edges) < 2:
        raise MeasureError("clk has fewer than two rising edges")
    return edges - SAMPLE_LEAD_S


# GAIN

def fit_terms(t, y, hertz, decay_s=None):
    """Least-squares sine, cosine, offset and, if asked, decaying-offset terms of a tone of known frequency."""
    omega = 2 * math.pi * hertz
    basis = [np.sin(omega * t), np.cos(omega * t), np.ones_like(t)]
    if decay_s:
        basis.append(np.exp(-(t - t[0]) / decay_s))
    matrix = np.vstack(basis).T
    coefficients, *_ = np.linalg.lstsq(matrix, y, rcond=None)
    return coefficients, y - matrix @ coefficients


def sine_fit(t, y, hertz, decay_s=None):
    """Amplitude and phase of the tone, and the fit's residue."""
    coefficients, residue = fit_terms(t, y, hertz, decay_s)
    return math.hypot(coefficients[0], coefficients[1]), math.atan2(coefficients[1], coefficients[0]), residue


def gain(path, start_s, cycles, hertz, decay_s, clock_level):
    columns = read_columns(path, ["time", "clk", "srcp", "srcn", "outp", "outn"])
    time = columns["time"]
    instants = sample_instants(time, columns["clk"], clock_level)
    stop = start_s + cycles / hertz
    if time[-1] < stop:
        raise MeasureError(f"the record ends at {time[-1]:.6g} s, before the fit window's end at {stop:.6g} s")
    chosen = instants[(instants > start_s) & (instants <= stop)]
    if len(chosen) < 8 * cycles:
        raise MeasureError(f"only {len(chosen)} samples in the fit window")
    vin = samples(time, columns["srcp"] - columns["srcn"], chosen)
    vout = samples(time, columns["outp"] - columns["outn"], chosen)
    amplitude_in, phase_in, _ = sine_fit(chosen, vin, hertz)
    amplitude_out, phase_out, residue = sine_fit(chosen, vout, hertz, decay_s)
    if amplitude_in <= 0 or amplitude_out <= 0:
        raise MeasureError("no tone in the fit window")
    return {
        "gain_1k_db": 20 * math.log10(amplitude_out / amplitude_in),
        "tone_in_mv": 1e3 * amplitude_in,
        "tone_out_mv": 1e3 * amplitude_out,
        "phase_deg": math.degrees((phase_out - phase_in + math.pi) % (2 * math.pi) - math.pi),
        "fit_residue_mv": 1e3 * float(np.sqrt(np.mean(residue ** 2))),
    }


# WAKE-UP

def settled_value(instants, values, decay_s, span_s):
    """Final value and remaining residue from whole-leak-period averages over the end of the record.

    Averages over whole leak periods remove the clock-rate ripple. The residue decays with the known
    high-pass time constant, so an offset and that one exponential are fitted by least squares; an
    extrapolation from differences would multiply microvolt errors of the averages a hundredfold.
    """
    period = LEAK_CLOCKS / CLOCK_HZ
    end = instants[-1]
    count = int(span_s / period + 1e-9)
    if count < 3:
        raise MeasureError(f"a settling span of {span_s:.6g} s holds fewer than three leak periods")
    centres, averages = [], []
    for index in range(count):
        stop = end - index * period
        chosen = (instants > stop - period) & (instants <= stop)
        if np.count_nonzero(chosen) < LEAK_CLOCKS - 1:
            raise MeasureError(f"a settling window ending at {stop:.6g} s holds {np.count_nonzero(chosen)} samples, not a whole leak period")
        centres.append(float(np.mean(instants[chosen])))
        averages.append(float(np.mean(values[chosen])))
    centres, averages = np.array(centres), np.array(averages)
    decay = np.exp(-(centres - centres.min()) / decay_s)
    matrix = np.vstack([np.ones_like(decay), decay]).T
    (final, amplitude), *_ = np.linalg.lstsq(matrix, averages, rcond=None)
    return float(final), float(amplitude * np.exp(-(end - centres.min()) / decay_s))


def wake(path, span_s, decay_s, clock_level, stop_s=None):
    columns = read_columns(path, ["time", "clk", "en", "ready", "outp", "outn"])
    time = columns["time"]
    level = clock_level
    instants = sample_instants(time, columns["clk"], level)
    if stop_s is not None:
        if time[-1] < stop_s:
            raise MeasureError(f"the record ends at {time[-1]:.6g} s, before {stop_s:.6g} s")
        instants = instants[instants <= stop_s]
    t_en = first_rise(time, columns["en"], level, "en")
    t_ready = first_rise(time, columns["ready"], level, "ready")
    out = samples(time, columns["outp"] - columns["outn"], instants)
    final, residue = settled_value(instants, out, decay_s, span_s)
    after = instants > t_en
    outside = instants[after & (np.abs(out - final) > BAND_V)]
    # Still outside at the last sample: the record's length is all that can be said, and it is reported as such.
    last_outside = outside[-1] if len(outside) else t_en
    settled = max(t_ready, last_outside)
    return {
        "wakeup_us": 1e6 * (settled - t_en),
        "ready_us": 1e6 * (t_ready - t_en),
        "band_exit_us": 1e6 * (last_outside - t_en),
        "final_mv": 1e3 * final,
        "residue_mv": 1e3 * residue,
    }


def wake_with_tone(path, tone_s, start_s, cycles, hertz, decay_s, clock_level):
    """Wake-up read from a record whose tone starts after ready, at the high-pass's transient-free phase.

    The fit over the tone gives the final output as its offset term, and its exponential term carries
    any residue that still decays with the high-pass. The band is judged only before the tone, because
    the tone's own distortion and the fit's residue are of the order of the 2 mV band. An output still
    outside the band when the tone starts leaves it when the fitted exponential falls below the band,
    and never before the fit window starts; settled_from_fit = 1 says so.
    """
    columns = read_columns(path, ["time", "clk", "en", "ready", "outp", "outn"])
    time = columns["time"]
    instants = sample_instants(time, columns["clk"], clock_level)
    t_en = first_rise(time, columns["en"], clock_level, "en")
    t_ready = first_rise(time, columns["ready"], clock_level, "ready")
    if t_ready > tone_s:
        raise MeasureError(f"ready rises at {t_ready:.6g} s, after the tone starts at {tone_s:.6g} s")
    stop = start_s + cycles / hertz
    if time[-1] < stop:
        raise MeasureError(f"the record ends at {time[-1]:.6g} s, before the fit window's end at {stop:.6g} s")
    out = samples(time, columns["outp"] - columns["outn"], instants)
    window = (instants > start_s) & (instants <= stop)
    if np.count_nonzero(window) < 8 * cycles:
        raise MeasureError(f"only {np.count_nonzero(window)} samples in the fit window")
    coefficients, _ = fit_terms(instants[window], out[window], hertz, decay_s)
    final = coefficients[2]
    error = out - final
    before = (instants > t_en) & (instants < tone_s)
    outside = instants[before & (np.abs(error) > BAND_V)]
    last_outside = outside[-1] if len(outside) else t_en
    from_fit = 0
    if len(outside) and last_outside == instants[before][-1]:
        # Still outside under the tone: the band exit follows from the fitted exponential residue.
        window_start = instants[window][0]
        residue = abs(coefficients[3])
        last_outside = window_start + (decay_s * math.log(residue / BAND_V) if residue > BAND_V else 0.0)
        from_fit = 1
    return {
        "wakeup_us": 1e6 * (max(t_ready, last_outside) - t_en),
        "ready_us": 1e6 * (t_ready - t_en),
        "band_exit_us": 1e6 * (last_outside - t_en),
        "final_mv": 1e3 * final,
        "settled_from_fit": from_fit,
    }


def duty_cycle(path, tone_s, span_s, decay_s, clock_level):
    """Both wakes of a duty cycle, judged against the final output fitted over the end of the record.

    The first wake is judged up to the tone's start. If it is still outside the band then, the
    tone's start is all that can be said, and it is reported as the band exit.
    """
    columns = read_columns(path, ["time", "clk", "en", "ready", "outp", "outn", "lk1"])
    time = columns["time"]
    level = clock_level
    instants = sample_instants(time, columns["clk"], level)
    starts = rising_edges(time, columns["en"], level)
    stops = falling_edges(time, columns["en"], level)
    readies = rising_edges(time, columns["ready"], level)
    if len(starts) != 2 or len(stops) != 1:
        raise MeasureError(f"en rises {len(starts)} times and falls {len(stops)} times, not a duty cycle")
    t_first, t_second, t_off = starts[0], starts[1], stops[0]
    if not t_first < tone_s < t_off < t_second:
        raise MeasureError("the tone does not start between the first wake and en falling")
    first_ready = readies[(readies > t_first) & (readies < t_off)]
    second_ready = readies[readies > t_second]
    if not len(first_ready) or not len(second_ready):
        raise MeasureError("ready does not rise in both wakes")
    if first_ready[0] > tone_s:
        raise MeasureError(f"ready rises at {first_ready[0]:.6g} s, after the tone starts")
    out = samples(time, columns["outp"] - columns["outn"], instants)
    final, residue = settled_value(instants, out, decay_s, span_s)
    if instants[-1] - span_s < second_ready[0]:
        raise MeasureError("the final value's fit starts before the second ready")

    def settling(start, ready, stop):
        window = (instants > start) & (instants < stop)
        outside = instants[window & (np.abs(out - final) > BAND_V)]
        last = outside[-1] if len(outside) else start
        if len(outside) and last == instants[window][-1]:
            last = stop
        return max(ready, last) - start

    first = settling(t_first, first_ready[0], tone_s)
    second = settling(t_second, second_ready[0], instants[-1])
    return {
        "wakeup_us": 1e6 * max(first, second),
        "first_wake_us": 1e6 * first,
        "second_wake_us": 1e6 * second,
        "final_mv": 1e3 * final,
        "residue_mv": 1e3 * residue,
        "off_output_mv": 1e3 * float(np.interp(t_off, time, columns["outp"] - columns["outn"])),
        "off_in_leak": int(np.interp(t_off, time, columns["lk1"]) > level),
    }


def falling_edges(time, wave, level):
    return rising_edges(time, -wave, -level)


def stage(path, fit_after_s, decay_s, clock_level):
    """Leak equilibria and wake-up of the gain stage alone.

    The offset is the output in RESET, where the reset switches close the OTA's unity-gain loop. The
    reset figure is the first sample after the reset's release, the fast figure the mean of the last
    two samples of FAST, and the run figure the RUN equilibrium fitted over the end of the record.
    FAST ends where the sequencer's leak request first falls after the release, because the request
    is held through FAST and then pulses once in 16 clocks.
    """
    columns = read_columns(path, ["time", "clk", "en", "rhp", "leak", "ready", "outp", "outn"])
    time = columns["time"]
    level = clock_level
    instants = sample_instants(time, columns["clk"], level)
    t_en = first_rise(time, columns["en"], level, "en")
    t_ready = first_rise(time, columns["ready"], level, "ready")
    releases = falling_edges(time, columns["rhp"], level)
    releases = releases[releases > t_en]
    if not len(releases):
        raise MeasureError("the reset is never released after en")
    t_release = releases[0]
    fast_ends = falling_edges(time, columns["leak"], level)
    fast_ends = fast_ends[fast_ends > t_release]
    if not len(fast_ends):
        raise MeasureError("FAST never ends after the reset's release")
    t_fast_end = fast_ends[0]
    if not t_release < t_fast_end <= t_ready:
        raise MeasureError("the reset, FAST and ready edges are out of order")
    out = samples(time, columns["outp"] - columns["outn"], instants)
    in_reset = instants[(instants > t_en) & (instants < t_release)]
    if len(in_reset) < 2:
        raise MeasureError("fewer than two samples in RESET")
    offset = float(np.mean(out[np.isin(instants, in_reset[-2:])]))
    after_release = np.nonzero(instants > t_release)[0]
    in_fast = np.nonzero((instants > t_release) & (instants < t_fast_end))[0]
    if len(in_fast) < 2:
        raise MeasureError("fewer than two samples in FAST")
    run_start = t_ready + fit_after_s
    if instants[-1] - run_start < 3 * LEAK_CLOCKS / CLOCK_HZ:
        raise MeasureError("the record holds fewer than three leak periods of RUN past the fit's start")
    final, residue = settled_value(instants, out, decay_s, instants[-1] - run_start)
    after = instants > t_en
    outside = instants[after & (np.abs(out - final) > BAND_V)]
    last_outside = outside[-1] if len(outside) else t_en
    fast_value = float(np.mean(out[in_fast[-2:]]))
    return {
        "ota_offset_mv": 1e3 * offset,
        "reset_mv": 1e3 * float(out[after_release[0]]),
        "fast_mv": 1e3 * fast_value,
        "run_mv": 1e3 * final,
        "gap_mv": 1e3 * (fast_value - final),
        "wakeup_us": 1e6 * (max(t_ready, last_outside) - t_en),
        "ready_us": 1e6 * (t_ready - t_en),
        "residue_mv": 1e3 * residue,
    }


def biquad_wake(path, span_s, clock_level):
    """Wake-up of the biquad alone, against the mean output over the last span_s of the record.

    The figure at ready is the converter's first sample from ready on, which still holds the
    equilibrium at code 15 that the biquad reached before lp_sel returned to the pin code.
    """
    columns = read_columns(path, ["time", "clk", "en", "ready", "outp", "outn"])
    time = columns["time"]
    instants = sample_instants(time, columns["clk"], clock_level)
    t_en = first_rise(time, columns["en"], clock_level, "en")
    t_ready = first_rise(time, columns["ready"], clock_level, "ready")
    if t_ready <= t_en:
        raise MeasureError("ready rises before en")
    window = instants > instants[-1] - span_s
    if np.count_nonzero(window) < 4:
        raise MeasureError(f"fewer than four samples in the last {1e6 * span_s:.3g} us")
    if instants[window][0] < t_ready + BIQUAD_SETTLED_S:
        raise MeasureError(f"the final value's window starts {1e6 * (instants[window][0] - t_ready):.3g} us after ready, "
                           f"short of {1e6 * BIQUAD_SETTLED_S:.3g} us")
    out = samples(time, columns["outp"] - columns["outn"], instants)
    final = float(np.mean(out[window]))
    at_ready = out[instants >= t_ready][0]
    outside = instants[(instants > t_en) & (np.abs(out - final) > BAND_V)]
    last_outside = outside[-1] if len(outside) else t_en
    return {
        "ready_us": 1e6 * (t_ready - t_en),
        "final_mv": 1e3 * final,
        "at_ready_mv": 1e3 * (at_ready - final),
        "band_exit_us": 1e6 * (last_outside - t_en),
        "wakeup_us": 1e6 * (max(t_ready, last_outside) - t_en),
    }


def leak_corner(path, step_s, clock_level):
    """High-pass pole of the gain stage from the output's decay over the leak events after an input step.

    The output is read at the last SAR instant before each leak connect, so each reading follows one
    more event. The equilibrium is the output over the leak period before the step, and the decay
    per event is fitted to the logarithm of the distance from it.
    """
    columns = read_columns(path, ["time", "clk", "leak", "outp", "outn"])
    time = columns["time"]
    instants = sample_instants(time, columns["clk"], clock_level)
    out = samples(time, columns["outp"] - columns["outn"], instants)
    period = LEAK_CLOCKS / CLOCK_HZ
    before = (instants > step_s - period) & (instants < step_s)
    if np.count_nonzero(before) < LEAK_CLOCKS - 1:
        raise MeasureError("less than a leak period of record before the step")
    equilibrium = float(np.mean(out[before]))
    events = rising_edges(time, columns["leak"], clock_level)
    events = events[events > step_s]
    readings = []
    for event in events:
        ahead = instants[(instants > step_s) & (instants < event)]
        if len(ahead):
            readings.append(float(out[instants == ahead[-1]][0]) - equilibrium)
    if len(readings) < 4:
        raise MeasureError(f"{len(readings)} leak events after the step, fewer than four")
    distance = np.array(readings)
    if np.any(distance * distance[0] <= 0) or np.min(np.abs(distance)) < CORNER_DISTANCE_V:
        raise MeasureError("the output's distance from its equilibrium changes sign or is too small to fit")
    events_after = np.arange(len(distance))
    slope, intercept = np.polyfit(events_after, np.log(np.abs(distance)), 1)
    decay = math.exp(slope)
    if not 0 < decay < 1:
        raise MeasureError(f"the output does not decay after the step (factor {decay:.6g} an event)")
    fitted = np.exp(intercept + slope * events_after)
    return {
        "leak_decay": decay,
        "f_hp_hz": math.log(1 / decay) * CLOCK_HZ / LEAK_CLOCKS / (2 * math.pi),
        "step_out_mv": 1e3 * readings[0],
        "events": len(readings),
        "fit_error_pct": 100 * float(np.max(np.abs(np.abs(distance) / fitted - 1))),
    }


def power(path, clock_level, vdd, dvdd):
    columns = read_columns(path, ["time", "clk", "ready", "iavdd", "idvdd"])
    time = columns["time"]
    t_ready = first_rise(time, columns["ready"], clock_level, "ready")
    stop = t_ready + LEAK_CLOCKS / CLOCK_HZ
    if time[-1] < stop:
        raise MeasureError("the record ends before 16 clocks after ready")
    inside = (time >= t_ready) & (time <= stop)
    drawn = -(vdd * columns["iavdd"] + dvdd * columns["idvdd"])
    energy = np.trapezoid(drawn[inside], time[inside])
    return {"active_power_uw": 1e6 * energy / (time[inside][-1] - time[inside][0])}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["gain", "wake", "wake_tone", "duty", "stage", "biquad", "corner", "power"])
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--dvdd", type=float, help="power: dvdd, V (default: --vdd)")
    parser.add_argument("--start", type=float, help="gain, wake_tone: start of the fit window, s")
    parser.add_argument("--tone", type=float, help="wake_tone: start of the tone, s")
    parser.add_argument("--cycles", type=float, default=2, help="gain, wake_tone: fit window in cycles of the tone")
    parser.add_argument("--hertz", type=float, default=1e3)
    parser.add_argument("--decay", type=float, default=1 / (2 * math.pi * 250), help="high-pass time constant at code 8, s; in gain, 0 fits no decaying term")
    parser.add_argument("--span", type=float, default=300e-6, help="wake: end of the record over which the final value is fitted, s")
    parser.add_argument("--fit-after", type=float, default=40e-6, help="stage: delay from ready to the start of the equilibrium fit, s")
    parser.add_argument("--stop", type=float, help="wake: end of the settling record, s")
    parser.add_argument("--step", type=float, help="corner: time of the input step, s")
    parser.add_argument("--final-span", type=float, default=40e-6, help="biquad: end of the record averaged for the final value, s")
    args = parser.parse_args(argv)
    level = args.vdd / 2
    try:
        if args.what == "gain":
            if args.start is None:
                raise MeasureError("gain needs --start")
            figures = gain(args.file, args.start, args.cycles, args.hertz, args.decay, level)
        elif args.what == "wake":
            figures = wake(args.file, args.span, args.decay, level, args.stop)
        elif args.what == "wake_tone":
            if args.start is None or args.tone is None:
                raise MeasureError("wake_tone needs --tone and --start")
            figures = wake_with_tone(args.file, args.tone, args.start, args.cycles, args.hertz, args.decay, level)
        elif args.what == "duty":
            if args.tone is None:
                raise MeasureError("duty needs --tone")
            figures = duty_cycle(args.file, args.tone, args.span, args.decay, level)
        elif args.what == "stage":
            figures = stage(args.file, args.fit_after, args.decay, level)
        elif args.what == "corner":
            if args.step is None:
                raise MeasureError("corner needs --step")
            figures = leak_corner(args.file, args.step, level)
        elif args.what == "biquad":
            figures = biquad_wake(args.file, args.final_span, level)
        else:
            figures = power(args.file, level, args.vdd, args.vdd if args.dvdd is None else args.dvdd)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
