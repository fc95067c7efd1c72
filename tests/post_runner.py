"""Runs a testbench post script on a folder of records."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def figures_of(text):
    """Return the "name = number" lines of a testbench's output as a dict of floats."""
    figures = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return figures


def run_post(script, folder):
    """Run benches/<script> with SIGNOFF_DIR set, and return its exit status, figures and errors."""
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result.returncode, figures_of(result.stdout), result.stderr
