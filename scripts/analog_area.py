#!/usr/bin/env python3
"""Analog block area estimate"""

import argparse
import glob
import os
import re
import sys

# ASAP7 pitches: gate pitch from the standard-cell site width (54 nm), fin pitch a tenth of
# the 7.5-track cell height (270 nm)
GATE_PITCH_UM = 0.054
FIN_PITCH_UM = 0.027

# one fin spans one fin pitch and two gate pitches (gate and its shared contact)
FIN_AREA_UM2 = FIN_PITCH_UM * 2 * GATE_PITCH_UM

# every device adds two fin pitches by two gate pitches of diffusion break and gate cut
DEVICE_AREA_UM2 = 2 * FIN_PITCH_UM * 2 * GATE_PITCH_UM

# The kit has no capacitor or resistor device, so both densities are assumed: a metal finger
# capacitor over the lower metal stack and a high-resistance line 0.1 um wide at 0.2 um pitch
# of 0.5 kohm a square.
CAP_FF_PER_UM2 = 2.0
RES_KOHM_PER_UM2 = 25.0

RULE = (f"{FIN_AREA_UM2:.6f} um2 a fin (fin pitch {FIN_PITCH_UM * 1e3:g} nm by two gate pitches of "
        f"{GATE_PITCH_UM * 1e3:g} nm) plus {DEVICE_AREA_UM2:.6f} um2 a device, capacitors written with "
        f"cscale at {CAP_FF_PER_UM2:g} fF/um2 and resistors at {RES_KOHM_PER_UM2:g} kohm/um2 (both assumed, "
        "the kit has no passive device); wire capacitors and routing are not counted")

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?[a-z]*$")
TRANSISTOR = re.compile(r"^[np]mos_\w+$")


class AreaError(ValueError):
    """A netlist is missing or cannot be read."""


def spice_number(text, where):
    found = NUMBER.match(text.lower())
    if not found:
        raise AreaError(f"{where}: {text!r} is not a number")
    return float(found.group(1)) * SUFFIX.get(found.group(2) or "", 1.0)


def passive_value(expression, where):
    """Value of {X*scale} or a bare number; the scale parameter is left at 1."""
    factors = expression.strip("{}'").split("*")
    numbers = [factor for factor in factors if NUMBER.match(factor.strip().lower())]
    if len(numbers) != 1:
        raise AreaError(f"{where}: cannot read the value {expression!r}")
    return spice_number(numbers[0].strip(), where)


def logical_lines(path):
    """Lines with continuations joined and comments removed, with their first line number."""
    with open(path) as handle:
        raw = handle.read().splitlines()
    lines = []
    for number, text in enumerate(raw, start=1):
        text = text.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise AreaError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((number, text.strip()))
    return lines


def read_subcircuits(path):
    """{name: {'fins', 'devices', 'cap_f', 'res_ohm', 'instances'}} of one netlist file."""
    if not os.path.exists(path):
        raise AreaError(f"no netlist {path}")
    found = {}
    current = None
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise AreaError(f"{where}: .subckt inside another or without a name")
            current = {"fins": 0, "devices": 0, "cap_f": 0.0, "res_ohm": 0.0, "instances": []}
            found[words[1].lower()] = current
            continue
        if head == ".ends":
            if current is None:
                raise AreaError(f"{where}: .ends with no .subckt")
            current = None
            continue
        if head.startswith(".") or current is None:
            continue

        # count a kit transistor and its fins
        if head[0] in "nm":
            models = [word for word in words[1:] if TRANSISTOR.match(word.lower())]
            settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if len(models) != 1 or "nfin" not in settings:
                raise AreaError(f"{where}: a transistor needs one kit model and nfin")
            if "m" in settings:
                raise AreaError(f"{where}: m= is not counted; repeat the device")
            fins = spice_number(settings["nfin"], where)
            if fins < 1 or fins != int(fins):
                raise AreaError(f"{where}: nfin {settings['nfin']} is not a whole number of fins")
            current["fins"] += int(fins)
            current["devices"] += 1
        elif head[0] == "x":
            names = [word for word in words[1:] if "=" not in word]
            if not names:
                raise AreaError(f"{where}: instance without a subcircuit name")
            current["instances"].append(names[-1].lower())
        elif head[0] == "c":
            if len(words) < 4:
                raise AreaError(f"{where}: capacitor without a value")
            # wire loads stand for routing, not for a drawn capacitor
            if "cscale" in words[3].lower():
                current["cap_f"] += passive_value(words[3], where)
            elif "wire" not in words[3].lower():
                raise AreaError(f"{where}: capacitor {words[3]!r} scales with neither cscale nor wire")
        elif head[0] == "r":
            if len(words) < 4:
                raise AreaError(f"{where}: resistor without a value")
            current["res_ohm"] += passive_value(words[3], where)
        else:
            raise AreaError(f"{where}: element {words[0]!r} is not counted")
    if current is not None:
        raise AreaError(f"{path}: .subckt without .ends")
    if not found:
        raise AreaError(f"{path}: no .subckt")
    return found


def flatten(library, name, trail=()):
    """Totals of one subcircuit with every instance below it."""
    if name in trail:
        raise AreaError(f"subcircuit {name} instantiates itself")
    if name not in library:
        raise AreaError(f"subcircuit {name} is not in the netlists")
    own = library[name]
    total = {"fins": own["fins"], "devices": own["devices"], "cap_f": own["cap_f"], "res_ohm": own["res_ohm"]}
    for child in own["instances"]:
        below = flatten(library, child, trail + (name,))
        for key in total:
            total[key] += below[key]
    return total


def area(total):
    active = total["fins"] * FIN_AREA_UM2 + total["devices"] * DEVICE_AREA_UM2
    capacitor = total["cap_f"] * 1e15 / CAP_FF_PER_UM2
    resistor = total["res_ohm"] / 1e3 / RES_KOHM_PER_UM2
    return {"active_um2": active, "cap_um2": capacitor, "res_um2": resistor,
            "area_um2": active + capacitor + resistor}


def estimate(paths, blocks=None):
    """[(block, totals and areas)] for every block; blocks default to the subcircuits no other instantiates."""
    if not paths:
        raise AreaError("no netlist given")
    library = {}
    for path in paths:
        library.update(read_subcircuits(path))
    if blocks is None:
        used = {child for cell in library.values() for child in cell["instances"]}
        tops = [name for name in library if name not in used]
        blocks = [child for top in tops for child in dict.fromkeys(library[top]["instances"])] or tops
    rows = []
    for name in blocks:
        total = flatten(library, name)
        rows.append((name, total | area(total)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="*", help="SPICE files (default circuits/*.sp)")
    args = parser.parse_args(argv)
    paths = args.netlists or sorted(glob.glob("circuits/*.sp"))
    try:
        rows = estimate(paths)
    except AreaError as error:
        print(f"analog_area: {error}", file=sys.stderr)
        return 1
    print("block,devices,fins,cap_pf,res_kohm,active_um2,passive_um2,area_um2")
    for name, row in rows:
        print(f"{name},{row['devices']},{row['fins']},{row['cap_f'] * 1e12:.3f},{row['res_ohm'] / 1e3:.1f},"
              f"{row['active_um2']:.2f},{row['cap_um2'] + row['res_um2']:.2f},{row['area_um2']:.2f}")
    print(f"total,,,,,,,{sum(row['area_um2'] for _, row in rows):.2f}")
    print(f"rule: {RULE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
