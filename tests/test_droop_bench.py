import pytest

from benches import droop
from trimsar import model, ngspice

POINTS = {"droop_lsb": 0.0308, "droop_25_high_lsb": -0.0308, "droop_25_low_lsb": 0.0241,
          "droop_5_high_lsb": -0.0152, "droop_5_low_lsb": 0.0120, "droop_10_high_lsb": -0.004,
          "droop_10_low_lsb": 0.003}


def test_bench_prints_every_figure_of_the_deck(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(model, "run_droop", lambda header, netlist, folder: dict(POINTS))
    droop.main()
    printed = ngspice.values(capsys.readouterr().out)
    assert printed == pytest.approx(POINTS)


def test_bench_with_a_figure_missing_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(model, "run_droop",
                        lambda header, netlist, folder: {key: value for key, value in POINTS.items()
                                                         if key != "droop_5_low_lsb"})
    with pytest.raises(ngspice.SimulationError, match="droop_5_low_lsb"):
        droop.main()
