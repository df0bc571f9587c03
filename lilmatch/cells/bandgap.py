"""Bandgap bias cell: a Banba-type core whose current starts both delay lines."""

from dataclasses import dataclass

from lilmatch.circuit import Circuit

PORTS = ["VREF", "VCF0", "VCS0", "VDD", "VSS"]


@dataclass(frozen=True)
class Sizes:
    """Device sizes (um) and unit counts of the bandgap cell."""

    # One p unit for every current copy: core branches, reference branch, op-amp loads and outputs
    # 3/2 has 1.5 times the area of 2/2 for the core pair's matching, whose current difference the level
    # shift turns into an offset. 3/3 left the op-amp pair 26 mV of headroom at ss 1.7 V -40 C with low
    # resistors, and units 3.5 um wide leave the p bank's middle row more than 15 um from its n-tap ring (LU.3)
    p_unit: tuple = (3.0, 2.0)
    core_units: int = 2            # p units in each core branch
    ref_units: int = 2             # p units into the reference resistor
    tail_units: int = 4            # p units into the tail bias diode
    fast_units: int = 17           # p units into VCF0
    slow_units: int = 16           # p units into VCS0
    gate_cap_units: int = 16       # p units as a capacitor from the core's gate line to VDD
    load_units: int = 2            # p units in each op-amp load, at the core's current per unit
    # Op-amp: n-type input pair, its tail and the tail's bias diode, units of each
    pair_unit: tuple = (4.0, 1.0)
    pair_units: int = 2
    tail_unit: tuple = (2.0, 2.0)
    tail_n_units: int = 4
    # Output diodes that turn the start currents into VCF0 and VCS0, units of each
    diode: tuple = (0.85, 1.8)
    diode_units: int = 2
    # Start-up: an inverter on a core node, with two long p devices, that drives a pull-down on the gate line
    start_sense: str = "NA"
    start_p: tuple = (0.42, 4.0)
    start_n: tuple = (0.42, 1.0)
    start_pull: tuple = (0.42, 8.0)
    # Reference decoupling, n units from VREF to VSS
    ref_cap_unit: tuple = (4.0, 4.0)
    ref_cap_units: int = 16
    # pnp array: one unit and eight units of the 3.4 um emitter
    emitter: str = "W3p40L3p40"
    # Resistors: strips of res_xhigh_po, all of one size, in series
    res_variant: str = "0p69"
    res_length: float = 8.0
    level_units: int = 4           # level shift in each core branch
    ptat_units: int = 2            # R1, between Y and the eight-unit emitter
    vbe_units: int = 24            # R3A, from X to VSS
    # R3B, from Y to VSS, shorter than R3A, so that while both pnp are off the op-amp still sees NB below NA
    # and drives the core up; with equal resistors the core gives no error signal there. R3B also sets
    # the V_BE weight in VREF: 22 strips left VREF rising by 10 mV over -40 to 85 C, and 21 bows it
    vbe_units_b: int = 21
    ref_units_r: int = 20          # R4, from VREF to VSS


def _chain(cell, prefix, first, last, count, sizes, role):
    """COUNT resistor strips in series from FIRST to LAST."""
    nets = [first] + [f"{prefix.lower()}_{index}" for index in range(1, count)] + [last]
    for index in range(count):
        cell.add_resistor(f"{prefix}{index + 1}", "res_xhigh_po", sizes.res_variant, nets[index], nets[index + 1],
                          "VSS", sizes.res_length, role=prefix)


def circuit(sizes=None) -> Circuit:
    sizes = sizes or Sizes()
    cell = Circuit("bandgap", PORTS)
    wp, lp = sizes.p_unit

    # Copy the core current: both core branches, the reference, the tail bias and the two start outputs
    for prefix, drain, count, role in (("MPA", "NA", sizes.core_units, "core"),
                                       ("MPB", "NB", sizes.core_units, "core"),
                                       ("MPR", "VREF", sizes.ref_units, "ref"),
                                       ("MPT", "VN", sizes.tail_units, "tail_bias"),
                                       ("MPF", "VCF0", sizes.fast_units, "start_fast"),
                                       ("MPS", "VCS0", sizes.slow_units, "start_slow")):
        for index in range(1, count + 1):
            cell.add(f"{prefix}{index}", "pfet_01v8", drain, "G", "VDD", wp, lp, role=role)

    # Hold the gate line to VDD, so that it follows the supply at high frequency
    for index in range(1, sizes.gate_cap_units + 1):
        cell.add(f"MPC{index}", "pfet_01v8", "VDD", "G", "VDD", wp, lp, role="gate_cap")

    # Load the op-amp with a p mirror of the same unit, so its output sits at the core's gate voltage
    for index in range(1, sizes.load_units + 1):
        cell.add(f"MPL1_{index}", "pfet_01v8", "LD", "LD", "VDD", wp, lp, role="ota_load")
        cell.add(f"MPL2_{index}", "pfet_01v8", "G", "LD", "VDD", wp, lp, role="ota_load")

    # Compare the level-shifted core nodes: NB on the load's diode side, NA on the output side
    wn, ln = sizes.pair_unit
    for index in range(1, sizes.pair_units + 1):
        cell.add(f"MN1_{index}", "nfet_01v8", "LD", "NB", "TAIL", wn, ln, role="ota_pair")
        cell.add(f"MN2_{index}", "nfet_01v8", "G", "NA", "TAIL", wn, ln, role="ota_pair")

    # Bias the tail from the core current
    wt, lt = sizes.tail_unit
    for index in range(1, sizes.tail_n_units + 1):
        cell.add(f"MNT{index}", "nfet_01v8", "TAIL", "VN", "VSS", wt, lt, role="tail")
        cell.add(f"MND{index}", "nfet_01v8", "VN", "VN", "VSS", wt, lt, role="tail_bias")

    # Turn the start currents into the lines' initial control voltages
    wd, ld = sizes.diode
    for index in range(1, sizes.diode_units + 1):
        cell.add(f"MNF{index}", "nfet_01v8", "VCF0", "VCF0", "VSS", wd, ld, role="start_diode")
        cell.add(f"MNS{index}", "nfet_01v8", "VCS0", "VCS0", "VSS", wd, ld, role="start_diode")

    # Start up: while the core's sense node is low the inverter's output SU pulls the gate line down
    sense = sizes.start_sense
    cell.add("MSP1", "pfet_01v8", "SU1", sense, "VDD", *sizes.start_p, role="start")
    cell.add("MSP2", "pfet_01v8", "SU", sense, "SU1", *sizes.start_p, role="start")
    cell.add("MSN", "nfet_01v8", "SU", sense, "VSS", *sizes.start_n, role="start")
    cell.add("MSS", "nfet_01v8", "G", "SU", "VSS", *sizes.start_pull, role="start")

    # Decouple the reference
    for index in range(1, sizes.ref_cap_units + 1):
        cell.add(f"MNC{index}", "nfet_01v8", "VSS", "VREF", "VSS", *sizes.ref_cap_unit, role="ref_cap")

    # Take V_BE from one unit and from eight units, bases and collectors on VSS
    cell.add_bipolar("Q1", "pnp_05v5", sizes.emitter, "VSS", "VSS", "X", role="unit")
    for index in range(1, 9):
        cell.add_bipolar(f"Q8_{index}", "pnp_05v5", sizes.emitter, "VSS", "VSS", "E8", role="eight")

    # Shift both op-amp inputs up by equal resistors, and weight the PTAT and V_BE currents
    _chain(cell, "RLA", "NA", "X", sizes.level_units, sizes, "level")
    _chain(cell, "RLB", "NB", "Y", sizes.level_units, sizes, "level")
    _chain(cell, "R1_", "Y", "E8", sizes.ptat_units, sizes, "ptat")
    _chain(cell, "R3A", "X", "VSS", sizes.vbe_units, sizes, "vbe")
    _chain(cell, "R3B", "Y", "VSS", sizes.vbe_units_b, sizes, "vbe")
    _chain(cell, "R4_", "VREF", "VSS", sizes.ref_units_r, sizes, "ref")
    return cell.check_names()
