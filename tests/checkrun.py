"""Layout check runs for tests"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_module(module, *arguments):
    """Run a check module with Python and return its exit code and output"""
    command = [sys.executable, "-m", module, *map(str, arguments)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    print(output)
    return result.returncode, output


def last_line(output):
    lines = output.strip().splitlines()
    return lines[-1] if lines else ""


def assert_passed(code, output, verdict):
    assert code == 0, output
    assert last_line(output) == verdict, output


def assert_failed(code, output, verdict, reason):
    assert code != 0, output
    assert last_line(output).startswith(verdict), output
    assert reason in last_line(output), output
