"""Stand-in probe table of the refusal tests"""

from giesta.tech.templates import load


class ChecksPassed(Exception):
    """Raised by the stand-in probe table once a build has passed its checks"""


class StopAtProbe:
    """Probe table that stops a build at its first PCell look-up"""

    def entry(self, cell, params):
        raise ChecksPassed


STOP = StopAtProbe()
STOP_TEMPLATES = load(STOP)
