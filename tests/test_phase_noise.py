import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import phase_noise  # noqa: E402
import spicerun  # noqa: E402

FREQ = 4.0e9
PERIOD = 1 / FREQ


def kicked_sine(jumps, kicks, drift=2e-3, steps=200, cycles=80):
    """A sine whose frequency drifts by drift over the run and whose phase jumps by jumps[k] at
    kicks[k]."""
    time = np.arange(int(cycles * steps)) * PERIOD / steps
    phase = 2 * np.pi * FREQ * time * (1 + drift * time / time[-1])
    for jump, kick in zip(jumps, kicks):
        phase = phase + jump * (time > kick)
    return time, np.sin(phase + 0.3)


# PHASE STEPS

def test_steps_read_known_jumps():
    kicks = PERIOD * (10.37 + 6 * np.arange(10))
    jumps = 1e-2 * np.array([1, -2, 3, 0.5, -0.7, 4, 2, -1, 0, 1.5])
    rise, fall = phase_noise.edges(*kicked_sine(jumps, kicks))
    steps, residual, drift = phase_noise.phase_steps(rise, fall, kicks)
    assert np.allclose(steps, jumps, atol=2e-4)
    assert residual < 1e-4
    # the sine's frequency rises by 2 * 2e-3 of 4 GHz from the first sample to the last
    assert drift == pytest.approx(16e6, rel=0.05)


def test_steps_keep_the_sign_of_a_jump():
    kicks = PERIOD * np.array([10.2, 20.2])
    rise, fall = phase_noise.edges(*kicked_sine([0.02, -0.02], kicks, cycles=40))
    steps, _, _ = phase_noise.phase_steps(rise, fall, kicks)
    assert steps[0] == pytest.approx(0.02, abs=3e-4)
    assert steps[1] == pytest.approx(-0.02, abs=3e-4)


def test_steps_same_on_the_inverted_signal():
    kicks = PERIOD * np.array([10.2, 20.7])
    time, signal = kicked_sine([0.01, 0.03], kicks, cycles=40)
    rise, fall = phase_noise.edges(time, -signal)
    steps, _, _ = phase_noise.phase_steps(rise, fall, kicks)
    assert np.allclose(steps, [0.01, 0.03], atol=3e-4)


def test_swapped_edges_fail():
    kicks = PERIOD * np.array([10.2])
    rise, fall = phase_noise.edges(*kicked_sine([0.01], kicks, cycles=30))
    with pytest.raises(spicerun.SimulationError):
        phase_noise.phase_steps(rise, np.concatenate([fall[:5], rise[5:6], fall[6:]]), kicks)


def test_missing_edge_fails():
    kicks = PERIOD * np.array([10.2])
    rise, fall = phase_noise.edges(*kicked_sine([0.01], kicks, cycles=30))
    with pytest.raises(spicerun.SimulationError):
        phase_noise.phase_steps(np.delete(rise, 12), np.delete(fall, 12), kicks)


def test_garbled_waveform_fails():
    time, signal = kicked_sine([0.01], [PERIOD * 10.2], cycles=30)
    signal[100] = np.nan
    with pytest.raises(spicerun.SimulationError):
        phase_noise.edges(time, signal)
    with pytest.raises(spicerun.SimulationError):
        phase_noise.edges(time[::-1], signal)


def test_kick_at_the_window_end_fails():
    rise, fall = phase_noise.edges(*kicked_sine([], [], cycles=30))
    with pytest.raises(spicerun.SimulationError):
        phase_noise.phase_steps(rise, fall, [PERIOD * 28.5])
    with pytest.raises(spicerun.SimulationError):
        phase_noise.phase_steps(rise, fall, [])


# KICK PHASE

def test_kick_phase_and_its_half_cycle_on_inversion():
    time, signal = kicked_sine([], [], drift=0, cycles=20)
    kicks = PERIOD * (10 + np.array([0.1, 0.6]))
    rise, _ = phase_noise.edges(time, signal)
    phases = phase_noise.kick_phases(rise, kicks)
    # the sine's rising crossing sits at -0.3 rad
    assert np.allclose(phases, 2 * np.pi * np.array([0.1, 0.6]) + 0.3, atol=1e-3)
    inverted, _ = phase_noise.edges(time, -signal)
    shifted = phase_noise.kick_phases(inverted, kicks)
    assert np.allclose((shifted - phases) % (2 * np.pi), np.pi, atol=1e-3)


# ISF

def test_isf_fit_recovers_a_known_function():
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    phases = phases + np.random.default_rng(1).uniform(0, 0.2, 24)
    truth = 0.2 + np.sin(phases) - 0.3 * np.cos(3 * phases + 0.4)
    coefficients = phase_noise.isf_fit(phases, truth, harmonics=5)
    grid = np.linspace(0, 2 * np.pi, 50)
    assert np.allclose(phase_noise.isf_eval(coefficients, grid),
                       0.2 + np.sin(grid) - 0.3 * np.cos(3 * grid + 0.4), atol=1e-9)


def test_isf_fit_refuses_a_gap_and_garbled_samples():
    phases = np.linspace(0, np.pi, 24)
    with pytest.raises(spicerun.SimulationError):
        phase_noise.isf_fit(phases, np.sin(phases), harmonics=5)
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    values = np.sin(phases)
    values[3] = np.inf
    with pytest.raises(spicerun.SimulationError):
        phase_noise.isf_fit(phases, values, harmonics=5)
    with pytest.raises(spicerun.SimulationError):
        phase_noise.isf_fit(phases[:8], np.sin(phases[:8]), harmonics=5)


# PHASE NOISE ASSEMBLY

def test_white_source_follows_the_textbook_formula():
    # L = isf_rms^2 S / (2 w^2): a sine ISF of 1e12 rad/C and 1e-22 A^2/Hz at 1 MHz
    grid = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    isf = 1e12 * np.sin(grid)
    offsets = np.array([1e6, 1e7])
    level = phase_noise.cyclostationary_dbc(isf, np.full(64, 1e-22), np.zeros((64, 2)), offsets)
    expected = 10 * np.log10(0.5e24 * 1e-22 / (2 * (2 * np.pi * offsets) ** 2))
    assert np.allclose(level, expected, atol=1e-9)
    assert level[0] - level[1] == pytest.approx(20, abs=1e-9)


def test_flicker_needs_the_isf_mean():
    grid = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    offsets = np.array([1e5])
    excess = np.full((64, 1), 1e-18)
    odd = phase_noise.cyclostationary_dbc(1e12 * np.sin(grid), np.zeros(64), excess, offsets)
    assert odd[0] < -250
    # a mean of 0.1e12 rad/C gives 0.01e24 * 1e-18 / (2 w^2)
    biased = phase_noise.cyclostationary_dbc(1e12 * (0.1 + np.sin(grid)), np.zeros(64), excess,
                                             offsets)
    assert biased[0] == pytest.approx(10 * np.log10(1e22 * 1e-18 / (2 * (2 * np.pi * 1e5) ** 2)),
                                      abs=1e-6)


def test_modulation_in_phase_with_the_isf_counts():
    # noise on only where the ISF is positive: its mean no longer cancels
    grid = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    isf = 1e12 * np.sin(grid)
    gate = (np.sin(grid) > 0).astype(float)
    level = phase_noise.cyclostationary_dbc(isf, np.zeros(64), 1e-18 * gate[:, None] ** 2,
                                            np.array([1e5]))
    mean = np.mean(isf * np.sqrt(1e-18) * gate)
    assert level[0] == pytest.approx(10 * np.log10(mean ** 2 / (2 * (2 * np.pi * 1e5) ** 2)),
                                     abs=1e-6)
    flipped = phase_noise.cyclostationary_dbc(-isf, np.zeros(64), 1e-18 * gate[:, None] ** 2,
                                              np.array([1e5]))
    assert flipped[0] == pytest.approx(level[0], abs=1e-9)


def test_assembly_refuses_bad_shapes_and_negative_densities():
    grid = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    with pytest.raises(spicerun.SimulationError):
        phase_noise.cyclostationary_dbc(np.sin(grid), np.ones(15), np.zeros((16, 2)), [1e6, 1e7])
    with pytest.raises(spicerun.SimulationError):
        phase_noise.cyclostationary_dbc(np.sin(grid), -np.ones(16), np.zeros((16, 2)), [1e6, 1e7])


def test_power_sum():
    total = phase_noise.power_sum_dbc([np.array([-120.0, -130.0]), np.array([-120.0, -140.0])])
    assert np.allclose(total, [-120 + 10 * np.log10(2), -130 + 10 * np.log10(1.1)])


# NOISE DENSITIES

CASES = Path(__file__).resolve().parent / "cases"


def run_case(folder, deck, raw):
    """Runs one of the small decks in tests/cases with the kit's models and returns its raw file."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    text = (CASES / deck).read_text().replace(".lib cornerMOSlv.lib", f".lib {spicerun.MODELS}/cornerMOSlv.lib")
    (folder / deck).write_text(text)
    spicerun.write_spiceinit(folder)
    proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    if proc.returncode != 0 or not (folder / raw).exists():
        pytest.fail(f"ngspice could not run {deck}: {proc.stdout[-400:]} {proc.stderr[-400:]}")
    return folder / raw


@pytest.fixture(scope="module")
def small_raw(tmp_path_factory):
    return run_case(tmp_path_factory.mktemp("noise"), "phase_noise_small.sp", "phase_noise_small.raw")


@pytest.fixture(scope="module")
def tran_raw(tmp_path_factory):
    return run_case(tmp_path_factory.mktemp("tran"), "phase_noise_tran.sp", "phase_noise_tran.raw")


def test_raw_reader_gives_the_resistor_its_thermal_noise(small_raw):
    raw = phase_noise.read_raw(small_raw)
    assert np.allclose(raw["frequency"], [1e6, 1e7, 1e8, 1e9])
    density = phase_noise.device_densities(raw, ["onoise_rpnres_m"])
    # 4kT/R for 1 kohm at 27 C
    assert np.allclose(density, 4 * 1.380649e-23 * 300.15 / 1e3, rtol=1e-4)


def test_raw_reader_keeps_the_flicker_of_the_device(small_raw):
    raw = phase_noise.read_raw(small_raw)
    density = phase_noise.device_densities(raw, ["onoise_n.xpnmos_0."])
    # the parts (flicker, thermal, ...) are not counted twice: the total is the sum of the parts
    parts = [name for name in raw if name.startswith("onoise_n.xpnmos_0.nsg13_lv_nmos_")]
    assert len(parts) > 5
    assert density[-1] < density[0] / 10
    assert density[-1] == pytest.approx(raw["onoise_n.xpnmos_0.nsg13_lv_nmos"][-1] ** 2)


def test_raw_reader_refuses_a_cut_file_and_a_missing_device(tmp_path, small_raw):
    text = small_raw.read_text().splitlines()
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(text[:-5]) + "\n")
    with pytest.raises(spicerun.SimulationError):
        phase_noise.read_raw(cut)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("\n".join(line for line in text if not line.startswith("No. Points")))
    with pytest.raises(spicerun.SimulationError):
        phase_noise.read_raw(garbled)
    raw = phase_noise.read_raw(small_raw)
    with pytest.raises(spicerun.SimulationError):
        phase_noise.device_densities(raw, ["onoise_n.xpnabsent_0."])


# BINARY WAVEFORMS

def test_binary_raw_reader_reads_a_known_sine(tran_raw):
    raw = phase_noise.read_binary_raw(tran_raw)
    assert set(raw) == {"time", "v(a)", "v(b)"}
    assert np.allclose(raw["v(a)"], np.sin(2 * np.pi * 1e9 * raw["time"]), atol=1e-9)
    # the RC lags the source: its rising crossing comes later
    rise_a, _ = phase_noise.edges(raw["time"], raw["v(a)"])
    rise_b, _ = phase_noise.edges(raw["time"], raw["v(b)"])
    lag = 2 * np.pi * 1e9 * (rise_b[-1] - rise_a[-1])
    # the start-up transient of the RC moves the mean of v(b), hence the loose tolerance
    assert lag == pytest.approx(np.arctan(2 * np.pi * 1e9 * 100 * 1e-12), abs=0.03)


def test_binary_raw_reader_refuses_a_cut_file(tmp_path, tran_raw):
    data = tran_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-8])
    with pytest.raises(spicerun.SimulationError):
        phase_noise.read_binary_raw(cut)
    text = tmp_path / "text.raw"
    text.write_bytes(data.replace(b"Binary:", b"Values:"))
    with pytest.raises(spicerun.SimulationError):
        phase_noise.read_binary_raw(text)


def test_edge_moved_by_the_pulse_itself_is_left_out():
    # a 50 mV step on the signal 5 ps before the kick, as the kick's charge does to the drain
    kicks = PERIOD * (np.array([10.0, 16.0]) + 0.1)
    time, signal = kicked_sine([0.01, -0.01], kicks, cycles=30)
    for kick in kicks:
        signal = signal + 0.05 * ((time > kick - 5e-12) & (time < kick + PERIOD))
    rise, fall = phase_noise.edges(time, signal)
    steps, _, _ = phase_noise.phase_steps(rise, fall, kicks)
    assert np.allclose(steps, [0.01, -0.01], atol=3e-4)


# PUSHING

def test_pushing_slope_and_its_sign():
    assert phase_noise.pushing_slope(4.0006e9, 3.9994e9, 0.6e-3) == pytest.approx(1e9)
    assert phase_noise.pushing_slope(3.9994e9, 4.0006e9, 0.6e-3) == pytest.approx(-1e9)


def test_pushing_refuses_garbled_input():
    for args in ((np.nan, 4e9, 1e-3), (4e9, 4e9, 0.0), (4e9, -4e9, 1e-3)):
        with pytest.raises(spicerun.SimulationError):
            phase_noise.pushing_slope(*args)


def test_figure_of_merit_of_a_known_oscillator():
    # -120 dBc/Hz at 1 MHz from 4 GHz on 10 mW: 120 + 72.04 - 10
    assert phase_noise.figure_of_merit(-120.0, 1e6, 4e9, 10e-3) == pytest.approx(182.041, abs=1e-3)
    assert phase_noise.figure_of_merit(-140.0, 10e6, 4e9, 10e-3) == pytest.approx(182.041, abs=1e-3)
    # twice the power costs 3 dB, twice the frequency gains 6
    assert phase_noise.figure_of_merit(-120.0, 1e6, 4e9, 20e-3) == pytest.approx(179.031, abs=1e-3)
    assert phase_noise.figure_of_merit(-120.0, 1e6, 8e9, 10e-3) == pytest.approx(188.062, abs=1e-3)


def test_figure_of_merit_refuses_garbled_input():
    for args in ((np.nan, 1e6, 4e9, 1e-2), (-120.0, 0.0, 4e9, 1e-2), (-120.0, 1e6, 4e9, -1e-2),
                 (120.0, 1e6, 4e9, 1e-2)):
        with pytest.raises(spicerun.SimulationError):
            phase_noise.figure_of_merit(*args)


# PLAN AND PROJECTION

def test_drain_kicks_sweep_one_cycle():
    plan = phase_noise.kick_plans(1)[0]
    times = np.array([kick[0] for kick in plan["xdco.d0p"]])
    phases = np.sort((times * phase_noise.F_GUESS % 1) * 2 * np.pi)
    gaps = np.diff(np.concatenate([phases, [phases[0] + 2 * np.pi]]))
    assert gaps.max() < np.pi / phase_noise.DRAIN_HARMONICS
    assert all(kick[1] > 0 for kick in plan["xdco.d0p"])


def cycles_after_first(plan, node):
    first = phase_noise.FIRST_KICK_NS * 1e-9
    return np.array([(kick[0] - first) * phase_noise.F_GUESS for kick in plan[node]])


def test_one_run_keeps_the_plan_of_five_cycles_and_a_part():
    plan = phase_noise.kick_plans(1)[0]
    drain = cycles_after_first(plan, "xdco.d0p")
    gate = cycles_after_first(plan, "xdco.g1n")
    assert drain.size == 12 and gate.size == 6
    assert np.allclose(np.diff(drain), 5 + 1 / 12)
    assert np.allclose(np.diff(gate), 5 + 1 / 6)
    assert gate[0] - drain[-1] == pytest.approx(5.5)


@pytest.mark.parametrize("runs", [2, 3, 6])
def test_runs_share_the_kick_phases_of_one_run(runs):
    def phases(plans, node):
        cycles = np.concatenate([cycles_after_first(plan, node) for plan in plans])
        return np.sort(np.round(cycles % 1, 9) % 1)

    one, split = phase_noise.kick_plans(1), phase_noise.kick_plans(runs)
    assert len(split) == runs
    for node in ("xdco.d0p", "xdco.g1n"):
        assert np.allclose(phases(split, node), phases(one, node))
    for plan in split:
        drain = cycles_after_first(plan, "xdco.d0p")
        times = np.concatenate([drain, cycles_after_first(plan, "xdco.g1n")])
        assert drain[0] < 1
        assert np.diff(times).min() >= phase_noise.SKIP_CYCLES + 1
        assert phase_noise.run_length(plan) < phase_noise.run_length(one[0])


def test_runs_that_split_the_kicks_unevenly_fail():
    for runs in (0, 5):
        with pytest.raises(spicerun.SimulationError):
            phase_noise.kick_plans(runs)


def test_kicked_runs_join_their_samples_and_keep_the_worst_figures(monkeypatch):
    readings = {
        "a": ({"xdco.d0p": (np.array([0.1, 0.2]), np.array([1.0, 2.0]))},
              {"swing_v": 1.0, "fit_residual_rad": 2e-4, "drift_hz": -30e3, "fit_drift_hz": 5e3}),
        "b": ({"xdco.d0p": (np.array([0.3]), np.array([3.0]))},
              {"swing_v": 0.5, "fit_residual_rad": 1e-4, "drift_hz": 20e3, "fit_drift_hz": -9e3}),
    }
    monkeypatch.setattr(phase_noise, "read_kicks", lambda vectors, plan: readings[vectors])
    for order in (["a", "b"], ["b", "a"]):
        samples, checks = phase_noise.merged_kicks(order, [None, None])
        phases, values = samples["xdco.d0p"]
        assert list(values) == [readings[key][0]["xdco.d0p"][1][i]
                                for key in order for i in range(len(readings[key][0]["xdco.d0p"][1]))]
        assert checks["fit_residual_rad"] == 2e-4
        assert checks["drift_hz"] == -30e3
        assert checks["fit_drift_hz"] == -9e3
        assert checks["swing_v"] == readings[order[0]][1]["swing_v"]
    with pytest.raises(spicerun.SimulationError):
        phase_noise.merged_kicks(["a"], [None, None])
    with pytest.raises(spicerun.SimulationError):
        phase_noise.merged_kicks([], [])


def test_fundamental_of_a_node_difference():
    time = np.linspace(0, 2e-9, 4001)
    vectors = {"time": time, "v(a)": 0.6 + 0.3 * np.sin(2 * np.pi * FREQ * time),
               "v(b)": 0.6 - 0.1 * np.sin(2 * np.pi * FREQ * time)}
    value = phase_noise.fundamental(vectors, "a", "b", 0.5e-9, PERIOD)
    assert abs(value) == pytest.approx(0.4, rel=1e-3)
    assert abs(phase_noise.fundamental(vectors, "a", None, 0.5e-9, PERIOD)) == pytest.approx(
        0.3, rel=1e-3)
    with pytest.raises(spicerun.SimulationError):
        phase_noise.fundamental(vectors, "a", "missing", 0.5e-9, PERIOD)


def test_alternate_cycles_of_unequal_length_leave_the_steps_alone():
    # odd cycles 10 fs late, as the divider on the taps makes them
    kicks = PERIOD * (10.37 + 6 * np.arange(6))
    jumps = 1e-2 * np.array([1, -2, 3, 0.5, -0.7, 2])
    rise, fall = phase_noise.edges(*kicked_sine(jumps, kicks, cycles=50))
    rise = rise + 10e-15 * (np.arange(rise.size) % 2)
    fall = fall + 10e-15 * (np.arange(fall.size) % 2)
    steps, residual, _ = phase_noise.phase_steps(rise, fall, kicks)
    assert np.allclose(steps, jumps, atol=2e-4)
    assert residual < 1e-4


def test_instance_lines_lose_their_end_comments():
    assert phase_noise.without_comment("XM1 d g 0 0 sg13_lv_nmos w=1u ; two units").split() == [
        "XM1", "d", "g", "0", "0", "sg13_lv_nmos", "w=1u"]
    assert phase_noise.without_comment("R1 a b 1k $ wire").split() == ["R1", "a", "b", "1k"]
    nodes, model, params = phase_noise.instance_fields("dco", "XMS")
    assert model == "sg13_lv_pmos" and "w=" in params and len(nodes) == 4
    with pytest.raises(spicerun.SimulationError):
        phase_noise.instance_fields("dco", "XNOSUCH")


# DRIFT FROM THE RUN-IN TO THE END OF THE RUN

def two_tone(first_hz, second_hz, switch, stop, steps=200):
    """A sine at first_hz up to switch and at second_hz after it, phase continuous."""
    time = np.arange(0.0, stop + 0.5 * PERIOD / steps, PERIOD / steps)
    phase = np.where(time < switch, 2 * np.pi * first_hz * time,
                     2 * np.pi * (first_hz * switch + second_hz * (time - switch)))
    return time, np.sin(phase + 0.3)


def run_in_and_end(delta_hz):
    """First kick at 10 ns, last kick at 20 ns, the run ending END_WAIT_NS + END_NS later."""
    first, last = 10e-9, 20e-9
    stop = last + (phase_noise.END_WAIT_NS + phase_noise.END_NS) * 1e-9
    time, signal = two_tone(FREQ, FREQ + delta_hz, 15e-9, stop)
    start, stop = phase_noise.run_in_window(first)
    run_in = (time >= start) & (time < stop)
    run_in_freq = phase_noise.dco_sim.crossing_frequency(time[run_in], signal[run_in])
    return phase_noise.end_drift(time, signal, first, last, run_in_freq)


@pytest.mark.parametrize("delta_hz", [2e6, -0.5e6])
def test_end_drift_reads_a_known_step_with_its_sign(delta_hz):
    drift, span = run_in_and_end(delta_hz)
    assert drift == pytest.approx(delta_hz, rel=0.02)
    # from the run-in's middle (9.1875 ns, a quarter cycle and 0.75 ns before the first kick) to
    # the end window's (24 ns)
    assert span == pytest.approx(14.8125e-9, rel=1e-4)


def test_run_in_leaves_out_a_kick_on_a_crossing():
    # a rising crossing 2 ps before the first kick, whose pulse (as in the kicked decks) starts
    # 5 ps before the kick and lifts the node by 0.2 of the amplitude over 10 ps
    kick = (40 - 0.3 / (2 * np.pi)) * PERIOD + 2e-12
    time, signal = kicked_sine([], [], drift=0.0, cycles=60)
    signal = signal + 0.2 * np.clip((time - (kick - 5e-12)) / 10e-12, 0, 1)
    checks = phase_noise.settle_checks(time, signal, kick, 1e-11)
    assert checks["freq_hz"] == pytest.approx(FREQ, rel=2e-6)


def test_end_drift_refuses_an_end_window_inside_the_last_kicks_wait():
    time, signal = two_tone(FREQ, FREQ, 15e-9, 22e-9)
    with pytest.raises(spicerun.SimulationError):
        phase_noise.end_drift(time, signal, 10e-9, 20e-9, FREQ)


def test_end_drift_refuses_a_garbled_end_window():
    time, signal = two_tone(FREQ, FREQ, 15e-9, 25e-9)
    signal[-50] = np.nan
    with pytest.raises(spicerun.SimulationError):
        phase_noise.end_drift(time, signal, 10e-9, 20e-9, FREQ)


# SAVED CURVES

def saved_result():
    offsets = np.logspace(4, 8, 9)
    return {"corner": "ss", "coarse": 52, "fine": 16, "freq_hz": 3.98e9, "offset_hz": offsets,
            "total_dbc_hz": -60.0 - 20 * np.log10(offsets / 1e4),
            "by_source": {key: -70.0 - index - 20 * np.log10(offsets / 1e4)
                          for index, key in enumerate(phase_noise.SOURCES)}}


def test_saved_curves_read_back(tmp_path):
    result = saved_result()
    phase_noise.save(result, tmp_path / "pn.json", "extracted")
    record = phase_noise.load(tmp_path / "pn.json")
    assert record["view"] == "extracted" and record["coarse"] == 52
    assert np.allclose(record["total_dbc_hz"], result["total_dbc_hz"])
    for key in phase_noise.SOURCES:
        assert np.allclose(record["by_source"][key], result["by_source"][key])


def test_saved_curves_missing_source_fail(tmp_path):
    result = saved_result()
    phase_noise.save(result, tmp_path / "pn.json", "extracted")
    record = json.loads((tmp_path / "pn.json").read_text())
    del record["by_source"]["coil"]
    (tmp_path / "pn.json").write_text(json.dumps(record))
    with pytest.raises(ValueError):
        phase_noise.load(tmp_path / "pn.json")


def test_saved_curves_short_curve_fails(tmp_path):
    result = saved_result()
    phase_noise.save(result, tmp_path / "pn.json", "extracted")
    record = json.loads((tmp_path / "pn.json").read_text())
    record["total_dbc_hz"] = record["total_dbc_hz"][:-1]
    (tmp_path / "pn.json").write_text(json.dumps(record))
    with pytest.raises(ValueError):
        phase_noise.load(tmp_path / "pn.json")
    (tmp_path / "garbled.json").write_text("{\"corner\": ")
    with pytest.raises(ValueError):
        phase_noise.load(tmp_path / "garbled.json")
