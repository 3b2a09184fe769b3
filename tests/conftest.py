# Shared fixtures

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from daedal.devices import Mos, provider  # noqa: E402
from daedal.kits import get_kit  # noqa: E402
from daedal.netlist import read_devices  # noqa: E402

# Devices the tests load besides those of puf_cell
SPECS = [
    Mos("nfet_01v8", 0.42, 0.15, 1, "top"),
    Mos("nfet_01v8", 0.42, 0.15, 1, "bottom"),
    Mos("pfet_01v8", 0.84, 0.5, 1, "bottom"),
    Mos("nfet_01v8", 1.0, 0.15, 2, "top"),
    Mos("nfet_01v8", 1.0, 0.5, 2, "top"),
]


def pytest_configure(config):
    config.addinivalue_line("markers", "magic: draws devices with the magic binary")


def puf_netlist():
    built = ROOT / "build" / "sky130" / "netlist" / "puf_cell.spice"
    return built if built.exists() else CASES / "puf_cell.spice"


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


@pytest.fixture(scope="session")
def kit():
    return get_kit("sky130")


@pytest.fixture(scope="session")
def puf_sizes():
    return read_devices(puf_netlist(), "puf_cell")


@pytest.fixture(scope="session")
def devices(kit, puf_sizes, tmp_path_factory):
    # Draw every device in one Magic batch, because each batch costs about a second
    source = provider(kit, tmp_path_factory.mktemp("devices"))
    wanted = list(SPECS)
    for kind, w, l, nf in puf_sizes.values():
        wanted.append(Mos(kind, w, l, nf, "bottom" if kind.startswith("p") else "top"))
    print(f"drawing {len(set(wanted))} devices with magic")
    source.generate(wanted)
    return source


@pytest.fixture(scope="session")
def puf_cell(kit, devices, puf_sizes):
    from daedal.blocks.puf import cell

    return cell.build(kit, new_layout(), devices, puf_sizes)


@pytest.fixture(scope="session")
def puf_column(kit, devices, puf_sizes):
    from daedal.blocks.puf import column

    return column.build(kit, new_layout(), devices, puf_sizes)
