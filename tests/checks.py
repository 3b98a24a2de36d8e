import importlib.util

import pytest

import sim


def script(name, path):
    """A project script that is not on the path, loaded as a module under name."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def assert_deck_takes(deck, parameters):
    """The deck has a .param line for each value its bench sets, and no other that is not an expression."""
    body = sim.deck_source(deck, parameters)[1]
    found = {match.group(1): float(match.group(2)) for match in map(sim.PARAM.match, body.splitlines())
             if match and not match.group(2).startswith("{")}  # an expression is a constant of the deck
    for name, value in parameters.items():
        assert found[name] == pytest.approx(value, rel=1e-5)
    assert set(found) == set(parameters)
