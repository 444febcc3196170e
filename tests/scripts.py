"""Running an analysis script or a primitive under the Magic stand-ins, and the figures that they print."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

STUB = Path(__file__).resolve().parent / "tcl" / "stub_magic.tcl"
LAYOUT_LIBRARY = Path(__file__).resolve().parents[1] / "layout" / "lib"


def run(script, folder, *args):
    # pytest.ini puts layout/lib on the path of pytest alone, so a script that we start needs it in PYTHONPATH.
    path = os.pathsep.join(filter(None, [str(LAYOUT_LIBRARY), os.environ.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, str(script), "--folder", str(folder), *args],
                          capture_output=True, text=True, timeout=600, env={**os.environ, "PYTHONPATH": path})


def fake_ngspice(folder, body):
    """A stand-in for ngspice in folder that runs body as a shell script; returns its path."""
    fake = folder / "ngspice"
    fake.write_text(f"#!/bin/sh\n{body}\n")
    fake.chmod(0o755)
    return str(fake)


def figures(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)", text, re.M)}


def tcl(body):
    """Run body after the Magic stand-ins; returns (exit code, stdout, stderr)."""
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    done = subprocess.run([tclsh], input=f"source {{{STUB}}}\n{body}\n", capture_output=True, text=True,
                          timeout=60)
    return done.returncode, done.stdout, done.stderr


def roots(count, joined):
    """The root of each of count items' group, where items i and j share a group if joined(i, j)."""
    parent = list(range(count))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i in range(count):
        for j in range(i):
            if joined(i, j):
                parent[find(i)] = find(j)
    return [find(i) for i in range(count)]


def library_copy(tmp_path, source, files, name=None, edit=None):
    """A copy of the named files of the kit's library, the one called name edited."""
    library = tmp_path / "combined"
    for relative in files:
        target = library / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / relative, target)
    if name:
        path = library / name
        path.write_bytes(edit(path.read_bytes()))
    return library
