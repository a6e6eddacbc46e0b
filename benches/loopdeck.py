# ---------------------------------------------------------------------------
# loopdeck.py: shared pieces of the closed-loop runs
# ---------------------------------------------------------------------------
import dataclasses
import os
import pathlib
import re
import subprocess

import numpy as np

import spicerun

ROOT = pathlib.Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------------------
# Operating point of the loop runs
# ---------------------------------------------------------------------------
F_REF      = 125e6
N_INT      = 24
WORD       = 314573
N_MEAN     = N_INT + WORD / 2 ** 20
PHASE_STEP = 1e-9


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    vdd33: float
    temp: float

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ.get("SIGNOFF_CORNER", "tt"), float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ.get("SIGNOFF_VDD33", "3.3")),
                       float(os.environ.get("SIGNOFF_TEMP", "27")))
        except (KeyError, ValueError) as error:
            raise spicerun.SpiceError(f"corner settings missing or garbled: {error}") from error


def levels(value, bits, high="lhi"):
    """Bit levels of value, most significant first, as deck node names."""
    return " ".join(high if (value >> bit) & 1 else "0" for bit in range(bits - 1, -1, -1))


# ---------------------------------------------------------------------------
# Plain decks with .param lines
# ---------------------------------------------------------------------------
PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def fill_deck(source, parameters, header, target, text=None):
    """Copy a plain deck with its .param lines set, the run's header after the
    title line and $ROOT resolved.  Every given parameter must have its line.

    text replaces named placeholder lines: a line that is exactly '* @NAME'
    becomes text[NAME].
    """
    lines = pathlib.Path(source).read_text().splitlines()
    if not lines:
        raise spicerun.SpiceError(f"{source} is empty")
    missing = set(parameters)
    out = [lines[0], header.rstrip()]
    for line in lines[1:]:
        match = PARAM_LINE.match(line.strip())
        if match and match.group(1) in parameters:
            name = match.group(1)
            out.append(f".param {name} = {parameters[name]}")
            missing.discard(name)
            continue
        placeholder = line.strip()
        if text and placeholder.startswith("* @") and placeholder[3:] in text:
            out.append(text[placeholder[3:]].rstrip())
            continue
        out.append(line.replace("$ROOT", str(ROOT)))
    if missing:
        raise spicerun.SpiceError(f"{source} has no .param line for {sorted(missing)}")
    pathlib.Path(target).write_text("\n".join(out) + "\n")
    return pathlib.Path(target)


# ---------------------------------------------------------------------------
# Logic images and data files
# ---------------------------------------------------------------------------
def compile_logic(folder, top, sources, parameters):
    """Icarus image of a d_cosim top, with its parameters set."""
    image = pathlib.Path(folder) / top
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top]
    command += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    subprocess.run(command + [str(source) for source in sources], check=True)
    return image.name


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise spicerun.SpiceError(f"{path} was not written")
    names = path.read_text().splitlines()[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise spicerun.SpiceError(f"{path} holds no samples or a garbled header")
    return {name: data[:, index] for index, name in enumerate(names)}


# ---------------------------------------------------------------------------
# ngspice runs with their own CPU time
# ---------------------------------------------------------------------------
def run_ngspice(deck, folder, cpu_seconds, stops=0):
    """ngspice in batch mode, stopped after cpu_seconds of its own CPU time;
    returns that CPU time and its log.

    stops is the number of 'stop when' breaks that the deck's control section
    resumes from. Each prints "run simulation interrupted", which is no
    failure there, but any other count of breaks is.
    """
    deck, folder = pathlib.Path(deck), pathlib.Path(folder)
    log_path = folder / f"{deck.stem}.log"
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT, preexec_fn=spicerun.cpu_limit(cpu_seconds))
    _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if spicerun.over_cpu(code):
        raise spicerun.SpiceError(f"{deck} ran over {cpu_seconds} s of CPU")
    log = log_path.read_text()
    lines = log.splitlines()
    breaks = sum("condition met: stop" in line for line in lines)
    if breaks != stops:
        raise spicerun.SpiceError(f"{deck} broke {breaks} times at a stop condition, not {stops}")
    for _ in range(stops):
        if "run simulation interrupted" not in lines:
            raise spicerun.SpiceError(f"{deck} shows no break of its run")
        lines.remove("run simulation interrupted")
    spicerun.check_log("\n".join(lines), deck, code)
    return usage.ru_utime + usage.ru_stime, log
