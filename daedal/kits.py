"""Process kits"""

import math
import os
from dataclasses import dataclass, field
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float


@dataclass
class Kit:
    name: str
    root: Path
    supply: float
    grid: float
    layers: dict
    labels: dict
    rules: dict
    vias: dict
    devices: dict = field(default_factory=dict)

    def layer(self, name):
        if name not in self.layers:
            raise KitError(f"kit {self.name} has no layer {name!r}")
        return self.layers[name]

    def label_layer(self, name):
        if name not in self.labels:
            raise KitError(f"kit {self.name} has no label layer for {name!r}")
        return self.labels[name]

    def rule(self, key):
        if key not in self.rules:
            raise KitError(f"kit {self.name} has no rule {key!r}")
        return self.rules[key].value

    def rule_name(self, key):
        return self.rules[key].name

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def snap_up(self, value):
        return round(math.ceil(value / self.grid - 1e-6) * self.grid, 6)


@dataclass(frozen=True)
class Via:
    cut: str
    below: str
    above: str
    size: str
    space: str
    enclose_below: str
    enclose_below_end: str
    enclose_above: str
    enclose_above_end: str


@dataclass(frozen=True)
class DeviceType:
    name: str
    model: str
    polarity: str
    min_w: float
    min_l: float


def _rules(table):
    return {key: Rule(name, value) for key, (name, value) in table.items()}


def _sky130(root):
    layers = {
        "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
        "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
        "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
        "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
        "hvtp": (78, 44), "boundary": (235, 4),
    }
    labels = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "nwell": (64, 5)}

    # periphery rules of the SKY130 design rule manual, by its names
    rules = _rules({
        "li.width": ("li.1", 0.17), "li.space": ("li.3", 0.17), "li.area": ("li.6", 0.0561),
        "li.enclose_licon": ("li.5", 0.0), "li.enclose_licon_end": ("li.5", 0.08),
        "met1.width": ("m1.1", 0.14), "met1.space": ("m1.2", 0.14), "met1.area": ("m1.6", 0.083),
        "met2.width": ("m2.1", 0.14), "met2.space": ("m2.2", 0.14), "met2.area": ("m2.6", 0.0676),
        "met3.width": ("m3.1", 0.30), "met3.space": ("m3.2", 0.30), "met3.area": ("m3.6", 0.24),
        "licon.size": ("licon.1", 0.17), "licon.space": ("licon.2", 0.17),
        "tap.enclose_licon": ("licon.5a", 0.04), "tap.enclose_licon_end": ("licon.7", 0.12),
        "mcon.size": ("ct.1", 0.17), "mcon.space": ("ct.2", 0.19),
        "li.enclose_mcon": ("ct.4", 0.0), "li.enclose_mcon_end": ("ct.4", 0.0),
        "met1.enclose_mcon": ("m1.4", 0.03), "met1.enclose_mcon_end": ("m1.5", 0.06),
        "via.size": ("via.1a", 0.15), "via.space": ("via.2", 0.17),
        "met1.enclose_via": ("via.4a", 0.055), "met1.enclose_via_end": ("via.5a", 0.085),
        "met2.enclose_via": ("m2.4", 0.055), "met2.enclose_via_end": ("m2.5", 0.085),
        "via2.size": ("via2.1a", 0.20), "via2.space": ("via2.2", 0.20),
        "met2.enclose_via2": ("via2.4", 0.04), "met2.enclose_via2_end": ("via2.5", 0.085),
        "met3.enclose_via2": ("m3.4", 0.065), "met3.enclose_via2_end": ("m3.4", 0.065),
        "met4.width": ("m4.1", 0.30), "met4.space": ("m4.2", 0.30), "met4.area": ("m4.4a", 0.24),
        "via3.size": ("via3.1", 0.20), "via3.space": ("via3.2", 0.20),
        "met3.enclose_via3": ("via3.4", 0.06), "met3.enclose_via3_end": ("via3.5", 0.09),
        "met4.enclose_via3": ("m4.3", 0.065), "met4.enclose_via3_end": ("m4.3", 0.065),
        "tap.width": ("difftap.1", 0.15), "diff.space": ("difftap.3", 0.27),
        "nwell.width": ("nwell.1", 0.84), "nwell.space": ("nwell.2a", 1.27),
        "nwell.enclose_pdiff": ("difftap.8", 0.18), "nwell.space_ndiff": ("difftap.9", 0.34),
        "nwell.enclose_ntap": ("difftap.10", 0.18), "nwell.space_ptap": ("difftap.11", 0.13),
        "implant.enclose_tap": ("psd.5b", 0.125), "implant.width": ("nsd.1", 0.38), "implant.space": ("nsd.2", 0.38),
        "poly.space": ("poly.2", 0.21), "poly.width": ("poly.1a", 0.15),
    })

    vias = {
        "licon": Via("licon", "tap", "li", "licon.size", "licon.space",
                     "tap.enclose_licon", "tap.enclose_licon_end", "li.enclose_licon", "li.enclose_licon_end"),
        "mcon": Via("mcon", "li", "met1", "mcon.size", "mcon.space",
                    "li.enclose_mcon", "li.enclose_mcon_end", "met1.enclose_mcon", "met1.enclose_mcon_end"),
        "via": Via("via", "met1", "met2", "via.size", "via.space",
                   "met1.enclose_via", "met1.enclose_via_end", "met2.enclose_via", "met2.enclose_via_end"),
        "via2": Via("via2", "met2", "met3", "via2.size", "via2.space",
                    "met2.enclose_via2", "met2.enclose_via2_end", "met3.enclose_via2", "met3.enclose_via2_end"),
        "via3": Via("via3", "met3", "met4", "via3.size", "via3.space",
                    "met3.enclose_via3", "met3.enclose_via3_end", "met4.enclose_via3", "met4.enclose_via3_end"),
    }

    devices = {
        "nfet_01v8": DeviceType("nfet_01v8", "sky130_fd_pr__nfet_01v8", "n", 0.42, 0.15),
        "nfet_01v8_lvt": DeviceType("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", "n", 0.42, 0.15),
        "pfet_01v8": DeviceType("pfet_01v8", "sky130_fd_pr__pfet_01v8", "p", 0.42, 0.15),
        "pfet_01v8_lvt": DeviceType("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "p", 0.42, 0.35),
        "pfet_01v8_hvt": DeviceType("pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_hvt", "p", 0.42, 0.15),
    }

    return Kit("sky130", root, 1.8, 0.005, layers, labels, rules, vias, devices)


_KITS = {"sky130": ("sky130A", _sky130)}


def get_kit(name):
    if name not in _KITS:
        known = ", ".join(sorted(_KITS))
        raise KitError(f"unknown kit {name!r} (known: {known})")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds the process kits")
    folder, make = _KITS[name]
    root = Path(pdk_root) / folder
    if not root.is_dir():
        raise KitError(f"kit {name!r} not found: {root} is not a folder")
    return make(root)
