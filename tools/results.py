# ---------------------------------------------------------------------------
# results.py: prints the newest specification table of a run
# ---------------------------------------------------------------------------
"""Print the table that signoff left for the newest run.

The table is signoff's own (spec/table.md); this script only picks the newest
one, so the figures carry signoff's statement of where they come from.
"""

import pathlib
import sys

root = pathlib.Path(__file__).resolve().parents[1] / "build" / "signoff"
tables = sorted(root.glob("*/spec/table.md"), key=lambda path: path.stat().st_mtime)
if not tables:
    sys.exit("results: no signoff run has left a table yet (run make loop or make signoff)")

newest = tables[-1]
print(f"Table of {newest.parent.parent.name} ({newest})")
print(newest.read_text())
