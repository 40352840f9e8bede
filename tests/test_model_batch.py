import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop_core as core  # noqa: E402
import loop_model as lm  # noqa: E402

BLOCKS = {"fine_hz_per_unit": 0.6708e6, "coarse_step_hz": 9.995e6, "f16_hz": 4.00197e9,
          "coarse_lock_code": 36, "thresholds_ps": [-23.78, -17.78, -10.78, -4.28, 3.22, 10.22, 16.22, 23.35],
          "restart_error_ps": -240.0}
CYCLES = 2500


def mixed_runs():
    """Runs that reach every path of the logic: probes and noise in lock, handovers from an
    integrator near either threshold, steps that saturate, slew and wrap, and one in acquire."""
    p = lm.parameters_from_blocks(BLOCKS)
    rng = np.random.default_rng(11)
    size = 16
    fractions = rng.random(size)
    points = [lm.at_fraction(p, fraction) for fraction in fractions]
    integrators = [int(round(units * 4096)) for _, units in points]
    integrators[1] = (4 << 12) + 100
    integrators[2] = (28 << 12) - 5
    integrators[3] = (3 << 12)
    track = np.ones(size, dtype=bool)
    return {
        "p": p,
        "f16": np.array([shifted.f16_hz for shifted, _ in points]),
        "integrators": integrators,
        "errors": rng.normal(0.0, 30e-12, size),
        "steps": np.array([0.0, 0.0, 0.0, -3e6, 2e6, -8e6, 8e6, 12e6, -12e6, 20e6, -20e6, 4e6, 0.0, 0.0, 1e6, -1e6]),
        "waves": np.array([lm.probe_wave(0.5, f, CYCLES) for f in (0.7e6, 6e6)]),
        "wave_index": rng.integers(0, 2, size),
        "noise": np.array([np.zeros(CYCLES + 1)] + [lm.dco_noise(p, CYCLES, 1, seed) for seed in (1, 2)]),
        "noise_index": rng.integers(0, 3, size),
        "seeds": rng.integers(1, (1 << 31) - 1, size),
        "track": track,
    }


def test_batch_gives_the_scalar_bits_on_every_path():
    runs = mixed_runs()
    p = runs["p"]
    logic = core.BatchLogic(p, runs["integrators"], track=True, lock=True, dither_seed=runs["seeds"])
    batch = core.simulate_batch(p, CYCLES, logic, runs["f16"], error_s=runs["errors"], step_hz=runs["steps"],
                                step_cycle=400, waves=runs["waves"], wave_index=runs["wave_index"],
                                noise=runs["noise"], noise_index=runs["noise_index"], record=True)
    handovers = losses = 0
    for b in range(runs["f16"].size):
        shifted = dataclasses.replace(p, f16_hz=runs["f16"][b])
        scalar_logic = core.LoopLogic(shifted, runs["integrators"][b], track=True, lock=True,
                                      dither_seed=int(runs["seeds"][b]))
        scalar = core.simulate(shifted, CYCLES, scalar_logic, error_s=runs["errors"][b], step_hz=runs["steps"][b],
                               step_cycle=400, reference_s=runs["waves"][runs["wave_index"][b]],
                               noise_s=runs["noise"][runs["noise_index"][b]])
        for name in ("x", "code", "count", "integrator", "coarse", "frequency"):
            assert np.array_equal(scalar[name], batch[name][b]), f"run {b}: {name}"
        for name in ("track_cycle", "lock_cycle", "loss_cycle"):
            assert scalar[name] == batch[name][b], f"run {b}: {name}"
        assert scalar_logic.handovers == logic.handovers[b]
        handovers += scalar_logic.handovers
        losses += scalar["loss_cycle"] is not None
    assert handovers >= 3 and losses >= 4


def test_batch_in_acquire_gives_the_scalar_bits():
    p = lm.parameters_from_blocks(BLOCKS)
    presets = [(16 << 12) + 500, (20 << 12), (12 << 12) + 77]
    errors = np.array([300e-12, -200e-12, 40e-12])
    logic = core.BatchLogic(p, presets, coarse=36)
    batch = core.simulate_batch(p, 1500, logic, p.f16_hz, error_s=errors, offset_hz=-1e6, record=True)
    for b, preset in enumerate(presets):
        scalar = core.simulate(p, 1500, core.LoopLogic(p, preset, coarse=36), error_s=errors[b], offset_hz=-1e6)
        for name in ("x", "code", "count", "integrator"):
            assert np.array_equal(scalar[name], batch[name][b]), f"run {b}: {name}"
        assert scalar["lock_cycle"] == batch["lock_cycle"][b] is not None


def test_transfer_grid_equals_transfer():
    p = lm.parameters_from_blocks(BLOCKS)
    frequencies = lm.probe_frequencies(8192)[::5]
    fractions, seeds = (0.0, 0.37), (None, 2)
    grid = lm.transfer_grid(p, fractions, 0.5, frequencies, seeds, cycles=2048, warm=256, chunk=5)
    for i, fraction in enumerate(fractions):
        for j, seed in enumerate(seeds):
            assert np.array_equal(grid[i, j], lm.transfer(p, fraction, 0.5, frequencies, seed=seed,
                                                          cycles=2048, warm=256))


def test_jitter_grid_equals_jitter_run():
    p = lm.parameters_from_blocks(BLOCKS)
    values = lm.jitter_grid(p, (0.005, 0.5), (3,), warm=256)
    for i, fraction in enumerate((0.005, 0.5)):
        assert values[i, 0, 0] == lm.jitter_run(p, fraction, 3, warm=256, quiet=True)
        assert values[i, 0, 1] == lm.jitter_run(p, fraction, 3, warm=256)


def test_batch_refuses_a_zero_dither_seed():
    with pytest.raises(ValueError):
        core.BatchLogic(lm.LoopParameters(), [16 << 12, 16 << 12], dither_seed=[5, 0])
