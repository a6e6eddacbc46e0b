# ---------------------------------------------------------------------------
# test_model_harness.py: packing of the logic's outputs and the FREQ word
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb" / "cocotb"))

import closed_loop
from closed_loop import Pins


def pack(p=0, band=0, cp_code=0, preset_sel=0, preset_en=0, bias_en=0, cp_en=0, pfd_en=0, out_en=0,
         locked=0, ref_lost=0, cal_fail=0, status=0):
    """The order of loft_tb's pins vector, least significant first."""
    return (p | band << 4 | cp_code << 8 | preset_sel << 14 | preset_en << 16 | bias_en << 17 | cp_en << 18
            | pfd_en << 19 | out_en << 20 | locked << 21 | ref_lost << 22 | cal_fail << 23 | status << 24)


@pytest.mark.parametrize("field, value", [
    ("p", 9), ("band", 13), ("cp_code", 38), ("preset_sel", 2), ("preset_en", 1), ("bias_en", 1), ("cp_en", 1),
    ("pfd_en", 1), ("out_en", 1), ("locked", 1), ("ref_lost", 1), ("cal_fail", 1), ("status", 0xB12),
])
def test_each_field_alone(field, value):
    pins = Pins.unpack(pack(**{field: value}))
    for name in Pins.__dataclass_fields__:
        assert getattr(pins, name) == (value if name == field else 0)


def test_status_fields():
    pins = Pins.unpack(pack(status=(11 << 8) | (1 << 4) | (1 << 2)))
    assert pins.state == 11
    assert pins.monitor_flag == 1 and pins.ref_flag == 1 and pins.loss_flag == 0


def test_the_sv_wrapper_packs_in_the_same_order():
    text = (ROOT / "tb" / "cocotb" / "loft_tb.sv").read_text()
    assert ("{bus_rdata[11:0], cal_fail, ref_lost, locked, out_en, pfd_en, cp_en, bias_en,\n"
            "                   preset_en, preset_sel, cp_code, band, p}") in text


@pytest.mark.parametrize("n, word", [
    (19.2, (19 << 20) | 209715),
    (24.3, (24 << 20) | 314573),
    (25.6, (25 << 20) | 629146),
    (22.0, 22 << 20),
    (24 + 314573 / 2 ** 20, (24 << 20) | 314573),
])
def test_freq_word(n, word):
    assert closed_loop.word_for(n) == word
