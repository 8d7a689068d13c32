"""Zero-current states of the bias cell"""

import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from shivga.blocks.opamp import OpampSize, bias_cell
from shivga.kit import NFET, load_corners
from shivga.spice import header_for, run

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / os.environ.get("SHIVGA_BUILD", "build") / "netlist" / "opamp.spice"


def _feeds(cell, net: str) -> list:
    """Devices other than diodes whose drain is on net."""
    return [device for device in cell.devices
            if device.model == NFET.name and device.terminals[0] == net and device.terminals[1] != net]


def test_cascode_gate_not_fed_from_the_sink_master():
    # The sink master CN is reached only through the PMOS cascodes on VCP, so a
    # VCP feed from CN closes a loop with a state where both stay off.
    size = OpampSize()
    cell = bias_cell(size.bias, size.lccu)
    feeds = _feeds(cell, "VCP")
    print("VCP is fed by " + ", ".join(f"{device.name} (gate {device.terminals[1]})" for device in feeds))
    assert feeds, "nothing sinks the diode current that makes VCP"
    assert all(device.terminals[1] != "CN" for device in feeds)


def test_feed_check_sees_a_feed_from_cn():
    size = OpampSize()
    cell = bias_cell(size.bias, size.lccu)
    cell.devices[:] = [replace(device, terminals=(device.terminals[0], "CN") + device.terminals[2:])
                       if device in _feeds(cell, "VCP") else device for device in cell.devices]
    assert [device.terminals[1] for device in _feeds(cell, "VCP")] == ["CN"]


@pytest.mark.slow
def test_schematic_starts_at_ss_cold_low(kit, tmp_path):
    # The schematic stayed in the second zero-current state after the 1 us ramp
    # at this corner while the cascode-gate feed came from CN.
    if not NETLIST.is_file():
        pytest.fail(f"no netlist {NETLIST}; run make views first")
    corner = next(c for c in load_corners(ROOT / "signoff" / "opamp.limits.toml") if c.name == "ss_cold_low")
    deck = ROOT / "benches" / "startup.sp"
    body = "\n".join(line for line in deck.read_text().splitlines()[1:] if not line.startswith(".include"))
    text = ("* start-up at ss_cold_low\n" + header_for(kit, corner) + f".param vdd={corner.vdd} cl=5e-12\n"
            + NETLIST.read_text() + body)
    print("running the 1 us ramp on the schematic at ss_cold_low")
    run(text, tmp_path, "startup")

    # judge the record as the sign-off does
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    check = subprocess.run([sys.executable, str(ROOT / "benches" / "settle.py")], env=env, capture_output=True,
                           text=True)
    print(check.stdout + check.stderr)
    assert check.returncode == 0, "the block did not start or did not settle"
    settled = float(next(line.split("=")[1] for line in check.stdout.splitlines()
                         if line.startswith("bias_settle_us")))
    assert settled <= 20
