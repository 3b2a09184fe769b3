"""Build PUF layouts"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from ...devices import DeviceError, provider
from ...kits import KitError, get_kit
from ...netlist import NetlistError, read_devices
from ...primitives import PrimitiveError
from . import amplifier, cell, column, rowbuf, tile

BUILDERS = {"puf_cell": cell, "puf_column": column, "puf_rowbuf": rowbuf, "puf_sa": amplifier, "puf_tile": tile}
# netlist that holds each layout's device sizes, where it is not the layout's own
SIZES_FROM = {"puf_column": "puf_cell"}
# errors raised on purpose, reported without a traceback
REPORTED = (KitError, NetlistError, DeviceError, PrimitiveError)


def build(kit_name, name, netlists, out, cache):
    kit = get_kit(kit_name)
    devices = provider(kit, cache)
    layout = db.Layout()
    layout.dbu = 0.001
    source = SIZES_FROM.get(name, name)
    path = Path(netlists) / f"{source}.spice"
    # a block reads the sizes of every cell it places from its own netlist, which holds their subcircuits
    subcircuits = getattr(BUILDERS[name], "SUBCIRCUITS", None)
    if subcircuits:
        sizes = {subckt: read_devices(path, subckt) for subckt in subcircuits}
    else:
        sizes = read_devices(path, source)
    part = BUILDERS[name].build(kit, layout, devices, sizes)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{name}.gds"
    staged = target.with_suffix(".part")
    part.cell.write(str(staged))
    staged.replace(target)
    width, height = part.size
    print(f"wrote {target} ({width:.3f} x {height:.3f} um)")
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build PUF layouts from their netlists.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--netlists", required=True, help="folder of the netlists that xschem wrote")
    parser.add_argument("--out", required=True, help="folder for the GDS files")
    parser.add_argument("--cache", required=True, help="folder for generated devices")
    parser.add_argument("cells", nargs="+", choices=sorted(BUILDERS))
    args = parser.parse_args(argv)
    try:
        for name in args.cells:
            build(args.kit, name, args.netlists, args.out, args.cache)
    except REPORTED as error:
        # fold Magic's multi-line log into the message line
        print(" ".join(str(error).split()), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
