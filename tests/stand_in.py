"""Shared parts of the refusal tests"""

import pytest

from giesta.tech.templates import load


class ChecksPassed(Exception):
    """Raised by the stand-in probe table once a build has passed its checks"""


class StopAtProbe:
    """Probe table that stops a build at its first PCell look-up"""

    def entry(self, cell, params):
        raise ChecksPassed


STOP = StopAtProbe()
STOP_TEMPLATES = load(STOP)


def refused(build, changes, parameter, value, allowed):
    """Check that a build refuses the changes, naming the parameter, its value and what is allowed"""
    with pytest.raises(ValueError) as caught:
        build(**changes)
    message = str(caught.value)
    print(f"refused {changes}: {message}")
    assert parameter in message, message
    assert f"= {value}" in message, message
    assert allowed in message, message
