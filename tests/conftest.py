# Shared fixtures

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIXTURES = Path(__file__).resolve().parent / "fixtures"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from daedal.blocks.puf import cell as cell_builder, column as column_builder  # noqa: E402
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
    if not built.exists():
        pytest.fail(f"{built.relative_to(ROOT)} is missing; run 'make views KIT=sky130' first")
    return built


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def drawn(cell, kit, layer, deep=False):
    layout = cell.layout()
    index = layout.find_layer(*kit.layer(layer))
    if index is None:
        return db.Region()
    shapes = cell.begin_shapes_rec(index) if deep else cell.shapes(index)
    return db.Region(shapes).merged()


def texts(cell, kit, layer):
    layout = cell.layout()
    index = layout.find_layer(*kit.label_layer(layer))
    if index is None:
        return []
    return [(shape.text_string, shape.text_pos) for shape in cell.shapes(index).each() if shape.is_text()]


def labelled(cell, kit, layer, net):
    """The top-level shapes of a layer that carry a label of the net."""
    region = drawn(cell, kit, layer)
    points = [point for text, point in texts(cell, kit, layer) if text == net]
    return [polygon for polygon in region.each() if any(polygon.inside(point) for point in points)]


def dbox(polygon, dbu=0.001):
    return polygon.bbox().to_dtype(dbu)


@pytest.fixture
def layout():
    return new_layout()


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
    layout = new_layout()
    yield cell_builder.build(kit, layout, devices, puf_sizes)


@pytest.fixture(scope="session")
def puf_column(kit, devices, puf_sizes):
    layout = new_layout()
    yield column_builder.build(kit, layout, devices, puf_sizes)
