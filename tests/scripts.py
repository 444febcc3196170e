"""Running an analysis script in its own folder, and the figures that it prints."""
import re
import subprocess
import sys


def run(script, folder, *args):
    return subprocess.run([sys.executable, str(script), "--folder", str(folder), *args],
                          capture_output=True, text=True, timeout=600)


def figures(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)", text, re.M)}
