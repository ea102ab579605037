"""Set-up tests"""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_make_stops_without_a_suitable_python(tmp_path):
    # Offer only a python3 that refuses the version check, as Python 3.13 does
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "python3"
    fake.write_text("#!/bin/sh\nexit 1\n")
    fake.chmod(0o755)
    environment = dict(os.environ, PATH=str(folder))
    environment.pop("PYTHON", None)
    print("running make venv with only a Python 3.13 stand-in on the PATH")
    result = subprocess.run(["/usr/bin/make", "-C", str(ROOT), "venv", f"VENV={tmp_path / 'venv'}"],
                            capture_output=True, text=True, env=environment, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "needs Python 3.10, 3.11 or 3.12" in result.stdout
    assert not (tmp_path / "venv").exists()
