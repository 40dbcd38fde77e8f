# ------------------------------------------------------------------------------
# test_makefile.py    what the Makefile hands to signoff
# ------------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


@pytest.mark.parametrize("jobs", [[], ["-j3"]])
def test_signoff_runs_without_the_job_server(tmp_path, jobs):
    # a stand-in signoff on PATH prints the make variables it was given; under a
    # parallel make its fault builds would otherwise share the job server (case C27)
    seen = tmp_path / "seen.txt"
    stand_in = tmp_path / "signoff"
    stand_in.write_text("#!/bin/sh\n"
                        f"echo \"args=$*\" > {seen}\n"
                        f"echo \"MAKEFLAGS=${{MAKEFLAGS-unset}}\" >> {seen}\n"
                        f"echo \"MAKELEVEL=${{MAKELEVEL-unset}}\" >> {seen}\n")
    stand_in.chmod(0o755)
    environment = dict(os.environ, PATH=f"{tmp_path}:{os.environ['PATH']}")
    finished = subprocess.run(["make", *jobs, "--no-print-directory", "-o", "venv", "signoff",
                               "CONFIG=signoff/none.toml", "PYTHON=true"],
                              cwd=ROOT, env=environment, capture_output=True, text=True)
    assert finished.returncode == 0, finished.stderr
    lines = seen.read_text().splitlines()
    assert lines == ["args=run signoff/none.toml", "MAKEFLAGS=unset", "MAKELEVEL=unset"]
