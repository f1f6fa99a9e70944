import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SYMBOLS = sorted((ROOT / "xschem").glob("*.sym"))


def symbol_pins(path):
    return re.findall(r"^B 5 .*\{name=(\S+) dir=", path.read_text(), re.MULTILINE)


def subcircuit_ports(cell):
    for source in (ROOT / "build" / "netlist" / f"{cell}.spice", ROOT / "spice" / f"{cell}.spice"):
        if source.exists():
            for line in source.read_text().splitlines():
                fields = line.split()
                if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
                    return fields[2:]
    raise AssertionError(f"no subcircuit {cell}; run make netlists first")


def test_every_cell_has_a_symbol():
    names = {path.stem for path in SYMBOLS}
    assert {"clkgen", "bias", "bootswitch", "follower", "th_core", "haylock"} <= names


@pytest.mark.parametrize("symbol", SYMBOLS, ids=[path.stem for path in SYMBOLS])
def test_symbol_pins_follow_the_subcircuit(symbol):
    # xschem's @pinlist takes the symbol's pin order, which must be the subcircuit's
    assert symbol_pins(symbol) == subcircuit_ports(symbol.stem)


def test_xschem_places_every_symbol(tmp_path):
    # a schematic that places each symbol once, netlisted by xschem itself
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    # xschem exits with 10 here and still writes the netlist, which is the check
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                             "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}",
                             "-o", str(tmp_path), "-N", "symbols.spice", str(CASES / "symbols.sch")],
                            capture_output=True, text=True, timeout=120)
    netlist = tmp_path / "symbols.spice"
    assert netlist.exists(), result.stdout + result.stderr
    instances = {}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x"):
            instances[fields[-1]] = len(fields) - 2
    for symbol in SYMBOLS:
        assert instances.get(symbol.stem) == len(subcircuit_ports(symbol.stem)), symbol.stem
