# ============================================================================
# post_step.py            Runs a bench post step as signoff does
# ============================================================================
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_module(module, **settings):
    """python3 -m MODULE in the project's root, with each setting as an
    environment variable and a setting of None taken out."""
    environment = dict(os.environ, PYTHONPATH=ROOT)
    for name, value in settings.items():
        environment.pop(name, None)
        if value is not None:
            environment[name] = str(value)
    return subprocess.run([sys.executable, "-m", module], capture_output=True,
                          text=True, env=environment, cwd=ROOT)


def figures(stdout):
    """Every name = value line, each name with its values in order."""
    found = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found.setdefault(name, []).append(float(value))
    return found
