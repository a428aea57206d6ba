# ------------------------------------------------------------------------------------------
# test_sense_amp_sch.py    The amplifier's schematic against its device table
# ------------------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load():
    spec = importlib.util.spec_from_file_location("draw_sense_amp", ROOT / "xschem" / "draw_sense_amp.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_schematic_is_the_table():
    assert (ROOT / "xschem" / "sense_amp.sch").read_text() == load().schematic()


def test_names_unique_and_ports_as_symbol():
    draw = load()
    names = [dev[0] for dev in draw.DEVICES]
    assert len(names) == len(set(names))
    symbol = (ROOT / "xschem" / "sense_amp.sym").read_text()
    pins = [line.split("name=")[1].split()[0] for line in symbol.splitlines() if line.startswith("B 5")]
    assert pins == [net for net, _ in draw.PORTS]


def test_legs_binary_weighted():
    draw = load()
    gates = [dev[5] for dev in draw.DEVICES if dev[0].startswith("ML")]
    assert [gates.count(f"TRIM{k}") for k in range(3)] == [1, 2, 4]
    units = {(dev[2], dev[3]) for dev in draw.DEVICES if dev[0].startswith("ML")}
    assert len(units) == 1
