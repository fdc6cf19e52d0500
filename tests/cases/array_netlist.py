import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

DRIVERS = """
.subckt dac_driver in out vdd vss
XM1 out in vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM2 out in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
.subckt dac_driver_msb in out vdd vss
XM1 out in vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM2 out in vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
.ends
"""


def array_netlist():
    """The schematic sar_dac from its generator, with the drivers as xschem writes them."""
    spec = importlib.util.spec_from_file_location("sar_dac_generator", ROOT / "cells" / "sar_dac.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator.netlist() + DRIVERS
