"""Minutes of each ngspice run of the last signoff run, longest first."""

import sys
from pathlib import Path

root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
runs = []
for deck in root.glob("**/run.sp"):
    log = deck.with_name("run.log")
    if log.is_file():
        runs.append(((log.stat().st_mtime - deck.stat().st_mtime) / 60, deck.parent.relative_to(root)))
if not runs:
    sys.exit(f"run_minutes: no finished run under {root}")
for minutes, folder in sorted(runs, reverse=True):
    print(f"{minutes:6.1f} min  {folder}")
print(f"{sum(minutes for minutes, _ in runs):6.1f} min  in {len(runs)} runs")
