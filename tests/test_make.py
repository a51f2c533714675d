import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def dry_run(goal, pdk_root):
    env = {key: value for key, value in os.environ.items() if key not in ("PDK_ROOT", "MAKEFLAGS", "MAKELEVEL")}
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    return subprocess.run(["make", "-n", "--no-print-directory", "-C", str(ROOT), goal], env=env,
                          capture_output=True, text=True)


@pytest.fixture
def kit(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    return tmp_path


def test_sim_draws_and_extracts_before_it_simulates(kit):
    done = dry_run("sim", kit)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()

    def first(text):
        return next(index for index, line in enumerate(lines) if text in line)
    assert first("layout/$script.py") < first("signoff extract") < first("merge_fingers.py") < first("signoff sim")
    drawn = lines[first("layout/$script.py")]
    assert all(name in drawn for name in ("integrator1", "bias", "clock_generator", "dac_driver"))


@pytest.mark.parametrize("goal", ["sim", "layout", "test"])
def test_a_missing_kit_stops_make_with_one_line(tmp_path, goal):
    for pdk_root in (None, "", tmp_path):
        done = dry_run(goal, pdk_root)
        assert done.returncode != 0
        assert not done.stdout
        assert len(done.stderr.splitlines()) == 1
        assert "PDK_ROOT" in done.stderr and "ihp-sg13g2" in done.stderr


def test_goals_that_need_no_kit_run_without_one():
    assert dry_run("pending", None).returncode == 0
