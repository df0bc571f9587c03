"""Layout rules: equal wiring of matched nets."""

import klayout.db as db

from lilmatch.check import LABEL_LAYERS, SLACK, InputError, _fmt

# Conductors traced from a label, bottom to top; li and contacts are left out, so a net stops at its devices
CHAIN = ("met1", "via1", "met2", "via2", "met3", "via3", "met4")
METALS = ("met1", "met2", "met3", "met4")
TOLERANCE = 0.01          # relative difference of any metal's area between the nets of a group


# Section: a list of {"name": group, "nets": [two or more net names labelled in the top cell]}
def validate(section, device_names):
    if not isinstance(section, list) or not section:
        raise InputError("expectations: 'wires' must be a non-empty list")
    for index, group in enumerate(section):
        if not isinstance(group, dict) or not isinstance(group.get("name"), str) or not group["name"]:
            raise InputError(f"expectations: wires[{index}] must be an object with a name")
        nets = group.get("nets")
        if (not isinstance(nets, list) or len(nets) < 2 or not all(isinstance(n, str) and n for n in nets)
                or len(set(nets)) != len(nets)):
            raise InputError(f"expectations: wire group {group['name']}: nets must be two or more distinct names")


def labels(flat):
    """{net: [(layer, point in dbu)]} of the texts in the top cell on the metal label layers."""
    found = {}
    for layer, (label_layer, _) in LABEL_LAYERS.items():
        if layer not in METALS:
            continue
        index = flat.layout.find_layer(*label_layer)
        if index is None:
            continue
        for shape in flat.top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((layer, shape.text.trans.disp))
    return found


def trace(flat, x, y, layer):
    """The net drawn at (x, y) um on LAYER, as its merged pieces {layer: region} on every layer of CHAIN."""
    probe = db.Region(db.Box(round(x / flat.dbu) - 1, round(y / flat.dbu) - 1,
                             round(x / flat.dbu) + 1, round(y / flat.dbu) + 1))
    net = {name: db.Region() for name in CHAIN}
    net[layer] = flat.region(layer).interacting(probe)
    sizes = None
    while sizes != [net[name].count() for name in CHAIN]:
        sizes = [net[name].count() for name in CHAIN]
        for lower, upper in zip(CHAIN, CHAIN[1:]):
            net[upper] = (net[upper] + flat.region(upper).overlapping(net[lower])).merged()
            net[lower] = (net[lower] + flat.region(lower).overlapping(net[upper])).merged()
    return net


def check(report, flat, expect, owned):
    texts = labels(flat)
    limit = f"<= {_fmt(TOLERANCE * 100)}%"
    for group in expect["wires"]:
        areas, trouble = {}, []
        for net in group["nets"]:
            found = texts.get(net)
            traced = None
            if found:
                layer, point = found[0]
                traced = trace(flat, flat.um(point.x), flat.um(point.y), layer)
            if traced is None or traced[layer].is_empty():
                trouble.append(f"{net}: {'no label' if not found else 'label not on metal'}")
                continue
            areas[net] = {layer: traced[layer].area() * flat.dbu ** 2 for layer in METALS}
        if trouble:
            report.add("wire.equal", group["name"], "not traced", limit, False, "; ".join(trouble))
            continue
        worst, note = 0.0, ""
        for layer in METALS:
            values = [areas[net][layer] for net in group["nets"]]
            if max(values) <= SLACK:
                continue
            difference = (max(values) - min(values)) / max(values)
            if difference >= worst:
                detail = ", ".join(f"{net} {_fmt(areas[net][layer])}" for net in group["nets"])
                worst, note = difference, f"{layer} um2: {detail}"
        report.add("wire.equal", group["name"], f"{_fmt(worst * 100)}%", limit, worst <= TOLERANCE + 1e-9, note)
