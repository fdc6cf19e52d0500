import pytest

from trimsar.stress import StressError, devices, instances, read_waveforms, worst_span

NETLIST = """* two devices
.subckt bootstrap_switch vin vout sample vdd vss
XMsw vout gate vin well sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMoff pgate cascode vdd
+ vdd sg13_lv_pmos w=0.15u l=0.13u
XCb boost well cap_cmim w=10u l=10u
.ends
"""

DECK = """sampler
xsw_p in_p top_p sample vdd 0 bootstrap_switch
xsw_n in_n top_n sample vdd 0 bootstrap_switch
"""


def write(tmp_path, names, rows):
    path = tmp_path / "nodes.txt"
    path.write_text(" ".join(["time", *names]) + "\n" + "\n".join(" ".join(map(str, row)) for row in rows) + "\n")
    return path


def test_devices_and_instances_are_read():
    ports, mos = devices(NETLIST, "bootstrap_switch")
    assert ports == ["vin", "vout", "sample", "vdd", "vss"]
    assert [name for name, _ in mos] == ["XMsw", "XMoff"]
    assert mos[1][1] == ["pgate", "cascode", "vdd", "vdd"]
    assert instances(DECK, "bootstrap_switch")["xsw_n"] == ["in_n", "top_n", "sample", "vdd", "0"]


def test_gate_above_a_low_top_plate_is_the_worst_span(tmp_path):
    names = ["v(in_p)", "v(top_p)", "v(vdd)", "v(xsw_p.gate)", "v(xsw_p.well)", "v(xsw_p.pgate)", "v(xsw_p.cascode)"]
    rows = [[0, 1.1, 1.1, 1.2, 0.0, 0.0, 0.0, 1.2], [1e-6, 1.1, 0.05, 1.2, 2.3, 1.1, 0.5, 1.2], [2e-6, 1.1, 1.1, 1.2, 2.3, 1.1, 0.5, 1.2]]
    waveforms = read_waveforms(write(tmp_path, names, rows))
    ports, mos = devices(NETLIST, "bootstrap_switch")
    span, device, index = worst_span(waveforms, ports, mos, "xsw_p", ["in_p", "top_p", "sample", "vdd", "0"])
    assert span == pytest.approx(2.25)
    assert device == "xsw_p.XMsw"
    assert waveforms["time"][index] == pytest.approx(1e-6)


def test_bulk_on_ground_counts_against_a_boosted_gate(tmp_path):
    netlist = NETLIST.replace("vin well sg13_hv_nmos", "vin vss sg13_hv_nmos")
    names = ["v(in_p)", "v(top_p)", "v(vdd)", "v(xsw_p.gate)", "v(xsw_p.pgate)", "v(xsw_p.cascode)"]
    rows = [[0, 1.1, 1.1, 1.2, 2.2, 0.5, 1.2], [1e-6, 1.1, 1.1, 1.2, 2.2, 0.5, 1.2]]
    waveforms = read_waveforms(write(tmp_path, names, rows))
    ports, mos = devices(netlist, "bootstrap_switch")
    span, device, _ = worst_span(waveforms, ports, mos, "xsw_p", ["in_p", "top_p", "sample", "vdd", "0"])
    assert span == pytest.approx(2.2)
    assert device == "xsw_p.XMsw"


def test_a_node_without_waveform_fails(tmp_path):
    waveforms = read_waveforms(write(tmp_path, ["v(in_p)", "v(top_p)", "v(vdd)"], [[0, 1, 1, 1.2], [1e-6, 1, 1, 1.2]]))
    ports, mos = devices(NETLIST, "bootstrap_switch")
    with pytest.raises(StressError):
        worst_span(waveforms, ports, mos, "xsw_p", ["in_p", "top_p", "sample", "vdd", "0"])


@pytest.mark.parametrize("text", ["time v(a)\n0 1\n", "time v(a)\n0 1\n1 x\n2 3\n", "time v(a)\n0 1 2\n1 2 3\n2 3 4\n"])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(StressError):
        read_waveforms(path)


def test_missing_subcircuit_or_instance_fails():
    with pytest.raises(StressError):
        devices(NETLIST, "comparator")
    with pytest.raises(StressError):
        instances("deck\nxdac a b sar_dac\n", "bootstrap_switch")
