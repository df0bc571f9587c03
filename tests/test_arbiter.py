"""Arbiter decisions on the schematic at tt."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from conftest import ROOT, log

LEADS_PS = [1, 25, 100, 390]
PULSES_NS = [(2.0, 2.0), (3.5, 2.0), (2.0, 3.5)]

# Two conversions per transient: the first sets the latch the other way, the second must flip it.
# The step is held to 10 ps because ngspice stalls on edges 1 ps apart after a long pulse.
DECK = """* arbiter decisions from the opposite state
.lib {models} tt
.include {netlist}
.param lead=25p wa=2n wb=2n
vdd vdd 0 1.8
va1 a a2 pulse(0 1.8 1n 50p 50p {{wa}} 100n)
va2 a2 0 pulse(0 1.8 7n 50p 50p {{wa}} 100n)
vb1 b b2 pulse(0 1.8 {{1n-lead}} 50p 50p {{wb}} 100n)
vb2 b2 0 pulse(0 1.8 {{7n+lead}} 50p 50p {{wb}} 100n)
xarb a b q vdd 0 arbiter
.control
set num_threads=1
{runs}
.endc
.end
"""

RUN = """alterparam lead={lead}p
alterparam wa={wa}n
alterparam wb={wb}n
reset
tran 2p 12n 0 10p
meas tran first find v(q) at=6.5n
meas tran second find v(q) at=11.9n
echo "case lead={lead} wa={wa} wb={wb} first=$&first second=$&second"
"""


def test_arbiter_decides_from_either_state(tmp_path):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    netlist = ROOT / "build/spice/arbiter.spice"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert netlist.is_file(), f"{netlist} is missing: run make first"
    assert models.is_file(), f"{models} is missing"

    # Write one deck with every lead and pulse pair
    cases = [(sign * lead, wa, wb) for lead in LEADS_PS for sign in (1, -1) for wa, wb in PULSES_NS]
    runs = "".join(RUN.format(lead=lead, wa=wa, wb=wb) for lead, wa, wb in cases)
    deck = tmp_path / "arbiter.sp"
    deck.write_text(DECK.format(models=models, netlist=netlist, runs=runs))
    log(f"running {len(cases)} pulse pairs in one ngspice process")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600, stdin=subprocess.DEVNULL)
    found = re.findall(r"case lead=(\S+) wa=(\S+) wb=(\S+) first=(\S+) second=(\S+)", result.stdout)
    assert len(found) == len(cases), result.stdout[-2000:] + result.stderr[-2000:]

    # Count wrong words: Q is 1 when A (START) led in the second conversion
    wrong = []
    for lead, wa, wb, first, second in found:
        want = float(lead) > 0
        first_ok = (float(first) > 0.9) == (not want)
        second_ok = (float(second) > 0.9) == want
        log(f"lead {lead} ps, pulses {wa}/{wb} ns: Q {float(first):.2f} then {float(second):.2f}")
        if not (first_ok and second_ok):
            wrong.append((lead, wa, wb))
    assert not wrong, f"wrong decisions: {wrong}"
