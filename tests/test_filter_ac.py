# ---------------------------------------------------------------------------
# test_filter_ac.py: model filter against ngspice AC of lpf
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import subprocess
import sys
import tempfile

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.filter import LoopFilter        # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "lpf.spice"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
PORTS = {"cpout": "cpout", "c1node": "c1node", "vctrl": "vctrl", "vss": "0"}

RING_CTRL_INPUT     = 50e-15
MAGNITUDE_TOLERANCE = 0.05
PHASE_TOLERANCE     = 2.0


def subckt_ports(text, name="lpf"):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word.lower() for word in words[2:] if "=" not in word]
    return None


def lpf_ac(netlist, folder):
    """Frequency, v(cpout) and v(vctrl) for 1 A AC into cpout."""
    text = netlist.read_text()
    ports = subckt_ports(text)
    if ports is None:
        raise AssertionError(f"{netlist} holds no .subckt lpf")
    if not ports:
        raise AssertionError(f"{netlist} is a placeholder with no ports; the lpf schematic is not drawn yet")
    if len(ports) != len(PORTS) or set(ports) != set(PORTS):
        raise AssertionError(f"lpf ports are {ports}, expected cpout c1node vctrl vss in some order")

    # Kit corners, only for the device families the netlist uses
    libraries = [("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")]
    if re.search(r"sg13_lv_", text):
        libraries.append(("cornerMOSlv.lib", "mos_tt"))
    if re.search(r"sg13_hv_", text):
        libraries.append(("cornerMOShv.lib", "mos_tt"))
    if re.search(r"npn13g2", text, re.IGNORECASE):
        libraries.append(("cornerHBT.lib", "hbt_typ"))
    lib_lines = "\n".join(f".lib {KIT / 'models' / name} {section}" for name, section in libraries)
    osdi = "\n".join(f"pre_osdi {KIT / 'osdi' / name}" for name in ("r3_cmc.osdi", "psp103.osdi"))

    # The 1 GOhm feed sets the DC level of the rppd bodies and does not load the network
    deck = f"""lpf AC comparison with the loop model
{lib_lines}
.include {netlist}
Xlpf {' '.join(PORTS[port] for port in ports)} lpf
Vbias bias 0 1.65
Rbias bias cpout 1e9
Iac 0 cpout dc 0 ac 1
* ring_ctrl input, which the model's C3 includes
Cring vctrl 0 {RING_CTRL_INPUT}
.control
{osdi}
set num_threads=1
ac dec 20 100k 100meg
wrdata lpf_ac.txt v(cpout) v(vctrl)
.endc
.end
"""
    folder = pathlib.Path(folder)
    (folder / "lpf_ac.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "lpf_ac.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)", log, re.IGNORECASE | re.MULTILINE):
        raise AssertionError(f"ngspice failed on the lpf AC deck:\n{log[-2000:]}")
    data_file = folder / "lpf_ac.txt"
    if not data_file.exists():
        raise AssertionError(f"ngspice wrote no AC data:\n{log[-2000:]}")
    data = np.loadtxt(data_file, ndmin=2)
    if data.shape[0] < 50 or data.shape[1] != 6:
        raise AssertionError(f"AC data has shape {data.shape}, expected 61 rows of 6 columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def compare(model, spice):
    magnitude = np.max(np.abs(np.abs(spice) / np.abs(model) - 1))
    phase = np.max(np.abs(np.degrees(np.angle(spice / model))))
    return magnitude, phase


def test_lpf_matches_model():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing; run tools/netlist.sh lpf first")
    with tempfile.TemporaryDirectory() as folder:
        frequency, cpout, vctrl = lpf_ac(NETLIST, folder)
    lpf = LoopFilter()
    for name, model, spice in (("v(vctrl)", lpf.impedance(frequency), vctrl),
                               ("v(cpout)", lpf.input_impedance(frequency), cpout)):
        magnitude, phase = compare(model, spice)
        assert magnitude <= MAGNITUDE_TOLERANCE, \
            f"{name}/i differs from the model by {magnitude * 100:.1f} % in magnitude"
        assert phase <= PHASE_TOLERANCE, f"{name}/i differs from the model by {phase:.2f} deg in phase"


def test_compare_catches_a_swapped_capacitor():
    frequency = np.logspace(5, 8, 61)
    nominal = LoopFilter()
    swapped = LoopFilter(c2=nominal.c3, c3=nominal.c2)
    magnitude, phase = compare(nominal.impedance(frequency), swapped.impedance(frequency))
    assert magnitude > MAGNITUDE_TOLERANCE and phase > PHASE_TOLERANCE
    assert compare(nominal.impedance(frequency), nominal.impedance(frequency)) == (0.0, 0.0)


def test_placeholder_netlist_fails(tmp_path):
    placeholder = tmp_path / "lpf.spice"
    placeholder.write_text("* placeholder until the schematic exists\n.subckt lpf\n.ends\n")
    with pytest.raises(AssertionError, match="placeholder"):
        lpf_ac(placeholder, tmp_path)
