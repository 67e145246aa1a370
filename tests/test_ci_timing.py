"""The CI bound: .ci/run times its parts and fails past 60 minutes.

The timing logic lives in .ci/timing.sh (sourced by .ci/run). Its start
time can be set back through ASTER_CI_START_EPOCH (read by that file only);
the limit, 3600 s, is fixed in the file. The hand-over brief's CI
paragraph: CI "ends within 60 minutes".
"""
from __future__ import annotations

import os
import re
import subprocess
import time
from pathlib import Path

import pytest

from aster.paths import REPO

TIMING = REPO / ".ci" / "timing.sh"
RUN = REPO / ".ci" / "run"


def bash(script: str, start_back_s: int | None = None, **env) -> subprocess.CompletedProcess:
    e = {k: v for k, v in os.environ.items() if k != "ASTER_CI_START_EPOCH"}
    if start_back_s is not None:
        e["ASTER_CI_START_EPOCH"] = str(int(time.time()) - start_back_s)
    e.update(env)
    return subprocess.run(["bash", "-c", f"set -euo pipefail\nsource {TIMING}\n{script}"],
                          cwd=REPO, env=e, capture_output=True, text=True, timeout=60)


PARTS = 'ci_start\nci_part "quick part" true\nci_part "second part" sleep 0\nci_report\n'


def test_just_past_the_bound_fails():
    p = bash(PARTS, start_back_s=3601)
    assert p.returncode != 0
    assert "exceeds the 60-minute bound" in p.stdout + p.stderr


def test_just_inside_the_bound_passes():
    p = bash(PARTS, start_back_s=3599)
    assert p.returncode == 0, p.stdout + p.stderr
    assert re.search(r"^total\s+359\d\b", p.stdout, re.M), p.stdout


def test_a_short_run_prints_each_part_and_the_total():
    p = bash(PARTS)
    assert p.returncode == 0, p.stdout + p.stderr
    lines = p.stdout.splitlines()
    assert any(re.match(r"^quick part\s+\d+\s+ok$", l) for l in lines), p.stdout
    assert any(re.match(r"^second part\s+\d+\s+ok$", l) for l in lines), p.stdout
    assert re.search(r"^total\s+\d+\s+limit 3600$", p.stdout, re.M), p.stdout


def test_the_limit_is_fixed_in_the_file():
    assert re.search(r"^readonly CI_LIMIT_S=3600$", TIMING.read_text(), re.M)
    # a limit from the environment does not move it
    p = bash(PARTS, start_back_s=3601, CI_LIMIT_S="99999")
    assert p.returncode != 0 and "exceeds the 60-minute bound" in p.stdout + p.stderr


@pytest.mark.parametrize("bad", ["", "yesterday", "-5", "1.5e9", str(int(time.time()) + 600)])
def test_a_garbled_start_time_fails(bad):
    e = {k: v for k, v in os.environ.items()}
    e["ASTER_CI_START_EPOCH"] = bad
    p = subprocess.run(["bash", "-c", f"set -euo pipefail\nsource {TIMING}\n{PARTS}"],
                       cwd=REPO, env=e, capture_output=True, text=True, timeout=60)
    assert p.returncode != 0 and "ASTER_CI_START_EPOCH" in p.stderr


def test_a_failing_part_returns_its_status_and_is_listed():
    p = bash('ci_start\nci_part "good" true\nrc=0; ci_part "bad" false || rc=$?\n'
             'ci_report || true\necho "rc=$rc"\n')
    assert "rc=1" in p.stdout
    assert re.search(r"^bad\s+\d+\s+FAILED \(exit 1\)$", p.stdout, re.M), p.stdout


def test_a_failed_part_fails_the_report():
    p = bash('ci_start\nci_part "bad" false || true\nci_report\n')
    assert p.returncode != 0 and "a part failed" in p.stdout + p.stderr


def _stub_make(tmp_path: Path, fail: str = "") -> Path:
    """A `make` that logs its arguments and succeeds, or fails for target
    `fail` (the real parts take about 10 minutes)."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    stub = bin_dir / "make"
    stub.write_text(f"#!/bin/sh\necho \"$@\" >> {tmp_path / 'make.log'}\n"
                    f"[ \"$1\" != \"{fail}\" ]\n")
    stub.chmod(0o755)
    return bin_dir


def _ci_run(tmp_path: Path, start_back_s: int | None, fail: str = "") -> subprocess.CompletedProcess:
    e = {k: v for k, v in os.environ.items() if k != "ASTER_CI_START_EPOCH"}
    e["PATH"] = f"{_stub_make(tmp_path, fail)}:{e['PATH']}"
    if start_back_s is not None:
        e["ASTER_CI_START_EPOCH"] = str(int(time.time()) - start_back_s)
    return subprocess.run(["bash", str(RUN)], cwd=REPO, env=e, capture_output=True, text=True,
                          timeout=120)


def test_ci_run_prints_cores_times_its_parts_and_runs_make_tests_targets(tmp_path):
    p = _ci_run(tmp_path, None)
    assert p.returncode == 0, p.stdout + p.stderr
    nproc = subprocess.run(["nproc"], capture_output=True, text=True).stdout.strip()
    assert f"CI: {nproc} cores (nproc)" in p.stdout
    for part in ("package check", "rust tests", "quick design sign-off (make check DESIGN=slice4)",
                 "PA layout sign-off (drc, lvs, pex of pa64)", "python tests"):
        assert re.search(rf"^{re.escape(part)}\s+\d+\s+ok$", p.stdout, re.M), (part, p.stdout)
    # the parts are `make test`'s targets, in its order
    assert (tmp_path / "make.log").read_text().split() == ["test-rust", "test-quick", "test-layout",
                                                           "test-python"]
    mk = (REPO / "Makefile").read_text()
    assert re.search(r"^test: test-rust test-quick test-layout test-python$", mk, re.M)


def test_ci_run_past_the_bound_fails(tmp_path):
    p = _ci_run(tmp_path, 3601)
    assert p.returncode != 0
    assert "exceeds the 60-minute bound" in p.stdout + p.stderr
    p = _ci_run(tmp_path, 3599)
    assert p.returncode == 0, p.stdout + p.stderr


def test_ci_run_stops_at_a_failed_part_and_prints_the_table(tmp_path):
    p = _ci_run(tmp_path, None, fail="test-quick")
    assert p.returncode != 0
    assert re.search(r"^quick design sign-off \(make check DESIGN=slice4\)\s+\d+\s+FAILED \(exit 1\)$",
                     p.stdout, re.M), p.stdout
    assert re.search(r"^total\s+\d+\s+limit 3600$", p.stdout, re.M)
    assert (tmp_path / "make.log").read_text().split() == ["test-rust", "test-quick"]
