import os
import re
import subprocess
from pathlib import Path

import pytest

from hunt_switch.cells import read_cell

ROOT = Path(__file__).resolve().parents[1]
KIT_LINE = re.compile(r"^\s*\.lib\s+(\S+)", re.IGNORECASE | re.MULTILINE)
DECKS_WITH_KIT = ["enbias_settle.sp", "inbuf_vm.sp", "loop.sp", "startup.sp"]


def committed_files():
    done = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    return [ROOT / name for name in done.stdout.decode().split("\0") if name]


# KIT PATH

@pytest.mark.parametrize("deck", DECKS_WITH_KIT)
def test_deck_reaches_the_kit_through_pdk_root(deck):
    paths = KIT_LINE.findall((ROOT / "benches" / deck).read_text())
    assert paths == ["$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"]


def test_every_lib_line_of_a_deck_starts_at_pdk_root():
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        for path in KIT_LINE.findall(deck.read_text()):
            assert path.startswith("$PDK_ROOT/"), f"{deck.name}: {path}"


@pytest.mark.parametrize("deck", ["enbias_settle.sp", "inbuf_vm.sp"])
def test_plain_ngspice_run_stops_without_pdk_root(deck):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = subprocess.run(["ngspice", "-b", deck], cwd=ROOT / "benches", env=env,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "PDK_ROOT" in done.stdout + done.stderr


def test_no_committed_file_names_the_kit_folder():
    kit = os.environ.get("PDK_ROOT", "").rstrip("/")
    assert kit, "PDK_ROOT is not set, so the kit's folder is not known"
    named = [str(path.relative_to(ROOT)) for path in committed_files()
             if path.is_file() and kit.encode() in path.read_bytes()]
    assert named == []


# LOADS OF THE LOOP AND START-UP BENCHES

SWCORE_DEVICES = ("xdpn", "xdpp", "xdnn", "xdnp", "xccp", "xccn", "xswp", "xswn",
                  "xdpns", "xdpps", "xdnns", "xdnps", "xccps", "xccns", "xswps", "xswns")


@pytest.mark.parametrize("deck", ["loop.sp", "startup.sp"])
def test_bench_loads_are_the_devices_of_swcore(deck, tmp_path):
    lines = [line for line in (ROOT / "benches" / deck).read_text().splitlines()
             if line.split()[:1] and line.split()[0].lower() in SWCORE_DEVICES]
    (tmp_path / "load.spice").write_text(".subckt load\n" + "\n".join(lines) + "\n.ends load\n")
    load, core = read_cell("load", tmp_path), read_cell("swcore")
    assert sorted(load.instances) == sorted(SWCORE_DEVICES)
    for name in SWCORE_DEVICES:
        assert load.instance(name).model == core.instance(name).model
        assert load.instance(name).parameters == core.instance(name).parameters


@pytest.mark.parametrize("deck", ["loop.sp", "startup.sp"])
def test_bench_holds_the_real_next_stage_and_no_enable_capacitor(deck):
    text = (ROOT / "benches" / deck).read_text()
    assert re.search(r"^xload OUT INP INN INPS INNS ENA ENB SEGB VDD 0 predrv$", text, re.MULTILINE)
    assert re.search(r"^xbias EN 0 ENA ENB SEGA SEGB LPA VBP VBN VBPS VBNS VDD 0 enbias$", text, re.MULTILINE)
    assert not re.search(r"^c\w* EN[AB] ", text, re.MULTILINE | re.IGNORECASE)
