import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SUPPLY = 1.8


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def load_wave(time, rises, falls, low=0.5e-3, high=3.5e-3):
    load = np.full_like(time, low)
    for at in rises:
        load += ramp(time, at, 1e-9, 0, high - low)
    for at in falls:
        load -= ramp(time, at, 1e-9, 0, high - low)
    return load


def dip(time, at, depth, fall=10e-9, recover=40e-9):
    """A triangle that falls `depth` volts in `fall` and comes back in `recover`."""
    down = np.clip((time - at) / fall, 0, 1) * depth
    back = np.clip((time - at - fall) / recover, 0, 1) * depth
    return -(down - back)


def pulse(time, start, width):
    return SUPPLY * ((time >= start) & (time < start + width))


def write(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def step_waves(light=1.40, heavy=1.40, depth=0.1, units_fall=0):
    time = np.arange(0, 2.5e-6, 0.1e-9)
    load = load_wave(time, [0.6e-6, 1.9e-6], [1.2e-6])
    vout = np.where(time < 1.9e-6, light, heavy) + dip(time, 0.6e-6, 0.3) + dip(time, 1.9e-6, depth)
    ndump = np.where((time > 1.905e-6) & (time < 1.93e-6), 12.0, 0.0)
    ncoarse = np.where(time >= 1.93e-6, 14.0, 2.0)
    if units_fall:
        ndump = np.where((time > 1.91e-6) & (time < 1.93e-6), 12.0 - units_fall, ndump)
    nfine = np.where(time >= 1.93e-6, 4.0, 0.0)
    waves = {"time": time, "vout": vout, "iload": load, "uds": pulse(time, 1.65e-6, 5e-9), "ovs": 0 * time,
             "ndump": ndump, "ncoarse": ncoarse, "nfine": nfine}
    waves.update(strobe_waves(time, 1.904e-6))
    return waves


TAP_DEPTHS = [0.031, 0.037, 0.043, 0.049, 0.055, 0.061, 0.067]


def strobe_waves(time, at, depths=TAP_DEPTHS, slope=15e6):
    """A strobe that rises at `at` while the sense line falls 15 mV/ns from VREF, from 5 ns before it."""
    sense = 1.40 - slope * np.clip(time - (at - 5e-9), 0, 10e-9)
    strobe = SUPPLY * np.clip((time - at) / 0.2e-9 + 0.5, 0, 1) * (time < at + 50e-9)
    waves = {"strobe": strobe, "sense": sense, "vrefin": 1.40 + 0 * time}
    waves.update({f"tap{index}": 1.40 - depth + 0 * time for index, depth in enumerate(depths)})
    return waves


def test_edges_find_the_direction_asked():
    time = np.linspace(0, 10, 1001)
    wave = np.where((time > 2) & (time < 7), 1.0, 0.0)
    assert measure.edges(time, wave, 0.5, True) == pytest.approx([2.005], abs=0.01)
    assert measure.edges(time, wave, 0.5, False) == pytest.approx([7.005], abs=0.01)


def test_droop_of_a_known_dip():
    time = np.arange(0, 1e-6, 0.1e-9)
    vout = 1.40 + dip(time, 0.5e-6, 0.100)
    assert measure.droop(time, vout, 0.5e-6, 100e-9, 200e-9) == pytest.approx(0.100, rel=0.01)


def test_settling_of_a_known_exponential():
    time = np.arange(0, 1e-6, 0.05e-9)
    tau = 20e-9
    vout = 1.40 - 0.1 * np.exp(-np.clip(time - 0.5e-6, 0, None) / tau) * (time >= 0.5e-6)
    # 0.1 exp(-t/tau) = 0.025 at t = tau ln 4
    assert measure.settling(time, vout, 0.5e-6, 0.8e-6, 1e-6) == pytest.approx(tau * np.log(4), rel=0.02)


def test_settling_fails_when_still_outside_at_the_end():
    time = np.arange(0, 1e-6, 0.1e-9)
    vout = 1.40 + 0.1 * (time > 0.99e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling(time, vout, 0.5e-6, 0.98e-6, 1e-6)


def test_step_figures_take_the_last_rise():
    figures = measure.step_figures(step_waves(depth=0.08), SUPPLY)
    assert figures["droop_mv"] == pytest.approx(80, rel=0.02)
    assert figures["idle_events"] == 1
    assert figures["dump_dropouts"] == 0
    assert figures["dump_units"] == 12
    assert figures["iload_light_ma"] == pytest.approx(0.5, rel=0.01)
    assert figures["iload_heavy_ma"] == pytest.approx(3.5, rel=0.01)


@pytest.mark.parametrize("light, heavy, worst", [(1.41, 1.385, 15), (1.395, 1.43, 30)])
def test_vout_error_is_the_worse_of_both_means(light, heavy, worst):
    figures = measure.step_figures(step_waves(light, heavy), SUPPLY)
    assert figures["vout_error_mv"] == pytest.approx(worst, abs=0.5)


def test_unsettled_step_has_no_settling_time():
    waves = step_waves()
    waves["vout"] = waves["vout"] + 0.05 * (waves["time"] > 2.45e-6)
    figures = measure.step_figures(waves, SUPPLY)
    assert np.isnan(figures["settle_ns"])
    assert figures["droop_mv"] == pytest.approx(100, rel=0.02)


def test_a_lost_dump_counts_as_a_dropout():
    assert measure.step_figures(step_waves(units_fall=10), SUPPLY)["dump_dropouts"] == 1


def handover(time, at, dump=12.0, taken=12.0, overlap=0.0, edge=0.1e-9):
    """A dump that falls at `at` while the coarse units rise by `taken`, `overlap` seconds early, over `edge`."""
    ndump = dump * (1 - np.clip((time - at) / edge, 0, 1)) * (time > at - 100e-9)
    ncoarse = 2 + taken * np.clip((time - at + overlap) / edge, 0, 1)
    return ndump, ncoarse


def test_search_steps_of_one_unit_are_no_dropout():
    time = np.arange(0, 400e-9, 0.01e-9)
    coarse = 20 - np.floor(time / 20e-9)
    coarse[(time > 100e-9) & (time < 101e-9)] -= 5
    assert measure.dropouts(time, 0 * time, coarse, 0, 400e-9) == 0


def test_a_handover_with_an_overlap_loses_nothing():
    time = np.arange(0, 400e-9, 0.01e-9)
    ndump, ncoarse = handover(time, 200e-9, overlap=0.05e-9)
    assert measure.dropouts(time, ndump, ndump + ncoarse, 0, 400e-9) == 0
    ndump, ncoarse = handover(time, 200e-9, overlap=-0.05e-9)
    assert measure.dropouts(time, ndump, ndump + ncoarse, 0, 400e-9) == 0


def test_a_handover_that_takes_too_little_is_a_dropout():
    time = np.arange(0, 400e-9, 0.01e-9)
    ndump, ncoarse = handover(time, 200e-9, taken=9.0)
    assert measure.dropouts(time, ndump, ndump + ncoarse, 0, 400e-9) == 1
    # one unit short, the hand-over's rounding, is no dropout
    ndump, ncoarse = handover(time, 200e-9, taken=11.0)
    assert measure.dropouts(time, ndump, ndump + ncoarse, 0, 400e-9) == 0


def test_fine_units_count_an_eighth_in_the_handover():
    time = np.arange(0, 400e-9, 0.01e-9)
    ndump, ncoarse = handover(time, 200e-9, dump=12.0, taken=10.0)
    nfine = 8.0 * (time >= 200e-9)
    assert measure.dropouts(time, ndump, ndump + ncoarse + nfine / 8, 0, 400e-9) == 0
    assert measure.dropouts(time, ndump, ndump + ncoarse, 0, 400e-9) == 1


def test_sampled_droop_state_and_tap_distance():
    figures = measure.tap_figures(step_waves(), SUPPLY)
    # 5 ns at 15 mV/ns: 75 mV below VREF, past every tap, 8 mV from the deepest
    assert figures["sampled_droop_mv"] == pytest.approx(75, abs=0.2)
    assert figures["sampled_state"] == 7
    assert figures["tap_distance_mv"] == pytest.approx(8, abs=0.2)


@pytest.mark.parametrize("depths", [TAP_DEPTHS, TAP_DEPTHS[::-1]])
def test_tap_distance_takes_the_nearest_tap_in_any_order(depths):
    waves = step_waves()
    waves.update(strobe_waves(waves["time"], 1.904e-6, depths=depths, slope=9e6))
    figures = measure.tap_figures(waves, SUPPLY)
    # 45 mV: state 3, 2 mV from the 43 mV tap and 4 mV from the 49 mV one
    assert figures["sampled_droop_mv"] == pytest.approx(45, abs=0.2)
    assert figures["sampled_state"] == 3
    assert figures["tap_distance_mv"] == pytest.approx(2, abs=0.2)


def test_no_strobe_after_the_step_fails():
    waves = step_waves()
    waves["strobe"] = 0 * waves["time"]
    with pytest.raises(measure.MeasureError):
        measure.tap_figures(waves, SUPPLY)


def test_learn_ratio_and_updates():
    time = np.arange(0, 4.8e-6, 0.1e-9)
    rises = [0.1e-6 + 0.6e-6 * index for index in range(8)]
    falls = [at + 0.3e-6 for at in rises]
    depths = [0.30, 0.25, 0.2, 0.15, 0.12, 0.11, 0.10, 0.09]
    vout = 1.40 + sum(dip(time, at, depth) for at, depth in zip(rises, depths))
    vout += sum(-dip(time, at, 0.04) for at in falls)
    written = sum(pulse(time, at + 0.2e-6, 20e-9) for at in rises[:7])
    figures = measure.learn_figures({"time": time, "vout": vout, "iload": load_wave(time, rises, falls), "written": written}, SUPPLY)
    assert figures["droop_first_mv"] == pytest.approx(300, rel=0.01)
    assert figures["droop_eighth_mv"] == pytest.approx(90, rel=0.01)
    assert figures["droop_ratio"] == pytest.approx(0.3, rel=0.02)
    assert figures["table_updates"] == 7
    assert figures["release_overshoot_mv"] == pytest.approx(40, rel=0.02)


def test_a_load_dip_within_a_step_is_no_new_step():
    time = np.arange(0, 2e-6, 0.1e-9)
    load = load_wave(time, [0.5e-6], [1.5e-6])
    load[(time > 0.6e-6) & (time < 0.65e-6)] = 1.0e-3
    rises, falls = measure.load_steps(time, load, 0.5e-3, 3.5e-3)
    assert len(rises) == 1 and len(falls) == 1
    assert falls[0] == pytest.approx(1.5005e-6, abs=1e-9)


def test_learn_needs_eight_events():
    time = np.arange(0, 2e-6, 0.1e-9)
    waves = {"time": time, "vout": 1.4 + 0 * time, "iload": load_wave(time, [0.5e-6], [1e-6]), "written": 0 * time}
    with pytest.raises(measure.MeasureError):
        measure.learn_figures(waves, SUPPLY)


def test_ripple_and_code_cycle():
    time = np.arange(0, 2e-6, 0.05e-9)
    vout = 1.40 + 0.004 * np.sin(2 * np.pi * time / 80e-9)
    ncoarse = 9 + 0 * time
    nfine = 3 + np.round(np.sin(2 * np.pi * time / 80e-9))
    waves = {"time": time, "vout": vout, "iload": 2e-3 + 0 * time, "uds": 0 * time, "ovs": 0 * time, "ncoarse": ncoarse, "nfine": nfine}
    figures = measure.ripple_figures(waves, SUPPLY)
    assert figures["ripple_mv"] == pytest.approx(8, rel=0.01)
    assert figures["cycle_lsb"] == 2
    assert figures["idle_events"] == 0


def test_carry_glitches_are_no_code():
    time = np.arange(0, 2e-6, 0.05e-9)
    code = 71 + (np.floor(time / 40e-9) % 3)
    # a 0.2 ns spike of 8 LSBs at every carry, as the coarse enable rises before the fine ones fall
    spikes = (np.mod(time, 40e-9) < 0.2e-9) & (time > 0)
    assert measure.held_span(time, code + 8 * spikes, 1e-6, 2e-6) == 2
    # a level held for 5 ns is a code, however short the window sees it
    code[(time > 1.5e-6) & (time < 1.505e-6)] = 60
    assert measure.held_span(time, code + 8 * spikes, 1e-6, 2e-6) == 13


def test_held_span_with_nothing_held_fails():
    time = np.arange(0, 10e-9, 0.1e-9)
    with pytest.raises(measure.MeasureError):
        measure.held_span(time, np.arange(len(time)) * 1.0, 0, 10e-9)


def test_iq_adds_the_reference_current_either_way():
    time = np.linspace(0, 2e-6, 2001)
    for reference in (3e-6, -3e-6):
        figures = measure.iq_figures({"time": time, "ivin": 100e-6 + 0 * time, "ivref": reference + 0 * time})
        assert figures["iq_ua"] == pytest.approx(103, rel=1e-6)


THRESHOLD_RAMP = ([0, 10e-9, 130e-9, 162.5e-9, 272.5e-9], [1.40, 1.40, 1.34, 1.405, 1.46])


def threshold_waves(uds_rule, ovs_trip=0.022, ramp=THRESHOLD_RAMP):
    """The threshold bench's VOUT ramps, with UDS from uds_rule(time, vout - VREF) and a clean OVS."""
    time = np.linspace(0, ramp[0][-1], 27251)
    vout = np.interp(time, *ramp)
    error = vout - 1.40
    return {"time": time, "vout": vout, "vref": 1.40 + 0 * time,
            "uds": SUPPLY * uds_rule(time, error), "ovs": SUPPLY * (error > ovs_trip)}


def test_thresholds_of_a_clean_pair():
    figures = measure.threshold_figures(threshold_waves(lambda time, error: error < -0.028), SUPPLY)
    assert figures["uds_threshold_mv"] == pytest.approx(28, abs=0.05)
    assert figures["ovs_threshold_mv"] == pytest.approx(22, abs=0.05)
    assert figures["uds_in_window"] == 1


@pytest.mark.parametrize("rule, reading", [
    # beyond the window on the falling ramp
    (lambda time, error: error < -0.055, 55),
    # inputs swapped: high at VREF, rises again on the rising ramp, 25 mV below VREF
    (lambda time, error: error > -0.025, 25),
    # low at VREF, but its one rise is on the rising ramp
    (lambda time, error: (error > -0.010) & (time > 130e-9), 10),
    # two rises on the falling ramp
    (lambda time, error: ((error < -0.028) & (error > -0.030)) | (error < -0.032), 28),
])
def test_thresholds_out_of_the_window(rule, reading):
    figures = measure.threshold_figures(threshold_waves(rule), SUPPLY)
    assert figures["uds_in_window"] == 0
    assert figures["uds_threshold_mv"] == pytest.approx(reading, abs=0.05)


def test_a_uds_that_never_rises_is_out_with_no_threshold():
    figures = measure.threshold_figures(threshold_waves(lambda time, error: 0 * error > 1), SUPPLY)
    assert figures["uds_in_window"] == 0
    assert np.isnan(figures["uds_threshold_mv"])


def test_a_uds_high_during_the_hold_is_out():
    figures = measure.threshold_figures(threshold_waves(lambda time, error: (error < -0.028) | (time < 5e-9)), SUPPLY)
    assert figures["uds_in_window"] == 0


@pytest.mark.parametrize("ramp", [
    ([0, 120e-9, 152.5e-9, 262.5e-9], [1.40, 1.34, 1.405, 1.46]),
    ([0, 10e-9, 130e-9, 162.5e-9, 272.5e-9], [1.40, 1.40, 1.36, 1.405, 1.46]),
    ([0, 10e-9, 130e-9, 272.5e-9], [1.40, 1.40, 1.34, 1.44]),
    ([0, 10e-9, 130e-9, 272.5e-9], [1.40, 1.40, 1.46, 1.34]),
])
def test_a_stimulus_of_another_shape_fails(ramp):
    with pytest.raises(measure.MeasureError):
        measure.threshold_figures(threshold_waves(lambda time, error: error < -0.028, ramp=ramp), SUPPLY)


def test_an_ovs_that_rises_twice_fails():
    waves = threshold_waves(lambda time, error: error < -0.028)
    error = waves["vout"] - 1.40
    waves["ovs"] = SUPPLY * (((error > 0.022) & (error < 0.024)) | (error > 0.026))
    with pytest.raises(measure.MeasureError):
        measure.threshold_figures(waves, SUPPLY)


def test_threshold_file_round_trip(tmp_path, capsys):
    write(tmp_path / "threshold.txt", threshold_waves(lambda time, error: error < -0.028))
    assert measure.main(["threshold", "--data", str(tmp_path / "threshold.txt"), "--vdd", "1.8"]) == 0
    assert "uds_in_window = 1" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["missing.txt", "garbled_threshold.txt", "no_column_threshold.txt"])
def test_bad_threshold_input_fails(case, capsys):
    assert measure.main(["threshold", "--data", str(CASES / case), "--vdd", "1.8"]) == 1
    assert "error: threshold:" in capsys.readouterr().err


def test_startup_half_current():
    time = np.linspace(0, 20e-6, 20001)
    current = 20e-6 * (1 - np.exp(-np.clip(time - 5e-6, 0, None) / 1e-6))
    figures = measure.startup_figures({"time": time, "ibias": current})
    assert figures["start_us"] == pytest.approx(5 + np.log(2), rel=0.01)
    assert figures["ibias_ua"] == pytest.approx(20, rel=0.01)


def test_read_waves_round_trip(tmp_path):
    waves = step_waves()
    write(tmp_path / "step.txt", waves)
    assert measure.main(["step", "--data", str(tmp_path / "step.txt"), "--vdd", "1.8"]) == 0


@pytest.mark.parametrize("case", ["missing.txt", "garbled_step.txt", "short_step.txt", "no_column_step.txt"])
def test_bad_input_fails(case, capsys):
    assert measure.main(["step", "--data", str(CASES / case), "--vdd", "1.8"]) == 1
    assert "error: step:" in capsys.readouterr().err


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write(tmp_path / "step.txt", step_waves())
    assert measure.main(["step", "--data", str(tmp_path / "step.txt")]) == 1
