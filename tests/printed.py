"""Figures that a script prints"""
import subprocess


def run_printing(command, **options):
    """Run a command and return its exit code, the figures it printed as 'name = number', and its output."""
    done = subprocess.run(command, capture_output=True, text=True, **options)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done.returncode, figures, done.stdout + done.stderr
