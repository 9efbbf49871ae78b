# Test paths

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))


def run_script(label, script, argument, env):
    """Run a measurement script on one record; its result and its printed figures."""
    print(f"{label}: running the script on {argument}")
    result = subprocess.run([sys.executable, str(script), str(argument)], capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return result, figures
