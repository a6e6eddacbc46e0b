# ---------------------------------------------------------------------------
# test_setup.py: requirement reading of tools/setup.py
# ---------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("setup_tool", ROOT / "tools" / "setup.py")
setup_tool = importlib.util.module_from_spec(spec)
spec.loader.exec_module(setup_tool)


def test_names_in_order_without_versions(tmp_path):
    path = tmp_path / "requirements.txt"
    path.write_text("numpy>=1.24\n# plots\nmatplotlib\n\ncocotb==2.1.0  # bench\nscipy[extra] ~= 1.1\n")
    assert setup_tool.requirements(path) == ["numpy", "matplotlib", "cocotb", "scipy"]


def test_project_requirements_are_importable_names():
    names = setup_tool.requirements(ROOT / "requirements.txt")
    assert "numpy" in names and "cocotb" in names


def test_missing_module_is_reported():
    assert setup_tool.missing(["numpy", "nokit_package_absent"]) == ["nokit_package_absent"]


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "requirements.txt"
    path.write_text("numpy\n>=2 scipy\n")
    with pytest.raises(ValueError, match=":2:"):
        setup_tool.requirements(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "requirements.txt"
    path.write_text("# nothing\n")
    with pytest.raises(ValueError):
        setup_tool.requirements(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        setup_tool.requirements(tmp_path / "requirements.txt")
