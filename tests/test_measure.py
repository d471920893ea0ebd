import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

VDD = 1.8
PERIOD = 1 / measure.CLOCK_HZ


def write(path, columns):
    names = list(columns)
    rows = np.vstack([columns[name] for name in names]).T
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return str(path)


def clock(time):
    return np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)


def step(time, at):
    return np.where(time >= at, VDD, 0.0)


# GAIN

def tone_record(tmp_path, gain, start=100e-6, stop=2.2e-3, offset=0.0, decay=0.0, swap=False):
    time = np.arange(0, stop, 50e-9)
    vin = 0.02 * np.sin(2 * math.pi * 1e3 * (time - start) + math.radians(76)) * (time >= start)
    vout = gain * 0.02 * np.sin(2 * math.pi * 1e3 * (time - start) + math.radians(90)) * (time >= start)
    vout = vout + offset + decay * np.exp(-(time - start) / 637e-6) * (time >= start)
    inp, outp = (vout, vin) if swap else (vin, vout)
    return write(tmp_path / "gain.txt", {"time": time, "clk": clock(time), "srcp": 0.9 + inp / 2, "srcn": 0.9 - inp / 2,
                                         "outp": 0.9 + outp / 2, "outn": 0.9 - outp / 2})


def test_gain_of_ten_is_twenty_db(tmp_path):
    figures = measure.gain(tone_record(tmp_path, 10), 100e-6, 2, 1e3, 637e-6, VDD / 2)
    assert figures["gain_1k_db"] == pytest.approx(20.0, abs=0.01)


def test_gain_twice_as_large_reads_six_db_more(tmp_path):
    figures = measure.gain(tone_record(tmp_path, 20), 100e-6, 2, 1e3, 637e-6, VDD / 2)
    assert figures["gain_1k_db"] == pytest.approx(26.02, abs=0.01)


def test_gain_with_offset_and_decaying_residue(tmp_path):
    figures = measure.gain(tone_record(tmp_path, 10, offset=0.003, decay=0.01), 100e-6, 2, 1e3, 637e-6, VDD / 2)
    assert figures["gain_1k_db"] == pytest.approx(20.0, abs=0.02)


def test_half_cycle_gain_without_decay_term(tmp_path):
    # The benches fit half a cycle with offset but no decaying term; a 3 mV residue decaying with the
    # high-pass costs a few hundredths of a dB there.
    record = tone_record(tmp_path, 10, offset=0.003, decay=0.003)
    figures = measure.gain(record, 300e-6, 0.5, 1e3, 0, VDD / 2)
    assert figures["gain_1k_db"] == pytest.approx(20.0, abs=0.03)


def test_half_cycle_gain_is_exact_on_a_clean_tone(tmp_path):
    figures = measure.gain(tone_record(tmp_path, 10, offset=0.01), 300e-6, 0.5, 1e3, 0, VDD / 2)
    assert figures["gain_1k_db"] == pytest.approx(20.0, abs=0.005)


def test_gain_with_input_and_output_swapped_is_negative(tmp_path):
    figures = measure.gain(tone_record(tmp_path, 10, swap=True), 100e-6, 2, 1e3, 637e-6, VDD / 2)
    assert figures["gain_1k_db"] == pytest.approx(-20.0, abs=0.01)


def test_gain_record_too_short_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="ends"):
        measure.gain(tone_record(tmp_path, 10, stop=1.5e-3), 100e-6, 2, 1e3, 637e-6, VDD / 2)


# WAKE-UP

def wake_record(tmp_path, ready_at, residue, tau, final=0.003, stop=600e-6, ripple=0.0005):
    time = np.arange(0, stop, 50e-9)
    t_en = 2e-6
    release = 80e-6
    out = final + residue * np.exp(-(time - release) / tau) * (time >= release)
    out = out + 0.02 * (time < release) * (time > t_en)
    out = out + ripple * np.sin(2 * math.pi * time / PERIOD / 16 * 3)
    return write(tmp_path / "wake.txt", {"time": time, "clk": clock(time), "en": step(time, t_en),
                                         "ready": step(time, ready_at), "outp": 0.9 + out / 2, "outn": 0.9 - out / 2})


def test_settling_read_from_band_exit_when_ready_is_earlier(tmp_path):
    # A low-pass residue (45 us) that is gone long before the settling span.
    figures = measure.wake(wake_record(tmp_path, 84e-6, 0.006, 45e-6), 300e-6, 637e-6, VDD / 2)
    exit_us = 80 + 45 * math.log(0.006 / (measure.BAND_V - 0.0005))
    assert figures["final_mv"] == pytest.approx(3.0, abs=0.1)
    # The ripple peaks once in a leak period, so the last excursion lies within one leak period of the bound.
    leak_period_us = 1e6 * 16 * PERIOD
    assert exit_us - 2 - leak_period_us <= figures["wakeup_us"] <= exit_us - 2
    assert figures["wakeup_us"] > figures["ready_us"]


def test_settling_read_from_ready_when_the_output_is_already_settled(tmp_path):
    figures = measure.wake(wake_record(tmp_path, 95e-6, 0.0005, 100e-6, ripple=0), 300e-6, 637e-6, VDD / 2)
    assert figures["wakeup_us"] == pytest.approx(93, abs=0.1)
    assert figures["band_exit_us"] < figures["ready_us"]


def test_slow_residue_is_extrapolated_not_taken_as_final(tmp_path):
    # A 637 us residue of 4 mV at release: the last record value is 1.8 mV away from the true final value.
    figures = measure.wake(wake_record(tmp_path, 84e-6, 0.004, 637e-6, ripple=0), 300e-6, 637e-6, VDD / 2)
    assert figures["final_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["wakeup_us"] > 300


def slow_residue_record(tmp_path, residue_at_ready, bump):
    """A 637 us residue from ready at 84 us, with a small error added to one leak period late in the record."""
    time = np.arange(0, 560e-6, 50e-9)
    out = 0.001 + residue_at_ready * np.exp(-(time - 84e-6) / 637e-6) * (time >= 84e-6)
    period = 16 * PERIOD
    out = out + bump * ((time > 560e-6 - 1.5 * period - 150e-6) & (time <= 560e-6 - 0.5 * period - 150e-6))
    return write(tmp_path / "slow.txt", {"time": time, "clk": clock(time), "en": step(time, 2e-6), "ready": step(time, 84e-6),
                                         "outp": 0.9 + out / 2, "outn": 0.9 - out / 2})


@pytest.mark.parametrize("residue, bump, settles_us", [(0.001, 5e-6, 84), (0.0002, 1.5e-6, 84), (0.003, -26e-6, 84 + 637 * math.log(1.5))])
def test_final_value_is_robust_to_microvolt_errors(tmp_path, residue, bump, settles_us):
    # Cases where an extrapolation from three averages misread the final value by millivolts.
    figures = measure.wake(slow_residue_record(tmp_path, residue, bump), 300e-6, 637e-6, VDD / 2)
    assert figures["final_mv"] == pytest.approx(1.0, abs=0.05)
    # A slow exponential crosses the band edge 0.3 us later for each microvolt of final-value error.
    assert figures["wakeup_us"] == pytest.approx(settles_us - 2, abs=10)


def test_wake_without_ready_fails(tmp_path):
    path = wake_record(tmp_path, 1.0, 0.006, 100e-6)
    with pytest.raises(measure.MeasureError, match="ready never rises"):
        measure.wake(path, 300e-6, 637e-6, VDD / 2)


# INPUT FILES

def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "x.txt", {"time": np.arange(10.0), "clk": np.zeros(10)})
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.wake(path, 300e-6, 637e-6, VDD / 2)


def test_garbled_line_fails(tmp_path):
    path = tone_record(tmp_path, 10)
    lines = open(path).read().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines))
    with pytest.raises(measure.MeasureError, match="not numbers"):
        measure.gain(path, 100e-6, 2, 1e3, 637e-6, VDD / 2)


def test_cut_line_fails(tmp_path):
    path = tone_record(tmp_path, 10)
    lines = open(path).read().split("\n")
    lines[100] = " ".join(lines[100].split()[:3])
    open(path, "w").write("\n".join(lines))
    with pytest.raises(measure.MeasureError, match="short or long"):
        measure.gain(path, 100e-6, 2, 1e3, 637e-6, VDD / 2)


def test_empty_and_absent_files_fail(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(measure.MeasureError):
        measure.gain(str(tmp_path / "empty.txt"), 100e-6, 2, 1e3, 637e-6, VDD / 2)
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.gain(str(tmp_path / "absent.txt"), 100e-6, 2, 1e3, 637e-6, VDD / 2)


def test_command_line_prints_figures_and_fails_on_error(tmp_path, capsys):
    assert measure.main(["gain", tone_record(tmp_path, 10), "--vdd", "1.8", "--start", "100e-6"]) == 0
    assert "gain_1k_db = 20" in capsys.readouterr().out
    assert measure.main(["gain", str(tmp_path / "absent.txt"), "--vdd", "1.8", "--start", "100e-6"]) == 1
    assert capsys.readouterr().out.startswith("Error:")


# POWER

def test_power_averages_both_supplies_after_ready(tmp_path):
    time = np.arange(0, 200e-6, 50e-9)
    iavdd = np.where(time > 80e-6, -30e-6, -1e-6)
    idvdd = np.full_like(time, -2e-6)
    path = write(tmp_path / "p.txt", {"time": time, "clk": clock(time), "ready": step(time, 90e-6), "iavdd": iavdd, "idvdd": idvdd})
    assert measure.power(path, VDD / 2, VDD, VDD)["active_power_uw"] == pytest.approx(1.8 * 32, rel=1e-3)
    assert measure.power(path, VDD / 2, 1.62, 1.98)["active_power_uw"] == pytest.approx(1.62 * 30 + 1.98 * 2, rel=1e-3)
    assert measure.power(path, VDD / 2, 1.98, 1.62)["active_power_uw"] == pytest.approx(1.98 * 30 + 1.62 * 2, rel=1e-3)


def test_wake_record_cut_at_stop_ignores_what_follows(tmp_path):
    path = wake_record(tmp_path, 84e-6, 0.006, 45e-6, stop=800e-6)
    whole = measure.wake(path, 300e-6, 637e-6, VDD / 2)
    cut = measure.wake(path, 300e-6, 637e-6, VDD / 2, stop_s=600e-6)
    assert cut["final_mv"] == pytest.approx(whole["final_mv"], abs=0.05)
    with pytest.raises(measure.MeasureError, match="before"):
        measure.wake(path, 300e-6, 637e-6, VDD / 2, stop_s=900e-6)


# WAKE-UP UNDER A TONE

def tone_wake_record(tmp_path, ready_at, residue, tau, final=0.003, tone_start=132e-6):
    time = np.arange(0, 2.2e-3, 50e-9)
    t_en, release = 2e-6, 80e-6
    out = final + residue * np.exp(-(time - release) / tau) * (time >= release)
    out = out + 0.02 * (time < release) * (time > t_en)
    tone = 0.4 * np.sin(2 * math.pi * 1e3 * (time - tone_start) + math.radians(90)) * (time >= tone_start)
    # the low-pass's own settling from the tone's first step, over by the fit window
    tone = tone - 0.4 * np.exp(-(time - tone_start) / 30e-6) * (time >= tone_start)
    out = out + tone
    return write(tmp_path / "tone.txt", {"time": time, "clk": clock(time), "en": step(time, t_en),
                                          "ready": step(time, ready_at), "outp": 0.9 + out / 2, "outn": 0.9 - out / 2})


def test_tone_wake_finds_final_offset_and_slow_residue(tmp_path):
    # A 637 us residue of 4 mV from 80 us leaves the band at 80 + 637 ln 2 = 521 us, under the tone.
    figures = measure.wake_with_tone(tone_wake_record(tmp_path, 84e-6, 0.004, 637e-6), 132e-6, 432e-6, 1.7, 1e3, 637e-6, VDD / 2)
    assert figures["final_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["wakeup_us"] == pytest.approx(80 + 637 * math.log(2) - 2, abs=3)


def test_tone_wake_settled_before_ready_reads_ready(tmp_path):
    figures = measure.wake_with_tone(tone_wake_record(tmp_path, 95e-6, 0.0005, 100e-6), 132e-6, 432e-6, 1.7, 1e3, 637e-6, VDD / 2)
    assert figures["wakeup_us"] == pytest.approx(93, abs=0.1)
    assert figures["band_exit_us"] < figures["ready_us"]


def test_tone_wake_fails_when_ready_comes_after_the_tone(tmp_path):
    with pytest.raises(measure.MeasureError, match="after the tone"):
        measure.wake_with_tone(tone_wake_record(tmp_path, 140e-6, 0.0005, 100e-6), 132e-6, 432e-6, 1.7, 1e3, 637e-6, VDD / 2)


def test_tone_wake_still_outside_at_the_tone_counts_until_the_fit_window(tmp_path):
    # 20 mV from 80 us with a 637 us decay is still outside at the tone and inside the whole window
    # only near its end, so the figure is read in the window, never inside the low-pass settling.
    figures = measure.wake_with_tone(tone_wake_record(tmp_path, 84e-6, 0.003, 200e-6), 132e-6, 432e-6, 1.7, 1e3, 637e-6, VDD / 2)
    assert figures["wakeup_us"] >= 430 - 2


# DUTY CYCLE

def duty_record(tmp_path, first_residue=0.0, second_residue=0.0, tau=20e-6, final=0.003, fall_in_leak=True, stop=780e-6,
                single=False):
    time = np.arange(0, stop, 50e-9)
    t_first, tone_start, t_off, t_second = 2e-6, 107e-6, 330e-6, 350e-6
    first_release, second_release = 60e-6, 408e-6
    en = step(time, t_first) * ((time < t_off) | (time >= t_second) | single)
    ready = step(time, 79e-6) * (time < t_off) + step(time, t_second + 77e-6)
    out = np.full_like(time, final)
    out += first_residue * np.exp(-(time - first_release) / tau) * (time >= first_release) * (time < t_off)
    out += 0.3 * np.sin(2 * math.pi * 1e3 * (time - tone_start)) * (time >= tone_start) * (time < t_off)
    out += second_residue * np.exp(-(time - second_release) / tau) * (time >= second_release)
    out += 0.05 * ((time > t_first) & (time < first_release)) + 0.05 * ((time >= t_off) & (time < second_release))
    leak = np.where((np.abs(time - t_off) < 0.5e-6) == fall_in_leak, VDD, 0.0)
    return write(tmp_path / "duty.txt", {"time": time, "clk": clock(time), "en": en, "ready": ready,
                                          "outp": 0.9 + out / 2, "outn": 0.9 - out / 2, "lk1": leak})


def test_duty_cycle_settled_wakes_read_their_ready_times(tmp_path):
    figures = measure.duty_cycle(duty_record(tmp_path), 107e-6, 300e-6, 637e-6, VDD / 2)
    assert figures["first_wake_us"] == pytest.approx(77, abs=0.1)
    assert figures["second_wake_us"] == pytest.approx(77, abs=0.1)
    assert figures["final_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["off_in_leak"] == 1


def test_duty_cycle_takes_the_worse_wake_in_either_order(tmp_path):
    # 10 mV decaying with 20 us leaves the 2 mV band 20 ln 5 = 32 us after release.
    late_second = measure.duty_cycle(duty_record(tmp_path, second_residue=0.01), 107e-6, 300e-6, 637e-6, VDD / 2)
    assert late_second["second_wake_us"] == pytest.approx(408 + 32.2 - 350, abs=0.5)
    assert late_second["wakeup_us"] == late_second["second_wake_us"]
    late_first = measure.duty_cycle(duty_record(tmp_path, first_residue=0.01, tau=15e-6), 107e-6, 300e-6, 637e-6, VDD / 2)
    assert late_first["first_wake_us"] == pytest.approx(60 + 15 * math.log(5) - 2, abs=0.5)
    assert late_first["wakeup_us"] == late_first["first_wake_us"]


def test_duty_cycle_first_wake_still_outside_at_the_tone_reads_the_tone(tmp_path):
    figures = measure.duty_cycle(duty_record(tmp_path, first_residue=0.02, tau=637e-6), 107e-6, 300e-6, 637e-6, VDD / 2)
    assert figures["first_wake_us"] == pytest.approx(105, abs=0.1)


def test_duty_cycle_reports_an_off_edge_outside_a_leak_event(tmp_path):
    assert measure.duty_cycle(duty_record(tmp_path, fall_in_leak=False), 107e-6, 300e-6, 637e-6, VDD / 2)["off_in_leak"] == 0


def test_duty_cycle_without_a_second_wake_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="not a duty cycle"):
        measure.duty_cycle(duty_record(tmp_path, single=True), 107e-6, 300e-6, 637e-6, VDD / 2)


# GAIN STAGE ALONE

def stage_record(tmp_path, offset=0.002, reset_step=0.004, fast_gap=0.0, run=0.001, stop=420e-6):
    time = np.arange(0, stop, 50e-9)
    t_en, release, fast_end, ready_at = 2e-6, 40e-6, 75e-6, 81e-6
    out = np.where(time < release, offset, run + fast_gap)
    out = out + reset_step * np.exp(-(time - release) / 22e-6) * (time >= release)
    out = out - fast_gap * (1 - np.exp(-(time - fast_end) / 637e-6)) * (time >= fast_end)
    # The leak request is held through FAST and then pulses for one clock in 16.
    leak = step(time, release) - step(time, fast_end)
    for pulse in np.arange(fast_end + 4 / 345.6e3, stop, 16 / 345.6e3):
        leak = leak + step(time, pulse) - step(time, pulse + 1 / 345.6e3)
    columns = {"time": time, "clk": clock(time), "en": step(time, t_en), "rhp": VDD - step(time, release),
               "leak": leak, "ready": step(time, ready_at),
               "outp": 0.9 + out / 2, "outn": 0.9 - out / 2}
    return write(tmp_path / "stage.txt", columns)


def test_stage_reads_offset_equilibria_and_gap(tmp_path):
    figures = measure.stage(stage_record(tmp_path, fast_gap=0.004), 40e-6, 637e-6, VDD / 2)
    assert figures["ota_offset_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["run_mv"] == pytest.approx(1.0, abs=0.05)
    # the last two samples of FAST, about 34 us after the release
    assert figures["fast_mv"] == pytest.approx(5.0 + 4 * math.exp(-34 / 22), abs=0.25)
    assert figures["gap_mv"] == pytest.approx(figures["fast_mv"] - figures["run_mv"])
    # A 4 mV gap decaying with 637 us leaves the 2 mV band 637 ln 2 = 442 us after FAST: past the record.
    assert figures["wakeup_us"] > 400


def test_stage_without_a_gap_wakes_at_ready(tmp_path):
    figures = measure.stage(stage_record(tmp_path, reset_step=0.0), 40e-6, 637e-6, VDD / 2)
    assert figures["wakeup_us"] == pytest.approx(79, abs=0.1)
    assert figures["gap_mv"] == pytest.approx(0.0, abs=0.05)


def test_stage_record_too_short_for_the_fit_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="fewer than three leak periods"):
        measure.stage(stage_record(tmp_path, stop=200e-6), 40e-6, 637e-6, VDD / 2)


# BIQUAD ALONE

def biquad_record(tmp_path, step_v, final=0.0015, ready_at=86.25e-6, stop=350e-6, columns=("time", "clk", "en", "ready", "outp", "outn")):
    # Held at the code-15 equilibrium until ready, then settling with the biquad's 45 us.
    time = np.arange(0, stop, 50e-9)
    out = final + step_v * np.where(time < ready_at, 1.0, np.exp(-(time - ready_at) / 45e-6))
    record = {"time": time, "clk": clock(time), "en": step(time, 2e-6), "ready": step(time, ready_at),
              "outp": 0.9 + out / 2, "outn": 0.9 - out / 2}
    return write(tmp_path / "biquad.txt", {name: record[name] for name in columns})


def test_biquad_reads_the_step_at_ready_and_its_settling(tmp_path):
    figures = measure.biquad_wake(biquad_record(tmp_path, -0.006), 40e-6, VDD / 2)
    # The first sample from ready on, just ahead of the next rising clk edge
    first = math.ceil(86.25e-6 / PERIOD) * PERIOD - measure.SAMPLE_LEAD_S
    assert figures["ready_us"] == pytest.approx(84.25, abs=0.01)
    assert figures["final_mv"] == pytest.approx(1.5 - 6 * math.exp(-(350e-6 - 20e-6 - 86.25e-6) / 45e-6), abs=0.02)
    assert figures["at_ready_mv"] == pytest.approx(-6 * math.exp(-(first - 86.25e-6) / 45e-6), abs=0.05)
    # -6 mV decaying with 45 us leaves the 2 mV band 45 ln 3 = 49.4 us after ready, to within a clock.
    assert 84.25 + 49.4 - 1e6 * PERIOD <= figures["wakeup_us"] <= 84.25 + 49.4
    assert figures["band_exit_us"] == figures["wakeup_us"]


def test_biquad_settled_before_ready_reads_ready(tmp_path):
    figures = measure.biquad_wake(biquad_record(tmp_path, 0.0015), 40e-6, VDD / 2)
    assert figures["at_ready_mv"] > 1.4
    assert figures["wakeup_us"] == pytest.approx(84.25, abs=0.01)


def test_biquad_without_ready_or_with_a_short_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no column ready"):
        measure.biquad_wake(biquad_record(tmp_path, -0.006, columns=("time", "clk", "en", "outp", "outn")), 40e-6, VDD / 2)
    with pytest.raises(measure.MeasureError, match="short of"):
        measure.biquad_wake(biquad_record(tmp_path, -0.006, stop=250e-6), 40e-6, VDD / 2)
    path = biquad_record(tmp_path, -0.006)
    lines = open(path).read().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines))
    assert measure.main(["biquad", path, "--vdd", "1.8"]) == 1


# HIGH-PASS CORNER FROM THE LEAK'S DECAY

def corner_record(tmp_path, decay, step_at=102e-6, stop=580e-6, equilibrium=0.003, jump=-0.1):
    time = np.arange(0, stop, 50e-9)
    clocks = np.floor(time / PERIOD)
    # a leak connect every 16 clocks, in clock 15 of each period
    leak = np.where((clocks % 16 == 15) & ((time % PERIOD) < PERIOD / 2), VDD, 0.0)
    events = np.floor((clocks - 15) / 16) + 1
    first = np.floor((step_at / PERIOD - 15) / 16) + 1
    after = np.clip(events - first, 0, None)
    # an event takes effect at the end of its connect phase
    done = np.where((clocks % 16 == 15) & ((time % PERIOD) < PERIOD / 2), after - 1, after)
    out = equilibrium + np.where(time >= step_at, jump * decay ** np.clip(done, 0, None), 0.0)
    return write(tmp_path / "corner.txt", {"time": time, "clk": clock(time), "leak": leak,
                                           "outp": 0.9 + out / 2, "outn": 0.9 - out / 2})


def test_corner_from_a_known_decay(tmp_path):
    figures = measure.leak_corner(corner_record(tmp_path, 0.93), 102e-6, VDD / 2)
    assert figures["leak_decay"] == pytest.approx(0.93, rel=1e-6)
    assert figures["f_hp_hz"] == pytest.approx(math.log(1 / 0.93) * 21600 / (2 * math.pi), rel=1e-6)
    assert figures["step_out_mv"] == pytest.approx(-100, rel=1e-6)
    assert figures["events"] == 10


def test_corner_of_a_faster_decay_is_higher(tmp_path):
    slow = measure.leak_corner(corner_record(tmp_path, 0.93), 102e-6, VDD / 2)["f_hp_hz"]
    fast = measure.leak_corner(corner_record(tmp_path, 0.93 ** 2, jump=0.4), 102e-6, VDD / 2)["f_hp_hz"]
    assert fast == pytest.approx(2 * slow, rel=1e-6)


def test_corner_fails_without_a_decay_or_events(tmp_path):
    with pytest.raises(measure.MeasureError, match="does not decay"):
        measure.leak_corner(corner_record(tmp_path, 1.05, jump=-0.01), 102e-6, VDD / 2)
    with pytest.raises(measure.MeasureError, match="fewer than four"):
        measure.leak_corner(corner_record(tmp_path, 0.93, stop=200e-6), 102e-6, VDD / 2)
    with pytest.raises(measure.MeasureError, match="no column leak"):
        measure.leak_corner(tone_record(tmp_path, 10), 102e-6, VDD / 2)
