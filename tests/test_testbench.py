# ---------------------------------------------------------------------------
# test_testbench.py  corner header of the block testbenches
# ---------------------------------------------------------------------------
import os
import re
import subprocess

import pytest

from hohen_burst import deck, spice, testbench

MODELS = re.compile(r"^\.include\s+(\S+)$", re.MULTILINE)


def header_lines(found, folder):
    return testbench.write_header(found, folder).read_text().splitlines()


# ---- header -------------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, process, temp, vdd, passive", [("ss", "SS", 105.0, 0.665, 1.2),
                                                                  ("ff", "FF", -40.0, 0.735, 0.8)])
def test_header_carries_the_locked_corner(tmp_path, corner, process, temp, vdd, passive):
    lines = header_lines(testbench.setting(corner), tmp_path)
    models = MODELS.findall("\n".join(lines))
    assert models == [os.path.join(os.environ["PDK_ROOT"], "asap7", "models", "ngspice", f"7nm_{process}.pm")]
    assert f".temp {temp}" in lines
    assert f".param vdd={vdd}" in lines
    assert f".param rfac={passive}" in lines and f".param cfac={passive}" in lines


def test_crossing_moves_only_what_it_names(tmp_path):
    found = testbench.setting("ss", temp=-40, rfac=None)
    assert testbench.label(found) == "ss-temp-40"
    lines = header_lines(found, tmp_path)
    assert ".temp -40.0" in lines and ".param vdd=0.665" in lines and ".param rfac=1.2" in lines
    assert testbench.label(testbench.setting("ff", rfac=1.2, cfac=1.2)) == "ff-rfac1.2-cfac1.2"
    assert testbench.label(testbench.setting("tt")) == "tt"


def test_unknown_corner_setting_or_kit_fails(tmp_path, monkeypatch):
    with pytest.raises(deck.DeckError):
        testbench.setting("nokit")
    with pytest.raises(deck.DeckError):
        testbench.setting("tt", wirefac=2)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(deck.DeckError, match="missing device models"):
        testbench.write_header(testbench.setting("tt"), tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(deck.DeckError, match="PDK_ROOT"):
        testbench.write_header(testbench.setting("tt"), tmp_path)


def test_unknown_testbench_fails():
    with pytest.raises(testbench.TestbenchError, match="no testbench"):
        testbench.testbench("nokit")


# ---- testbench texts ----------------------------------------------------------------------------

@pytest.mark.parametrize("path", sorted(testbench.FOLDER.glob("*_tb.sp")), ids=lambda path: path.name)
def test_testbench_takes_its_corner_from_the_header(path):
    text = path.read_text()
    includes = MODELS.findall(text)
    assert includes.count("header.sp") == 1
    assert not [name for name in includes if os.path.isabs(name) or name.endswith(".pm")]
    assert not re.search(r"^\.temp\b", text, re.MULTILINE | re.IGNORECASE)
    assert not re.search(r"^\.param\b.*\b(vdd|rfac|cfac)\s*=", text, re.MULTILINE | re.IGNORECASE)


def test_no_committed_file_names_the_kit_path():
    root = os.environ["PDK_ROOT"].rstrip("/")
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=deck.ROOT, capture_output=True, check=True).stdout
    named = [name for name in listed.decode().split("\0") if name and (deck.ROOT / name).is_file()
             and root in (deck.ROOT / name).read_text(errors="replace")]
    assert not named


# ---- report -------------------------------------------------------------------------------------

def test_report_keeps_figures_and_drops_model_warnings():
    log = "Warning: Model issue on line 35 :\nunrecognized parameter (version) - ignored\ndelay_e_ps      = 26.6\n"
    assert testbench.report(log) == "delay_e_ps      = 26.6"
    with pytest.raises(testbench.TestbenchError, match="no figure"):
        testbench.report("Note: Simulation executed from .control section\n")


def test_spiceinit_searches_the_testbench_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    spice.environment(tmp_path, search=[testbench.FOLDER])
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert f"set sourcepath = ( {testbench.FOLDER.resolve()} )" in lines
