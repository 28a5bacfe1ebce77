import importlib.util
import pathlib
import subprocess
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
spec = importlib.util.spec_from_file_location("snm", BENCHES / "snm.py")
snm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(snm)

VDD = 1.8
SWEEP = np.arange(0.0, VDD + 0.1 + 1e-9, 0.002)


def step(threshold):
    """Ideal inverter, its 4 mV transition centred on threshold."""
    return np.interp(SWEEP, [threshold - 0.002, threshold + 0.002], [VDD, 0.0])


def linear(low, high):
    """Inverter at VDD up to low, at 0 from high, straight between."""
    return np.interp(SWEEP, [low, high], [VDD, 0.0])


def write_curves(folder, q_to_qb, qb_to_q):
    for name, response in ((snm.Q_TO_QB, q_to_qb), (snm.QB_TO_Q, qb_to_q)):
        rows = "\n".join(f" {x:.7e}  {y:.7e}" for x, y in zip(SWEEP, response))
        (folder / name).write_text(" v-sweep        v(x)\n" + rows + "\n")


def run(folder):
    return subprocess.run([sys.executable, str(BENCHES / "snm.py")], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


# KNOWN ANSWERS

def test_steps_give_rectangular_eyes():
    # Steps at 0.6 V (q to qb) and 0.9 V (qb to q) leave eyes of 0.6 x 0.9 and 1.2 x 0.9 V.
    margin = snm.butterfly_snm((SWEEP, step(0.6)), (SWEEP, step(0.9)))
    assert margin == pytest.approx(0.6, abs=0.005)


def test_linear_inverters():
    # With both inverters flat to 0.6 V and at 0 from 1.2 V, the square of each eye runs
    # from (0, 1.2) on one curve to (0.6, 1.8) on the other.
    margin = snm.butterfly_snm((SWEEP, linear(0.6, 1.2)), (SWEEP, linear(0.6, 1.2)))
    assert margin == pytest.approx(0.6, abs=0.005)


@pytest.mark.parametrize("first, second", [(0.6, 0.9), (0.9, 0.6), (1.2, 0.9), (0.9, 1.2)])
def test_smaller_eye_in_either_order(first, second):
    expected = min(min(first, VDD - second), min(VDD - first, second))
    margin = snm.butterfly_snm((SWEEP, step(first)), (SWEEP, step(second)))
    assert margin == pytest.approx(expected, abs=0.005)


def folded(bump):
    """Inverter that falls steeply to 1.0 V, then with a gain of one to 0.25 V.

    Two such curves lie on each other along the gain-of-one stretch, so a bump of a
    few mV on one of them adds a stable point and a second metastable point there.
    """
    base = np.interp(SWEEP, [0.0, 0.6, 0.65, 1.4, VDD + 0.1], [VDD, VDD, 1.0, 0.25, 0.2])
    return base + np.where(abs(SWEEP - 0.9) < 0.2, bump * np.sin(2 * np.pi * (SWEEP - 0.9) / 0.2), 0.0)


def test_folded_middle_keeps_the_stored_eyes():
    # The extra lobes in the middle are 10 mV high, while the eyes of the stored
    # states are as wide as without the bump.
    plain = snm.butterfly_snm((SWEEP, folded(0.0)), (SWEEP, folded(0.0)))
    for first, second in ((folded(0.0), folded(0.01)), (folded(0.01), folded(0.0))):
        margin = snm.butterfly_snm((SWEEP, first), (SWEEP, second))
        assert margin == pytest.approx(plain, abs=0.005)
    assert plain > 0.3


def test_script_prints_figure(tmp_path):
    write_curves(tmp_path, step(1.2), step(0.9))
    result = run(tmp_path)
    assert result.returncode == 0
    assert float(result.stdout.split("=")[1]) == pytest.approx(600, abs=5)


# FAILURES

def test_single_eye_fails():
    # A second inverter of gain 0.3 never pulls q below 1.2 V, so the curves meet
    # only at the stable point q = VDD.
    weak = VDD - 0.3 * SWEEP
    with pytest.raises(ValueError):
        snm.butterfly_snm((SWEEP, step(0.9)), (SWEEP, weak))
    with pytest.raises(ValueError):
        snm.butterfly_snm((SWEEP, weak), (SWEEP, step(0.9)))


def test_missing_file_fails(tmp_path):
    write_curves(tmp_path, step(0.9), step(0.9))
    (tmp_path / snm.QB_TO_Q).unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout


@pytest.mark.parametrize("text", ["", "v-sweep v(x)\n", "0 1.8\n0.1 garbage\n" * 20, "0 1.8 3\n" * 20,
                                  "0 nan\n" * 20])
def test_garbled_file_fails(tmp_path, text):
    write_curves(tmp_path, step(0.9), step(0.9))
    (tmp_path / snm.Q_TO_QB).write_text(text)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout
