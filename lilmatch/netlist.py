"""SPICE writer: a cell's schematic from its intent."""

from lilmatch import kit as kitfacts
from lilmatch.circuit import SD_EXTENT, Bipolar, Resistor


def _num(value: float) -> str:
    return f"{value:.6g}"


def bipolar_line(device) -> str:
    return f"X{device.name} {device.c} {device.b} {device.e} {device.model}"


def resistor_line(device) -> str:
    return f"X{device.name} {device.a} {device.b} {device.body} {device.model} l={_num(device.l)}"


def device_line(device) -> str:
    if isinstance(device, Bipolar):
        return bipolar_line(device)
    if isinstance(device, Resistor):
        return resistor_line(device)
    model = kitfacts.DEVICES[device.kind].model
    width = device.w * device.nf
    area = SD_EXTENT * device.w
    perimeter = 2 * (device.w + SD_EXTENT)
    return (f"X{device.name} {device.d} {device.g} {device.s} {device.body} {model} "
            f"w={_num(width)} l={_num(device.l)} nf={device.nf} "
            f"ad={_num(area * device.nf)} as={_num(area * device.nf)} "
            f"pd={_num(perimeter * device.nf)} ps={_num(perimeter * device.nf)} "
            f"nrd={_num(SD_EXTENT / width)} nrs={_num(SD_EXTENT / width)} sa=0 sb=0 sd=0 mult=1")


def subckt(circuit) -> str:
    """One .subckt block, devices first, then instances."""
    lines = [f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    lines += [device_line(device) for device in circuit.devices]
    for inst in circuit.instances:
        nets = " ".join(inst.nets[port] for port in inst.cell.ports)
        lines.append(f"X{inst.name} {nets} {inst.cell.name}")
    lines.append(f".ends {circuit.name}")
    return "\n".join(lines)


def write(circuit, path=None) -> str:
    """Write CIRCUIT and every subcell it needs as SPICE; return the text."""
    circuit.check_names()
    blocks = [f"* {circuit.name}: schematic written by lilmatch.netlist from the cell's intent"]
    blocks += [subckt(cell) for cell in circuit.subcells()]
    blocks.append(subckt(circuit))
    text = "\n\n".join(blocks) + "\n"
    if path is not None:
        with open(path, "w") as handle:
            handle.write(text)
    return text
