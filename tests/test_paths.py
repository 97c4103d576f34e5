# ----------------------------------------------------------------------
#  test_paths.py    no committed file names a path of this machine
# ----------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# absolute folders of a build machine, and the sibling folder the project is developed beside
ROOTS = ("opt", "work", "root", "home", "usr/local", "mnt", "srv")
MACHINE_PATH = re.compile(r"(?<![\w$.{}-])/(?:" + "|".join(ROOTS) + r")/")
SIBLING = re.compile(r"\.\./" + "shared")


def offending_lines(text):
    return [line for line in text.splitlines() if MACHINE_PATH.search(line) or SIBLING.search(line)]


def committed_files():
    if shutil.which("git") is None:
        pytest.fail("git is not installed: the committed files cannot be listed")
    result = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True)
    if result.returncode != 0:
        pytest.fail(f"git ls-files failed: {result.stderr.decode(errors='replace')}")
    names = [n for n in result.stdout.decode().split("\0") if n]
    if not names:
        pytest.fail("git ls-files listed no file")
    return names


def test_known_paths_are_found():
    assert offending_lines("pre_osdi /" + "opt/pdk/x.osdi")
    assert offending_lines("cd /" + "work/main && make")
    assert offending_lines("include ../" + "shared/lock/a.toml")
    assert not offending_lines("$PDK_ROOT/ihp-sg13g2/libs.tech")
    assert not offending_lines("build/ctrl/stdcell_typ.lib and TMPDIR=/tmp")
    assert not offending_lines("signoff/column.toml")


def test_no_committed_file_names_a_machine_path():
    found = []
    for name in committed_files():
        path = os.path.join(ROOT, name)
        with open(path, "rb") as handle:
            data = handle.read()
        if b"\0" in data:
            continue
        for line in offending_lines(data.decode("utf-8", errors="replace")):
            found.append(f"{name}: {line.strip()[:100]}")
    assert not found, "machine paths in committed files:\n" + "\n".join(found)
