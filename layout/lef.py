# LEF view of the macro

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = Path(__file__).with_suffix(".tcl")
GDS = ROOT / "build/gds/por.gds"
LEF = ROOT / "build/lef/por.lef"
CELL = "por"


def fail(message):
    sys.exit(f"lef: {message}")


def outline(gds):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    cell = layout.cell(CELL)
    if cell is None:
        fail(f"{gds} holds no cell {CELL}")
    box = cell.dbbox()
    if box.empty():
        fail(f"cell {CELL} in {gds} is empty")
    return box


def main():
    parser = argparse.ArgumentParser(description="Write the LEF view of the macro from its GDS with Magic.")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--lef", type=Path, default=LEF)
    args = parser.parse_args()
    gds, lef = args.gds.resolve(), args.lef.resolve()

    # Check inputs and tools
    if not gds.is_file():
        fail(f"{gds} is missing; run make gds first")
    if shutil.which("magic") is None:
        fail("magic is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    magicrc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    if not magicrc.is_file():
        fail(f"the kit's Magic setup {magicrc} is missing")
    box = outline(gds)
    print(f"lef: {CELL} in {gds} is {box.width():.3f} um by {box.height():.3f} um")

    # Run Magic in a scratch folder next to the LEF, since it writes beside its working folder
    scratch = lef.parent / "magic"
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir(parents=True)
    lef.unlink(missing_ok=True)
    environment = {
        **os.environ,
        "LEF_GDS": str(gds),
        "LEF_OUTPUT": str(lef),
        "LEF_OUTLINE": " ".join(f"{value:.3f}um" for value in (box.left, box.bottom, box.right, box.top)),
    }
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(SCRIPT)], cwd=scratch,
                          env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = scratch / "magic.log"
    log.write_text(done.stdout + done.stderr)

    # Report
    for line in done.stdout.splitlines():
        if line.startswith("lef: "):
            print(line)
    for line in done.stderr.splitlines():
        if line.startswith("lef: ") or line.startswith("Error"):
            print(line, file=sys.stderr)
    if done.returncode != 0:
        fail(f"Magic stopped with exit code {done.returncode}; its log is {log}")
    if "lef: done" not in done.stdout.splitlines():
        fail(f"Magic did not finish the script; its log is {log}")
    text = lef.read_text() if lef.is_file() else ""
    if f"MACRO {CELL}" not in text or "END LIBRARY" not in text:
        fail(f"Magic wrote no complete {lef}; its log is {log}")
    print(f"lef: wrote {lef}")


if __name__ == "__main__":
    main()
