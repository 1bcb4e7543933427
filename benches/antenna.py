# The project's own antenna check: signoff runs no antenna rules, so this bench runs the kit's
# antenna deck on every drawn cell and prints the violations that its reports list.
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["core", "dac", "comparator", "bias", "channel"]
DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


class AntennaError(Exception):
    pass


def count_violations(report):
    """Items in a KLayout report database (.lyrdb), each one gate over a rule at one layer."""
    report = Path(report)
    if not report.is_file():
        raise AntennaError(f"no report at {report}")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"{report} does not parse: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise AntennaError(f"{report} is no KLayout report database")
    found = items.findall("item")
    if len(found) != len(list(items)):
        raise AntennaError(f"{report} holds something other than items in its item list")
    for item in found:
        if not (item.findtext("category") or "").strip():
            raise AntennaError(f"{report} has an item without a rule")
    return len(found)


def run(cell, folder):
    """The kit's antenna deck on build/gds/CELL.gds, one thread; returns its violation count."""
    gds = ROOT / "build/gds" / f"{cell}.gds"
    if not gds.is_file():
        raise AntennaError(f"{gds} is missing: make layout")
    run_dir = folder / cell
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    command = ["python3", str(DECK), f"--path={gds}", f"--topcell={cell}", "--antenna_only", f"--run_dir={run_dir}",
               "--mp=1", "--density_thr=1"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    (run_dir / "run.log").write_text(done.stdout + done.stderr)

    # The deck exits non-zero when it finds violations, so its report is what is judged.
    if "Completed running Antenna checks" not in done.stdout + done.stderr:
        raise AntennaError(f"the antenna deck did not finish on {cell}, see {run_dir / 'run.log'}")
    reports = sorted(run_dir.glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        raise AntennaError(f"{len(reports)} antenna reports for {cell} in {run_dir}, not one")
    return count_violations(reports[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/antenna")) / "antenna"
    counts = {cell: run(cell, folder) for cell in CELLS}
    for cell, count in counts.items():
        print(f"violations_{cell} = {count}")
    print(f"violations = {sum(counts.values())}")


if __name__ == "__main__":
    try:
        main()
    except AntennaError as error:
        sys.exit(f"antenna bench: {error}")
