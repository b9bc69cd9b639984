"""The model bench's parameter extraction and the real-number model in Icarus."""
import math
import subprocess
import sys

import pytest

from conftest import CASES, REPO

sys.path.insert(0, str(REPO / "tb" / "model"))
import model_bench  # noqa: E402
from model_bench import BenchError, parameters, read_pairs  # noqa: E402

SECTIONS = {"keep_alive_ua": 1.0, **{f"section{bit}_ua": 2.0 * 2 ** bit for bit in range(8)},
            "full_scale_ua": 511.0, "conductance_ns": 20.0, "output_voltage": 0.6, "output_swing": 0.3}
STEP = {"settle_up_ns": 150.0, "settle_down_ns": 60.0, "final_up_A": 511e-6, "final_down_A": 1e-6}


def test_parameters_known_answer():
    values, settle_ns = parameters(SECTIONS, STEP)
    assert settle_ns == 150.0
    # 510 uA must decay to 1 uA (0.5 LSB) in 150 ns: tau = 150 / ln(510)
    assert values["TAU_NS"] == pytest.approx(150.0 / math.log(510.0), rel=1e-12)
    assert values["SECTION7"] == pytest.approx(256e-6)
    assert values["SECTION0"] == pytest.approx(2e-6)
    assert values["KEEP_ALIVE"] == pytest.approx(1e-6)
    assert values["OUTPUT_CONDUCTANCE"] == pytest.approx(20e-9)


def test_parameters_take_the_slower_step_either_way():
    swapped = dict(STEP, settle_up_ns=60.0, settle_down_ns=150.0)
    assert parameters(SECTIONS, swapped)[1] == 150.0


def test_parameters_reject_a_flat_conductance_sweep():
    with pytest.raises(BenchError, match="IOUT moved only"):
        parameters(dict(SECTIONS, output_swing=0.01), STEP)


def test_read_pairs_rejects_a_garbled_line():
    with pytest.raises(BenchError, match="unparsed line"):
        read_pairs(CASES / "model_step_garbled.txt", list(STEP))


def test_read_pairs_rejects_a_missing_figure(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("settle_up_ns 150\nsettle_down_ns 60\nfinal_up_A 5.11e-4\n")
    with pytest.raises(BenchError, match="final_down_A"):
        read_pairs(path, list(STEP))


def test_read_pairs_rejects_nan(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("settle_up_ns nan\nsettle_down_ns 60\nfinal_up_A 5.11e-4\nfinal_down_A 1e-6\n")
    with pytest.raises(BenchError, match="not finite"):
        read_pairs(path, list(STEP))


def test_model_in_icarus(tmp_path):
    # bit 7 at 300 uA and every other section at its ideal value: INL is a step at code 128
    values = {f"SECTION{bit}": 2e-6 * 2 ** bit for bit in range(8)}
    values.update(SECTION7=300e-6, KEEP_ALIVE=1e-6, OUTPUT_CONDUCTANCE=1e-6, OUTPUT_VOLTAGE=0.7, TAU_NS=20.0)
    current, figures = model_bench.run_model(values, tmp_path)
    assert current[0] == pytest.approx(1e-6, rel=1e-9)
    assert current[128] == pytest.approx(301e-6, rel=1e-9)
    assert current[255] == pytest.approx(555e-6, rel=1e-9)
    # a first-order step reaches 0.5 LSB of its own span in tau ln(2 x 255), within one
    # update of the model (0.5 ns)
    assert figures["model_settle_ns"] == pytest.approx(20.0 * math.log(510.0), abs=0.5)
    # 1 uS over 0.5 V is 0.5 uA, 0.25 LSB of 2 uA
    assert figures["model_fs_change_lsb"] == pytest.approx(0.25, rel=1e-6)
