# ---------------------------------------------------------------------------
# setup.py: installs requirements.txt where a package is missing
# ---------------------------------------------------------------------------
"""Install the Python requirements once, when any of them cannot be imported.

make and make test call this first, so a fresh machine needs no other step.
"""

import importlib.util
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Distribution names whose import name differs
IMPORT_NAMES = {}


def requirements(path):
    """Package names of a requirements file, in order."""
    names = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.match(r"^([A-Za-z0-9][A-Za-z0-9._-]*)\s*(\[[^\]]*\])?\s*([<>=!~].*)?$", line)
        if not match:
            raise ValueError(f"{path}:{number}: cannot read requirement {line!r}")
        names.append(match.group(1))
    if not names:
        raise ValueError(f"{path} names no package")
    return names


def missing(names):
    """Names whose module cannot be found by this interpreter."""
    return [name for name in names
            if importlib.util.find_spec(IMPORT_NAMES.get(name, name).replace("-", "_")) is None]


def main():
    path = ROOT / "requirements.txt"
    absent = missing(requirements(path))
    if not absent:
        return 0
    print(f"setup: installing {path.name} for {', '.join(absent)}", flush=True)
    subprocess.run([sys.executable, "-m", "pip", "install", "-q", "-r", str(path)], check=True)
    still = missing(requirements(path))
    if still:
        sys.exit(f"setup: still missing after install: {', '.join(still)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
