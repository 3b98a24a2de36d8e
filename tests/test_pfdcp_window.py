import re

import pytest

import pfdcp
import sim


def deck_body(deck):
    _, body = sim.deck_source(deck)
    return body.lower()


def seconds(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    found = re.fullmatch(r"([0-9.]+)([pnu]?)", text)
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


@pytest.mark.parametrize("deck", sorted(pfdcp.CHARGE_CYCLES))
def test_charge_window_matches_the_cycles_of_its_deck(deck):
    body = deck_body(deck)
    cycles = pfdcp.CHARGE_CYCLES[deck]
    first, last = pfdcp.WARM_CYCLES + 1, pfdcp.WARM_CYCLES + cycles
    for pin in ("ref_in", "div"):
        assert f"meas tran {pin}_edge_{first} when v({pin})=$&level rise={first}" in body
        assert f"meas tran {pin}_edge_{last} when v({pin})=$&level rise={last}" in body

    start, stop = re.search(r"meas tran charge integ i\(vprobe\) from=(\S+) to=(\S+)", body).groups()
    assert seconds(stop) - seconds(start) == pytest.approx(cycles * pfdcp.PERIOD, rel=1e-5)
    end = re.search(r"^\.tran \S+ (\S+)", body, re.MULTILINE).group(1)
    assert seconds(end) >= seconds(stop)


@pytest.mark.parametrize("resistor, deck", [(False, "pfdcp_charge"), (True, "pfdcp_current")])
def test_pump_reads_its_own_window(monkeypatch, resistor, deck):
    cycles = pfdcp.CHARGE_CYCLES[deck]
    first, last = pfdcp.WARM_CYCLES + 1, pfdcp.WARM_CYCLES + cycles

    def run_deck(name, used, parameters, lines=()):
        assert used == deck
        edges = {f"ref_in_edge_{edge}": 2e-9 + (edge - 1) * pfdcp.PERIOD for edge in (first, last)}
        edges.update({f"div_edge_{edge}": time + 20e-12 for edge, time in zip((first, last), edges.values())})
        values = {"vctrl_start": 0.85, "charge": cycles * 1e-14, "r1_volts": 0.093, **edges}
        return "\n".join(f"{key} = {value:e}" for key, value in values.items())

    monkeypatch.setattr(sim, "run_deck", run_deck)
    monkeypatch.setattr(pfdcp, "divider_cells", lambda: ())
    pump = pfdcp.Pump(1.8)
    pins, charge = pump.charge(0.85, 20e-12, resistor=resistor)
    assert pins == pytest.approx(20e-12, abs=1e-16)
    assert charge == pytest.approx(1e-14, rel=1e-9)
