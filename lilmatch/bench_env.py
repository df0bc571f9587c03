"""Signoff environment of a command bench."""

import os
import sys
from pathlib import Path


class Bench:
    """Progress lines, failure and the run's files for the command bench NAME."""

    def __init__(self, name):
        self.name = name

    def say(self, message):
        print(f"{self.name}: {message}", flush=True)

    def fail(self, message):
        print(f"{self.name}: cannot measure: {message}", file=sys.stderr, flush=True)
        sys.exit(1)

    def environment(self):
        """The netlist, the header and the run folder that signoff gives, and the supply (V)."""
        names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD")
        if missing := [name for name in names if not os.environ.get(name)]:
            self.fail(f"{', '.join(missing)} not set; run this bench under signoff")
        paths = [Path(os.environ[name]) for name in names[:3]]
        for path in paths:
            if not path.exists():
                self.fail(f"{path} does not exist")
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            self.fail(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, which is no number")
        return (*paths, vdd)
