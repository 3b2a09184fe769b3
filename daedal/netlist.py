"""Device sizes from schematic netlists"""

import re
from pathlib import Path


class NetlistError(Exception):
    pass


def _value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    scale = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    unit = match.group(2).lower()
    if unit not in scale:
        raise NetlistError(f"unknown unit in {text!r}")
    try:
        return float(match.group(1)) * scale[unit]
    except ValueError:
        raise NetlistError(f"cannot read the number {text!r}") from None


def read_devices(path, subckt, prefix="sky130_fd_pr__"):
    """Map each transistor of a subcircuit to (kind, W, L, nf), W total and in um."""
    path = Path(path)
    if not path.exists():
        raise NetlistError(f"netlist {path} does not exist; build it from the schematic first")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    devices, inside, found = {}, False, False
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x"):
            continue
        models = [word for word in words if word.startswith(prefix)]
        if not models:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        params = {key.lower(): value for key, value in params.items()}
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{path}: {words[0]} has no {key.upper()}")
        nf = int(_value(params.get("nf", "1")))
        for key in ("mult", "m"):
            multiplier = _value(params.get(key, "1"))
            if multiplier != 1:
                given = " ".join(f"{name}={params[name]}" for name in ("mult", "m") if name in params)
                raise NetlistError(f"{path}: {words[0]} has a multiplier ({given}); "
                                   "draw each device as its own instance")
        name = words[0][1:] if words[0][0] in "xX" else words[0]
        devices[name] = (models[0][len(prefix):], _value(params["w"]), _value(params["l"]), nf)
    if not found:
        raise NetlistError(f"{path} has no subcircuit {subckt}")
    if not devices:
        raise NetlistError(f"subcircuit {subckt} in {path} has no {prefix} devices")
    return devices
