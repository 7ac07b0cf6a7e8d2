"""Layout build tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ROUNDS, AT_ONCE = 4, 3


def copy_sources(target):
    for folder in ("cells", "layout"):
        shutil.copytree(ROOT / folder, target / folder, ignore=shutil.ignore_patterns("__pycache__"))


def test_layouts_built_at_once(tmp_path):
    # Fault copies build at once; without a private temporary folder, about one build in five broke here
    copies = [tmp_path / f"copy{k}" for k in range(AT_ONCE)]
    for copy in copies:
        copy_sources(copy)
    for _ in range(ROUNDS):
        builds = [subprocess.Popen([sys.executable, "layout/por.py"], cwd=copy, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True) for copy in copies]
        outputs = [(build.communicate(timeout=300)[0], build.returncode) for build in builds]
        for output, code in outputs:
            assert code == 0, output
            assert "wrote" in output
    for copy in copies:
        assert (copy / "build/gds/por.gds").stat().st_size > 10000


def test_build_leaves_no_temporary_folder(tmp_path):
    copy_sources(tmp_path)
    temporary = tmp_path / "tmp"
    temporary.mkdir()
    done = subprocess.run([sys.executable, "layout/por.py"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "TMPDIR": str(temporary)})
    assert done.returncode == 0, done.stdout + done.stderr
    assert list(temporary.iterdir()) == []


def test_build_stops_on_table_mismatch(tmp_path):
    copy_sources(tmp_path)
    detect = tmp_path / "cells/por_detect.spice"
    detect.write_text(detect.read_text().replace("l=8.055u", "l=0.8055u", 1))
    done = subprocess.run([sys.executable, "layout/por.py"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert "differs from the schematic" in done.stderr
