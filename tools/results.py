# ---------------------------------------------------------------------------
# results.py: prints the specification table of a signoff run
# ---------------------------------------------------------------------------
"""Print the table that signoff left for a bench run (or the newest run).

The table is signoff's own (spec/table.md); this script only finds it, so the
figures carry signoff's statement of where they come from.
"""

import pathlib
import sys

root = pathlib.Path(__file__).resolve().parents[1] / "build" / "signoff"
if len(sys.argv) > 1:
    tables = [root / f"loft.sim.{sys.argv[1]}" / "spec" / "table.md"]
    tables = [path for path in tables if path.exists()]
else:
    tables = sorted(root.glob("*/spec/table.md"), key=lambda path: path.stat().st_mtime)
if not tables:
    sys.exit("results: no table found (the run left none, so it did not simulate)")

newest = tables[-1]
print(f"Table of {newest.parent.parent.name} ({newest})")
print(newest.read_text())
