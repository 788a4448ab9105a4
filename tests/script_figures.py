import subprocess
import sys


def run_script(script, *args):
    """Run a figure script with this Python; its "name = value" lines, the last of each name."""
    result = subprocess.run([sys.executable, str(script), *map(str, args)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures
