#!/usr/bin/env python3
"""Holds one routed net's extracted R and C against a hand calculation from the layer values of the tech LEF."""

import argparse
import math
import pathlib
import re
import sys

BOUND = math.sqrt(2.0)
SPEF_SCALES = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6, "OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6}


class CannotRun(Exception):
    pass


def read_text(path, what):
    try:
        return pathlib.Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise CannotRun(f"cannot read {what} {path}: {error.strerror}") from error


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise CannotRun(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise CannotRun(f"{where}: '{word}' is not a finite number")
    return value


def read_lef(path):
    """{layer: values} and {via: {layer: rectangles}} of a tech LEF, whose UNITS must be ohms and picofarads."""
    layers, vias = {}, {}
    block, name, via_layer = None, None, None
    for line_number, raw in enumerate(read_text(path, "tech LEF").splitlines(), 1):
        where = f"{path}:{line_number}"
        words = raw.split("#", 1)[0].replace(";", " ").split()
        if not words:
            continue
        if block is None:
            if words[0] == "UNITS":
                block, name = "UNITS", "UNITS"
            elif words[0] == "LAYER" and len(words) == 2:
                block, name = "LAYER", words[1]
                layers[name] = {}
            elif words[0] == "VIA" and len(words) >= 2:
                block, name, via_layer = "VIA", words[1], None
                vias[name] = {}
            elif words[0] in ("VIARULE", "SITE", "MACRO", "NONDEFAULTRULE") and len(words) >= 2:
                block, name = words[0], words[1]
            elif words[0] in ("PROPERTYDEFINITIONS", "SPACING", "NOISETABLE", "CORRECTIONTABLE"):
                block, name = words[0], words[0]
            continue
        if words == ["END", name]:
            block = None
        elif block == "UNITS" and words[0] in ("CAPACITANCE", "RESISTANCE"):
            expected = {"CAPACITANCE": "PICOFARADS", "RESISTANCE": "OHMS"}[words[0]]
            if len(words) != 3 or words[1] != expected or number(words[2], where) != 1:
                raise CannotRun(f"{where}: UNITS {' '.join(words)} is not handled, only {words[0]} {expected} 1")
        elif block == "LAYER":
            layer = layers[name]
            if words[0] == "TYPE" and len(words) == 2:
                layer["type"] = words[1]
            elif words[0] == "WIDTH" and len(words) == 2:
                layer["width"] = number(words[1], where)
            elif words[:2] == ["RESISTANCE", "RPERSQ"] and len(words) == 3:
                layer["rpersq"] = number(words[2], where)
            elif words[0] == "RESISTANCE" and len(words) == 2:
                layer["cut"] = number(words[1], where)
            elif words[:2] == ["CAPACITANCE", "CPERSQDIST"] and len(words) == 3:
                layer["cpersqdist"] = number(words[2], where)
            elif words[0] == "EDGECAPACITANCE" and len(words) == 2:
                layer["edge"] = number(words[1], where)
        elif block == "VIA":
            if words[0] == "LAYER" and len(words) == 2:
                via_layer = words[1]
            elif words[0] == "RECT" and via_layer is not None:
                vias[name][via_layer] = vias[name].get(via_layer, 0) + 1
    if block is not None:
        raise CannotRun(f"{path}: ends inside {block} {name}")
    if not any(layer.get("type") == "ROUTING" for layer in layers.values()):
        raise CannotRun(f"{path}: no routing layer")
    return layers, vias


def read_setrc(path):
    """set_layer_rc of the platform's setRC.tcl: {layer: (ohm per um, pF per um)} and {via: ohm per cut}."""
    layers, vias = {}, {}
    for line_number, raw in enumerate(read_text(path, "setRC.tcl").splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words or words[0] != "set_layer_rc":
            continue
        where = f"{path}:{line_number}"
        options = dict(zip(words[1::2], words[2::2]))
        if len(words) % 2 != 1 or not set(options) <= {"-layer", "-via", "-resistance", "-capacitance"}:
            raise CannotRun(f"{where}: cannot parse '{raw.strip()}'")
        # kilohms and picofarads, per um of a layer and per cut of a via
        resistance = number(options["-resistance"], where) * 1e3 if "-resistance" in options else None
        capacitance = number(options["-capacitance"], where) if "-capacitance" in options else None
        if "-layer" in options:
            layers[options["-layer"]] = (resistance, capacitance)
        elif "-via" in options and resistance is not None:
            vias[options["-via"]] = resistance
        else:
            raise CannotRun(f"{where}: cannot parse '{raw.strip()}'")
    return layers, vias


def read_def_net(path, net):
    """The DEF's units per micron and the words of the named net's statement in NETS."""
    text = read_text(path, "DEF")
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\S+)\s*;", text, re.MULTILINE)
    if not units:
        raise CannotRun(f"{path}: no UNITS DISTANCE MICRONS line")
    per_micron = number(units.group(1), f"{path}: UNITS DISTANCE MICRONS")
    section = re.search(r"^\s*NETS\s+\d+\s*;(.*?)^\s*END\s+NETS", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise CannotRun(f"{path}: no NETS section")
    for statement in section.group(1).split(";"):
        words = re.findall(r"[()]|[^\s()]+", statement)
        if words[:2] == ["-", net]:
            return per_micron, words[2:]
    raise CannotRun(f"{path}: no net {net} in NETS")


def routed_pieces(words, per_micron, vias, layers, where):
    """The straight segments (layer, um) and the vias of a net's ROUTED wiring."""
    if "ROUTED" not in words:
        raise CannotRun(f"{where}: the net has no ROUTED wiring")
    segments, placed = [], []
    at = words.index("ROUTED") + 1
    layer, point = None, None
    while at < len(words) and words[at] != "+":
        word = words[at]
        if word == "NEW":
            layer, point = None, None
        elif word == "(":
            if ")" not in words[at:]:
                raise CannotRun(f"{where}: a point is not closed")
            end = words.index(")", at)
            fields = words[at + 1:end]
            if len(fields) not in (2, 3) or layer is None or ("*" in fields[:2] and point is None):
                raise CannotRun(f"{where}: cannot parse the point ( {' '.join(fields)} )")
            x = point[0] if fields[0] == "*" else number(fields[0], where) / per_micron
            y = point[1] if fields[1] == "*" else number(fields[1], where) / per_micron
            if point is not None and (x, y) != point:
                if x != point[0] and y != point[1]:
                    raise CannotRun(f"{where}: a diagonal segment on {layer}")
                segments.append((layer, abs(x - point[0]) + abs(y - point[1])))
            point = (x, y)
            at = end
        elif layer is None:
            if layers.get(word, {}).get("type") != "ROUTING":
                raise CannotRun(f"{where}: {word} is not a routing layer of the tech LEF")
            layer = word
        elif word in vias:
            # after a via the wire goes on in the via's other routing layer
            others = [name for name in vias[word] if layers.get(name, {}).get("type") == "ROUTING" and name != layer]
            if point is None or len(others) != 1:
                raise CannotRun(f"{where}: via {word} does not lead on from {layer}")
            placed.append(word)
            layer = others[0]
        else:
            raise CannotRun(f"{where}: '{word}' in the routing is neither a point nor a via of the tech LEF")
        at += 1
    if not segments:
        raise CannotRun(f"{where}: the net has no routed segment")
    return segments, placed


def read_spef_net(path, net):
    """Sum of *RES in ohms, sum of *CAP in farads and the *D_NET total in farads of one net, with their counts."""
    scales, names = {}, {}
    part, found, total = None, False, None
    resistance = capacitance = 0.0
    resistors = capacitors = 0
    for line_number, raw in enumerate(read_text(path, "SPEF").splitlines(), 1):
        where = f"{path}:{line_number}"
        words = raw.split()
        if not words or words[0].startswith("//"):
            continue
        head = words[0]
        if head in ("*C_UNIT", "*R_UNIT"):
            if len(words) != 3 or words[2].upper() not in SPEF_SCALES:
                raise CannotRun(f"{where}: cannot parse '{raw.strip()}'")
            scales[head] = number(words[1], where) * SPEF_SCALES[words[2].upper()]
        elif head == "*NAME_MAP":
            part = "*NAME_MAP"
        elif head == "*D_NET":
            if len(words) != 3:
                raise CannotRun(f"{where}: cannot parse '{raw.strip()}'")
            part, found = "*D_NET", names.get(words[1], words[1]) == net
            if found:
                if total is not None:
                    raise CannotRun(f"{where}: net {net} appears twice")
                if "*C_UNIT" not in scales or "*R_UNIT" not in scales:
                    raise CannotRun(f"{where}: *C_UNIT or *R_UNIT is missing before the first net")
                total = number(words[2], where) * scales["*C_UNIT"]
        elif head == "*END":
            part, found = None, False
        elif head in ("*CONN", "*CAP", "*RES", "*INDUC") and part is not None and part != "*NAME_MAP":
            part = head
        elif part == "*NAME_MAP" and re.fullmatch(r"\*\d+", head):
            if len(words) != 2:
                raise CannotRun(f"{where}: cannot parse the name map entry '{raw.strip()}'")
            names[head] = words[1]
        elif part in (None, "*NAME_MAP") and head.startswith("*"):
            part = None
        elif found and part == "*CAP":
            if len(words) not in (3, 4):
                raise CannotRun(f"{where}: cannot parse the *CAP line '{raw.strip()}'")
            capacitance += number(words[-1], where) * scales["*C_UNIT"]
            capacitors += 1
        elif found and part == "*RES":
            if len(words) != 4:
                raise CannotRun(f"{where}: cannot parse the *RES line '{raw.strip()}'")
            resistance += number(words[-1], where) * scales["*R_UNIT"]
            resistors += 1
    if total is None:
        raise CannotRun(f"{path}: no *D_NET for net {net}")
    if part is not None and part != "*NAME_MAP":
        raise CannotRun(f"{path}: ends inside a net")
    if resistors == 0 or capacitors == 0:
        raise CannotRun(f"{path}: net {net} has {resistors} resistors and {capacitors} capacitors")
    return resistance, capacitance, total, resistors, capacitors


def within(ratio):
    return 1.0 / BOUND <= ratio <= BOUND


def check(spef, def_path, lef, net, setrc):
    """Printed lines and whether both ratios lie within the bound."""
    layers, vias = read_lef(lef)
    per_micron, words = read_def_net(def_path, net)
    segments, placed = routed_pieces(words, per_micron, vias, layers, f"{def_path}: net {net}")
    notes, fallback = [], None

    # values of each layer, from the LEF or else from setRC.tcl
    def layer_values(name):
        nonlocal fallback
        values = layers[name]
        if all(key in values for key in ("width", "rpersq", "cpersqdist", "edge")):
            return (values["rpersq"] / values["width"], values["cpersqdist"] * values["width"] + 2 * values["edge"],
                    "tech LEF")
        if fallback is None:
            fallback = read_setrc(setrc)
        if name not in fallback[0] or None in fallback[0][name]:
            raise CannotRun(f"neither {lef} nor {setrc} gives R and C of layer {name}")
        note = f"layer {name}: R and C from {setrc}, because the tech LEF lacks them"
        if note not in notes:
            notes.append(note)
        return fallback[0][name] + ("setRC.tcl",)

    def via_resistance(name):
        nonlocal fallback
        cuts = [(layer, count) for layer, count in vias[name].items() if layers.get(layer, {}).get("type") == "CUT"]
        if len(cuts) != 1:
            raise CannotRun(f"{lef}: via {name} has no single cut layer")
        layer, count = cuts[0]
        if "cut" in layers[layer]:
            return layers[layer]["cut"] / count
        if fallback is None:
            fallback = read_setrc(setrc)
        if layer not in fallback[1]:
            raise CannotRun(f"neither {lef} nor {setrc} gives the resistance of cut layer {layer}")
        note = f"cut layer {layer}: resistance from {setrc}, because the tech LEF lacks it"
        if note not in notes:
            notes.append(note)
        return fallback[1][layer] / count

    longest = max(range(len(segments)), key=lambda k: segments[k][1])
    layer, length = segments[longest]
    per_um_r, per_um_c, source = layer_values(layer)
    wire_r, wire_c = per_um_r * length, per_um_c * length * 1e-12
    other_r = other_c = other_length = 0.0
    for k, (name, size) in enumerate(segments):
        if k != longest:
            values = layer_values(name)
            other_r += values[0] * size
            other_c += values[1] * size * 1e-12
            other_length += size
    via_r = sum(via_resistance(name) for name in placed)
    hand_r, hand_c = wire_r + other_r + via_r, wire_c + other_c
    spef_r, spef_c, total, resistors, capacitors = read_spef_net(spef, net)
    if abs(spef_c - total) > 1e-3 * total:
        raise CannotRun(f"{spef}: net {net} has *CAP entries of {spef_c * 1e15:.4f} fF against a *D_NET total of"
                        f" {total * 1e15:.4f} fF")

    ratio_r, ratio_c = spef_r / hand_r, spef_c / hand_c
    width = layers[layer].get("width")
    lines = [
        f"net {net} of {spef}",
        f"longest straight wire: {layer}, {length:.3f} um" + (f", width {width:g} um" if width else "") +
        f": R {wire_r:.2f} ohm, C {wire_c * 1e15:.4f} fF ({source})",
        f"other wires: {len(segments) - 1} segments, {other_length:.3f} um: R {other_r:.2f} ohm,"
        f" C {other_c * 1e15:.4f} fF",
        f"vias: {len(placed)} ({', '.join(placed) or 'none'}): R {via_r:.2f} ohm, capacitance not counted",
        *notes,
        f"hand: R {hand_r:.2f} ohm, C {hand_c * 1e15:.4f} fF",
        f"SPEF: R {spef_r:.2f} ohm ({resistors} resistors), C {spef_c * 1e15:.4f} fF ({capacitors} capacitors)",
        f"SPEF over hand: R {ratio_r:.3f}, C {ratio_c:.3f}, each must lie in [{1 / BOUND:.3f}, {BOUND:.3f}]",
    ]
    return lines, within(ratio_r) and within(ratio_c)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spef", help="SPEF written by OpenRCX")
    parser.add_argument("def_file", metavar="def", help="the DEF of the same run")
    parser.add_argument("lef", help="the platform's tech LEF")
    parser.add_argument("net", help="the net to check")
    parser.add_argument("--setrc", help="set_layer_rc values for what the LEF lacks (default: setRC.tcl of the"
                        " platform folder above the LEF's folder)")
    options = parser.parse_args(argv)
    setrc = options.setrc or str(pathlib.Path(options.lef).resolve().parent.parent / "setRC.tcl")
    try:
        lines, passed = check(options.spef, options.def_file, options.lef, options.net, setrc)
    except CannotRun as reason:
        print(f"wire_check: {reason}")
        return 2
    for line in lines:
        print(line)
    print("wire_check: " + ("pass" if passed else "FAIL, a ratio lies outside the bound"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
