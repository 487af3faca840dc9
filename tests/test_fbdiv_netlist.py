"""build/rtl/fbdiv.spice (yosys write_spice of rtl/fbdiv.sv) against the kit's cell subcircuits.

write_spice writes each cell's pins in the order of the module that rtl/fbdiv.ys declares for it;
this holds that order to the kit's SPICE, with every supply pin on its rail, no input left open and
the subcircuit's ports in the order the level above instantiates: clk rst_n ratio0 ratio1 fb vdd vss.
"""

import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fbdiv"
PORTS = ["clk", "rst_n", "ratio0", "ratio1", "fb", "vdd", "vss"]
RAIL = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OUTPUTS = {"X", "Y", "Q", "Q_N", "HI", "LO"}


class NetlistError(Exception):
    pass


def kit_pins():
    """Pin lists of the kit's sky130_fd_sc_hd subcircuits, by cell name."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise NetlistError("PDK_ROOT is not set")
    path = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise NetlistError(f"no kit SPICE at {path}")
    pins = {}
    for line in path.read_text().splitlines():
        f = line.split()
        if f and f[0].lower() == ".subckt":
            pins[f[1]] = f[2:]
    if not pins:
        raise NetlistError(f"no subcircuit in {path}")
    return pins


def check(text, kit):
    """Every fault of the fbdiv subcircuit in text, as sentences; raises on a netlist it can't read."""
    lines = [l for l in text.splitlines() if l.strip() and not l.startswith("*")]
    heads = [i for i, l in enumerate(lines) if l.split()[0].upper() == ".SUBCKT" and l.split()[1:2] == ["fbdiv"]]
    if len(heads) != 1:
        raise NetlistError(f"{len(heads)} subcircuits fbdiv, one expected")
    start = heads[0]
    ends = [i for i in range(start, len(lines)) if lines[i].split()[0].upper() == ".ENDS"]
    if not ends:
        raise NetlistError("the subcircuit fbdiv has no .ENDS")
    faults = []
    ports = lines[start].split()[2:]
    if ports != PORTS:
        faults.append(f"ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    cells = 0
    for line in lines[start + 1:ends[0]]:
        f = line.split()
        if f[0][0].upper() == "V" and f[-2:] == ["DC", "0"]:
            faults.append(f"{f[0]}: a jumper between {f[1]} and {f[2]}")
            continue
        if f[0][0].upper() != "X":
            raise NetlistError(f"unread line: {line}")
        cells += 1
        name, nets, cell = f[0], f[1:-1], f[-1]
        if cell not in kit:
            faults.append(f"{name}: {cell} is no kit cell")
            continue
        pins = kit[cell]
        if len(pins) != len(nets):
            faults.append(f"{name}: {len(nets)} nets for the {len(pins)} pins of {cell}")
            continue
        for pin, net in zip(pins, nets):
            if pin in RAIL and net != RAIL[pin]:
                faults.append(f"{name}: {pin} on {net}, not {RAIL[pin]}")
            elif pin not in RAIL and pin not in OUTPUTS and net.startswith("_NC"):
                faults.append(f"{name}: input {pin} is not connected")
    if cells == 0:
        faults.append("no cell in fbdiv")
    return faults


def read(path):
    if not path.is_file():
        raise NetlistError(f"no file {path}")
    return path.read_text()


def test_built_netlist():
    built = ROOT / "build" / "rtl" / "fbdiv.spice"
    assert built.is_file(), "build/rtl/fbdiv.spice is missing: run `make rtl`"
    assert check(read(built), kit_pins()) == []


def test_good_case():
    assert check(read(CASES / "good.spice"), kit_pins()) == []


@pytest.mark.parametrize(
    "case, words",
    [
        ("swapped_well", ["X3: VNB on vdd, not vss", "X3: VPB on vss, not vdd"]),
        ("port_order", ["ports clk rst_n ratio1 ratio0 fb vdd vss, expected clk rst_n ratio0 ratio1 fb vdd vss"]),
        ("unknown_cell", ["X3: sky130_fd_sc_hd__nor2_7 is no kit cell"]),
        ("short_pins", ["X2: 7 nets for the 8 pins of sky130_fd_sc_hd__dfrtp_1"]),
        ("floating_input", ["X1: input D is not connected"]),
    ],
)
def test_each_fault_is_named(case, words):
    assert check(read(CASES / f"{case}.spice"), kit_pins()) == words


@pytest.mark.parametrize("case", ["no_ends", "empty", "missing"])
def test_unreadable_netlist_fails(case):
    with pytest.raises(NetlistError):
        check(read(CASES / f"{case}.spice"), kit_pins())


def test_no_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NetlistError):
        kit_pins()
