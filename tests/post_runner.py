"""Runs a testbench post script on a folder of records."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_post(script, folder):
    """Run benches/<script> with SIGNOFF_DIR set, and return its exit status, figures and errors."""
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    print(result.stdout, result.stderr)
    return result.returncode, figures, result.stderr
