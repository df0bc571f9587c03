"""Delay-cell sizing from the target delays and the mismatch split."""

import math
from dataclasses import dataclass, field

from scipy.optimize import brentq

from lilmatch.kit import snap

# Long-channel fits of the kit's models at tt, 27 C (ngspice, VDS = 0.9 V, VGS 1.0 to 1.4 V)
VT_N = 0.48              # V
VT_P = 1.02              # V, magnitude
KP_N = 188e-6            # A/V^2, mu Cox
KP_P = 63e-6             # A/V^2
COX = 8.3e-15            # F/um^2, 4.15 nm oxide
C_JUNCTION = 1.0e-15     # F per um of device width, drain area and sidewall together
C_WIRE = 2.0e-15         # F per node

# Matching constants of the kit (mV um)
AVT_N = 3.4
AVT_P = 5.9

FOLLOWER_L = 0.5         # um, the shortest length the matching budget allows
FOLLOWER_W_MIN = 1.0     # um
STARVE_OVERDRIVE = 0.35  # V, puts VC near mid-range at tt and keeps VP off the rail at ss cold
FINGER_W_MAX = 8.0       # um, longest finger drawn


@dataclass(frozen=True)
class Targets:
    """Delays and budgets the cell is sized for (seconds, volts)."""

    fast: float = 390.625e-12
    slow: float = 415.039e-12
    vdd: float = 1.8
    sigma_followers: float = 2.4e-12
    sigma_starve: float = 0.6e-12
    load_gate_area: float = 1.5   # um^2 of tap-buffer gate on the cell's output


@dataclass
class DelayCellSizes:
    """Sizes (um) of one delay cell and the figures the equations predict."""

    follower_n: tuple
    follower_p: tuple
    starve_n: tuple          # (finger width, length, fingers)
    starve_p: tuple
    c_mid: float             # F, internal node
    c_out: float             # F, output node with the tap load
    current_fast: float      # A, starving current at the fast target
    current_slow: float
    vc_fast: float           # V, predicted control voltage at the fast target
    vc_slow: float
    sigma_followers: float   # s, predicted
    sigma_starve: float      # s, predicted, for one starving device
    notes: list = field(default_factory=list)

    def stage_delay(self, vc: float) -> float:
        """Predicted stage delay (s) at control voltage VC, square law."""
        width, length, fingers = self.starve_n
        overdrive = vc - VT_N
        if overdrive <= 0:
            return math.inf
        current = 0.5 * KP_N * (width * fingers / length) * overdrive ** 2
        return (self.c_mid + self.c_out) * VDD_NOMINAL / (2 * current)


VDD_NOMINAL = 1.8


def _round_up(value: float) -> float:
    return snap(math.ceil(value / 0.05 - 1e-9) * 0.05)


def node_capacitance(wn, ln, wp, lp):
    """Follower gates, the driving drains and a fixed wire share (F)."""
    return COX * (wn * ln + wp * lp) + C_JUNCTION * (wn + wp) + C_WIRE


def follower_sigma(wn, ln, wp, lp, slew):
    """Stage delay sigma from the two follower thresholds an edge passes (s); slew in V/s."""
    sigma_vt = math.hypot(AVT_N / math.sqrt(wn * ln), AVT_P / math.sqrt(wp * lp)) * 1e-3
    return sigma_vt / slew


def starve_sigma(half_delay, overdrive, avt, area):
    """Delay sigma that one starving device adds to its half of the stage (s)."""
    sigma_current = (2 / overdrive) * (avt * 1e-3) / math.sqrt(area)
    return half_delay * sigma_current


def size_delay_cell(targets: Targets = Targets()) -> DelayCellSizes:
    """Size the followers for matching, then the starving devices for current and matching."""
    notes = []

    # Followers: threshold mismatch over the slowest slew
    slew = targets.vdd / targets.slow

    def excess(width):
        return follower_sigma(width, FOLLOWER_L, 2 * width, FOLLOWER_L, slew) - targets.sigma_followers

    wn = FOLLOWER_W_MIN
    if excess(wn) > 0:
        wn = _round_up(brentq(excess, wn, 1000.0))
    wp = 2 * wn
    sigma_f = follower_sigma(wn, FOLLOWER_L, wp, FOLLOWER_L, slew)

    # Node capacitances and the starving currents at both targets
    c_mid = node_capacitance(wn, FOLLOWER_L, wp, FOLLOWER_L)
    c_out = c_mid + COX * targets.load_gate_area
    current_fast = (c_mid + c_out) * targets.vdd / (2 * targets.fast)
    current_slow = (c_mid + c_out) * targets.vdd / (2 * targets.slow)
    current_mid = math.sqrt(current_fast * current_slow)

    # Starving devices: aspect from the current, area from the matching share
    half_delay = targets.slow / 2
    gain = 2 / STARVE_OVERDRIVE
    sizes = {}
    for name, kp, avt in (("n", KP_N, AVT_N), ("p", KP_P, AVT_P)):
        aspect = 2 * current_mid / (kp * STARVE_OVERDRIVE ** 2)
        area = (half_delay * gain * avt * 1e-3 / targets.sigma_starve) ** 2
        length = _round_up(math.sqrt(area / aspect))
        total_w = _round_up(aspect * length)
        fingers = max(1, math.ceil(total_w / FINGER_W_MAX))
        finger_w = _round_up(total_w / fingers)
        sizes[name] = (finger_w, length, fingers)
    sigma_s = max(starve_sigma(half_delay, STARVE_OVERDRIVE, avt, w * l * nf)
                  for (w, l, nf), avt in ((sizes["n"], AVT_N), (sizes["p"], AVT_P)))

    # Control voltages the square law predicts
    width, length, fingers = sizes["n"]
    beta = KP_N * width * fingers / length

    def vc_for(current):
        return VT_N + math.sqrt(2 * current / beta)

    notes.append(f"follower sigma {sigma_f * 1e12:.2f} ps, starving sigma {sigma_s * 1e12:.2f} ps each")
    return DelayCellSizes(
        follower_n=(wn, FOLLOWER_L), follower_p=(wp, FOLLOWER_L),
        starve_n=sizes["n"], starve_p=sizes["p"],
        c_mid=c_mid, c_out=c_out,
        current_fast=current_fast, current_slow=current_slow,
        vc_fast=vc_for(current_fast), vc_slow=vc_for(current_slow),
        sigma_followers=sigma_f, sigma_starve=sigma_s, notes=notes)
