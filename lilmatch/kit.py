"""Process-kit facts for sky130A."""

import os
from dataclasses import dataclass, field
from pathlib import Path


class KitError(ValueError):
    """A size or name that the kit does not allow; the message names the rule."""


# GDS layer numbers (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "areaid_sc": (81, 4),
    "pnp_id": (82, 44),
    "urpm": (79, 20),
    "boundary": (235, 4),
}

# Rules that placement and routing need (um)
RULES = {
    "grid": 0.005,
    "li.width": 0.17,
    "li.space": 0.17,
    "met1.width": 0.14,
    "met1.space": 0.14,
    "met1.area": 0.083,
    "via1.size": 0.15,
    "via1.space": 0.17,
    "via1.met1_enc": 0.055,
    "via1.met1_enc_end": 0.085,
    "via1.met2_enc": 0.055,
    "via1.met2_enc_end": 0.085,
    "met2.width": 0.14,
    "met2.space": 0.14,
    "met2.area": 0.0676,
    "via2.size": 0.2,
    "via2.space": 0.2,
    "via2.met2_enc": 0.04,
    "via2.met2_enc_end": 0.085,
    "via2.met3_enc": 0.065,
    "met3.width": 0.3,
    "met3.space": 0.3,
    "via3.size": 0.2,
    "via3.space": 0.2,
    "via3.met3_enc": 0.09,
    "via3.met4_enc": 0.065,
    "met4.width": 0.3,
    "met4.space": 0.3,
    "met4.area": 0.24,
    "nwell.space": 1.27,
    "nwell.width": 0.84,
    "diff.space": 0.27,
}


@dataclass(frozen=True)
class DeviceKind:
    """One MOS device of the kit, with the limits its generator accepts."""

    name: str
    polarity: str
    model: str
    w_min: float
    l_min: float
    w_max: float = 100.0
    l_max: float = 100.0
    body: str = field(default="VSS")


DEVICES = {
    "nfet_01v8": DeviceKind("nfet_01v8", "n", "sky130_fd_pr__nfet_01v8", 0.42, 0.15, body="VSS"),
    "pfet_01v8": DeviceKind("pfet_01v8", "p", "sky130_fd_pr__pfet_01v8", 0.42, 0.15, body="VDD"),
}


@dataclass(frozen=True)
class BipolarKind:
    """A fixed-layout bipolar device of the kit, by the emitter sizes it is drawn at."""

    name: str
    polarity: str
    emitters: tuple

    def model(self, emitter: str) -> str:
        return f"sky130_fd_pr__{self.name}_{emitter}"


@dataclass(frozen=True)
class ResistorKind:
    """A poly resistor of the kit: one generator per width variant, length chosen."""

    name: str
    widths: dict            # variant name: body width (um)
    l_min: float
    l_max: float = 100.0

    def model(self, variant: str) -> str:
        return f"sky130_fd_pr__{self.name}_{variant}"


BIPOLARS = {
    "pnp_05v5": BipolarKind("pnp_05v5", "p", ("W0p68L0p68", "W3p40L3p40")),
}

RESISTORS = {
    "res_xhigh_po": ResistorKind("res_xhigh_po", {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85,
                                                  "5p73": 5.73}, l_min=0.5),
}


def check_bipolar(kind: str, emitter: str) -> BipolarKind:
    """Refuse a bipolar device or emitter size that the kit does not draw; return the kind."""
    if kind not in BIPOLARS:
        raise KitError(f"device: unknown device '{kind}' (known bipolar: {', '.join(BIPOLARS)})")
    dev = BIPOLARS[kind]
    if emitter not in dev.emitters:
        raise KitError(f"emitter.size: {kind} has no emitter '{emitter}' in the kit "
                       f"(the kit draws {', '.join(dev.emitters)})")
    return dev


def check_resistor(kind: str, variant: str, l: float) -> ResistorKind:
    """Refuse an illegal resistor before anything is drawn; return the kind."""
    if kind not in RESISTORS:
        raise KitError(f"device: unknown device '{kind}' (known resistors: {', '.join(RESISTORS)})")
    dev = RESISTORS[kind]
    if variant not in dev.widths:
        raise KitError(f"variant: {kind} has no width variant '{variant}' (the kit has {', '.join(dev.widths)})")
    if not isinstance(l, (int, float)) or isinstance(l, bool) or l != l:
        raise KitError(f"l.value: {kind} l must be a number, got {l!r}")
    if not on_grid(l):
        raise KitError(f"grid: {kind} l={l} um is off the {RULES['grid']} um grid")
    if l < dev.l_min:
        raise KitError(f"l.min: {kind} length {l} um is under the kit's minimum {dev.l_min} um")
    if l > dev.l_max:
        raise KitError(f"l.max: {kind} length {l} um is over the generator's range {dev.l_max} um")
    return dev


KITS = ("sky130A",)


@dataclass(frozen=True)
class Kit:
    """Paths of one installed kit."""

    name: str
    root: Path

    @property
    def magicrc(self) -> Path:
        return self.root / self.name / "libs.tech" / "magic" / f"{self.name}.magicrc"

    @property
    def spice_lib(self) -> Path:
        return self.root / self.name / "libs.tech" / "combined" / "sky130.lib.spice"


def load_kit(name: str = "sky130A") -> Kit:
    """Return the installed kit NAME, or raise KitError."""
    if name not in KITS:
        raise KitError(f"kit: unknown process kit '{name}' (lilmatch knows {', '.join(KITS)})")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = Kit(name, root)
    if not kit.magicrc.is_file():
        raise KitError(f"kit: {name} is not installed under {root} (no {kit.magicrc.name})")
    return kit


def on_grid(value: float) -> bool:
    """True when VALUE (um) lies on the kit's 5 nm manufacturing grid."""
    steps = value / RULES["grid"]
    return abs(steps - round(steps)) < 1e-6


def snap(value: float) -> float:
    """Round VALUE (um) to the manufacturing grid."""
    return round(round(value / RULES["grid"]) * RULES["grid"], 4)


def check_mos(kind: str, w: float, l: float, nf: int) -> DeviceKind:
    """Refuse an illegal MOS size before anything is drawn; return the device kind."""
    if kind not in DEVICES:
        raise KitError(f"device: unknown device '{kind}' (known: {', '.join(DEVICES)})")
    dev = DEVICES[kind]
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise KitError(f"nf.min: {kind} needs at least one finger, got nf={nf}")
    for label, value in (("w", w), ("l", l)):
        if not isinstance(value, (int, float)) or value != value:
            raise KitError(f"{label}.value: {kind} {label} must be a number, got {value!r}")
        if not on_grid(value):
            raise KitError(f"grid: {kind} {label}={value} um is off the {RULES['grid']} um grid")
    if w < dev.w_min:
        raise KitError(f"w.min: {kind} width {w} um is under the kit's minimum {dev.w_min} um")
    if l < dev.l_min:
        raise KitError(f"l.min: {kind} length {l} um is under the kit's minimum {dev.l_min} um")
    if w > dev.w_max or l > dev.l_max:
        raise KitError(f"size.max: {kind} {w}/{l} um is over the generator's range")
    return dev
