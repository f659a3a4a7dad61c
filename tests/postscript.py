"""Post-script runner for the tests"""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def figures_of(output):
    """The figures that a script printed as "name = number" lines."""
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    return {name: float(value) for name, value in figures.items()}


def run_post(script, folder):
    """Run a bench's post script on a record folder; return its exit code and figures."""
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)],
                            capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    return result.returncode, figures_of(result.stdout)
