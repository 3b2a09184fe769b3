"""MOS devices"""

import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .kits import KitError


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Mos:
    kind: str
    w: float
    l: float
    nf: int = 1
    gate: str = "top"

    @property
    def finger_w(self):
        return self.w / self.nf

    def key(self):
        return f"{self.kind}_w{round(self.w * 1000)}_l{round(self.l * 1000)}_nf{self.nf}_{self.gate}"


@dataclass
class Device:
    cell: db.Cell
    spec: Mos
    gates: list
    terminals: list
    diff: db.DBox
    extent: dict


def check(kit, spec):
    if spec.kind not in kit.devices:
        known = ", ".join(sorted(kit.devices))
        raise DeviceError(f"kit {kit.name} has no device {spec.kind!r} (known: {known})")
    kind = kit.devices[spec.kind]
    if not isinstance(spec.nf, int) or spec.nf < 1:
        raise DeviceError(f"{spec.kind}: finger count must be a whole number of at least 1, not {spec.nf!r}")
    if spec.gate not in ("top", "bottom"):
        raise DeviceError(f"{spec.kind}: gate contact side must be top or bottom, not {spec.gate!r}")
    if spec.finger_w < kind.min_w - 1e-9:
        raise DeviceError(f"{spec.kind}: finger width {spec.finger_w:g} um is under the kit's minimum {kind.min_w:g} um")
    if spec.l < kind.min_l - 1e-9:
        raise DeviceError(f"{spec.kind}: length {spec.l:g} um is under the kit's minimum {kind.min_l:g} um")
    for value, what in ((spec.finger_w, "finger width"), (spec.l, "length")):
        if abs(value / kit.grid - round(value / kit.grid)) > 1e-6:
            raise DeviceError(f"{spec.kind}: {what} {value:g} um is off the {kit.grid:g} um grid")


class MagicProvider:
    """Devices from Magic's generators, cached as GDS in one folder for each build."""

    def __init__(self, kit, cache):
        self.kit = kit
        self.cache = Path(cache)
        self.magicrc = kit.root / "libs.tech" / "magic" / f"{kit.root.name}.magicrc"

    def path(self, spec):
        return self.cache / f"{spec.key()}.gds"

    def generate(self, specs):
        for spec in specs:
            check(self.kit, spec)
        missing = sorted({spec for spec in specs if not self.path(spec).exists()}, key=Mos.key)
        if not missing:
            return
        if shutil.which("magic") is None:
            raise DeviceError("magic is not on PATH; it draws the SKY130 devices")
        if not self.magicrc.exists():
            raise DeviceError(f"the kit's magicrc is missing: {self.magicrc}")
        self.cache.mkdir(parents=True, exist_ok=True)

        with tempfile.TemporaryDirectory(prefix="daedal-magic-") as work:
            work = Path(work)
            lines = []
            for index, spec in enumerate(missing):
                model = self.kit.devices[spec.kind].model
                top, bottom = (1, 0) if spec.gate == "top" else (0, 1)
                out = work / f"{spec.key()}.gds"
                lines += [
                    f"load scratch{index}",
                    "box 0 0 0 0",
                    f"magic::gencell sky130::{model} dev{index} w {spec.finger_w:g} l {spec.l:g} nf {spec.nf} m 1"
                    f" guard 0 full_metal 1 topc {top} botc {bottom} poverlap 0 doverlap 1",
                    f"set child [lindex [cellname list children scratch{index}] 0]",
                    "load $child",
                    f"gds write {out}",
                ]
            lines.append("quit -noprompt")
            script = work / "generate.tcl"
            script.write_text("\n".join(lines) + "\n")
            result = subprocess.run(
                ["magic", "-dnull", "-noconsole", "-rcfile", str(self.magicrc), str(script)],
                cwd=work, capture_output=True, text=True, timeout=600,
                env={**os.environ, "HOME": os.environ.get("HOME", str(work))})
            for spec in missing:
                out = work / f"{spec.key()}.gds"
                if result.returncode != 0 or not out.exists() or out.stat().st_size == 0:
                    raise DeviceError(f"magic did not draw {spec.key()} (exit {result.returncode}):\n"
                                      + result.stdout[-2000:] + result.stderr[-2000:])
            # move finished files in one by one so a failed run leaves none half written
            for spec in missing:
                staged = self.path(spec).with_suffix(".part")
                shutil.copyfile(work / f"{spec.key()}.gds", staged)
                os.replace(staged, self.path(spec))

    def load(self, layout, spec):
        self.generate([spec])
        name = "dev_" + spec.key()
        existing = layout.cell(name)
        if existing is None:
            source = db.Layout()
            source.read(str(self.path(spec)))
            top = source.top_cell()
            existing = layout.create_cell(name)
            existing.copy_tree(top)
        return describe(self.kit, existing, spec)


def describe(kit, cell, spec):
    layout = cell.layout()
    met1 = layout.find_layer(*kit.layer("met1"))
    poly = layout.find_layer(*kit.layer("poly"))
    diff_layer = layout.find_layer(*kit.layer("diff"))
    if met1 is None or diff_layer is None:
        raise DeviceError(f"device {cell.name} has no met1 or diffusion")
    diff = db.Region(cell.begin_shapes_rec(diff_layer)).merged()
    if diff.is_empty():
        raise DeviceError(f"device {cell.name} has no diffusion")
    diff_box = diff.bbox().to_dtype(layout.dbu)

    gates, terminals = [], []
    for shape in db.Region(cell.begin_shapes_rec(met1)).merged().each():
        box = shape.bbox().to_dtype(layout.dbu)
        if box.bottom >= diff_box.top - 1e-6 or box.top <= diff_box.bottom + 1e-6:
            gates.append(box)
        else:
            terminals.append(box)
    terminals.sort(key=lambda box: box.center().x)
    gates.sort(key=lambda box: box.center().x)
    if len(terminals) != spec.nf + 1 or not gates:
        raise DeviceError(f"device {cell.name}: found {len(terminals)} source/drain strips and "
                          f"{len(gates)} gate contacts, expected {spec.nf + 1} and at least 1")

    # Magic alternates the gate contacts of short multi-finger devices between both sides
    wrong = [g for g in gates if (g.center().y < diff_box.center().y) != (spec.gate == "bottom")]
    if wrong:
        raise DeviceError(f"device {cell.name}: Magic put {len(wrong)} of {len(gates)} gate contacts on the "
                          f"side opposite to '{spec.gate}'; use a longer gate or fewer fingers")
    extent = {}
    for name in ("nwell", "nsdm", "psdm", "poly"):
        index = layout.find_layer(*kit.layer(name))
        if index is not None and not cell.dbbox_per_layer(index).empty():
            extent[name] = cell.dbbox_per_layer(index)
    return Device(cell, spec, gates, terminals, diff_box, extent)


def provider(kit, cache):
    if kit.name == "sky130":
        return MagicProvider(kit, cache)
    raise KitError(f"no device provider for kit {kit.name!r}")
