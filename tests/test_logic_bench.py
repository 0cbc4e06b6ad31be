# ============================================================================
# test_logic_bench.py      parsing of the logic bench's simulation logs
# ============================================================================

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "logic_bench", Path(__file__).resolve().parent.parent / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

CASES = ["bringup_tt", "insertion_tt"]


def test_clean_run_has_no_failures():
    text = "check bringup_trained = pass 4150\ncheck insertion_3_margin = pass 0.43\nfailures = 0\n"
    assert logic.parse_run("tt", text, CASES) == {"bringup_tt": [], "insertion_tt": []}


def test_failures_go_to_their_case():
    text = ("check bringup_margin = FAIL 0.12\ncheck insertion_3_first_eye = FAIL code 48\n"
            "check insertion_4_first_eye = FAIL code 46\nfailures = 3\n")
    failed = logic.parse_run("tt", text, CASES)
    assert failed["bringup_tt"] == ["bringup_margin 0.12"]
    assert len(failed["insertion_tt"]) == 2


def test_missing_count_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_run("tt", "check bringup_trained = pass 4150\n", CASES)


def test_count_that_disagrees_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_run("tt", "check bringup_trained = FAIL -1\nfailures = 0\n", CASES)


def test_assertion_counts_once_per_place():
    text = ("[100] %Error: train_seq.sv:1175: Assertion failed in tb_logic.u_ctrl\n"
            "[200] %Error: train_seq.sv:1175: Assertion failed in tb_logic.u_ctrl\n"
            "failures = 0\n")
    failed = logic.parse_run("tt", text, CASES)
    assert failed["bringup_tt"] == ["assertion at train_seq.sv:1175"]


# ----------------------------------------------------------------------------
# Planted bugs on a copy
# ----------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent
CASES_DIR = ROOT / "tests" / "cases" / "logic"


def patched_copy(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "benches" / "logic", copy / "benches" / "logic")
    text = (CASES_DIR / patch).read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch"], cwd=copy, input=text,
                          text=True, capture_output=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


def test_synthesis_names_a_decoded_output(tmp_path):
    copy = patched_copy(tmp_path, "oe_decoded.patch")
    work = tmp_path / "work"
    work.mkdir()
    assert logic.run_synthesis(copy, work) == ["oe"]


def test_reset_test_sees_a_register_without_reset(tmp_path):
    copy = patched_copy(tmp_path, "err_word_no_reset.patch")
    work = tmp_path / "work"
    work.mkdir()
    image = logic.build_icarus(work, root=copy)
    assert logic.run_reset(image, work) > 0
    named = [line for line in (work / "reset.log").read_text().splitlines()
             if line.startswith("unknown register")]
    assert named and all(line.startswith("unknown register 0x0a") for line in named)


def test_missing_synthesis_script_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run_synthesis(tmp_path, tmp_path)
