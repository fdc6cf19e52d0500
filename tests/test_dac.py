import re
from pathlib import Path

import pytest

from trimsar import ngspice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "dac.sp"
VDD = 1.2
LSB = 2 * VDD / 1024
PERIOD = 4e-6
QUIET = 2e-6
EVENTS = 12


def bench_parts():
    text = BENCH.read_text()
    params = [line for line in text.splitlines() if line.startswith((".param", ".csparam"))]
    transient = re.search(r"(?m)^\.tran .*$", text).group(0)
    control = re.search(r"(?ms)^\.control$.*?^\.endc$", text).group(0)
    return params, transient, control


def ideal_weights():
    return {bit: 2 ** bit * LSB for bit in range(10)}


def expected_dnl(weights):
    lower = sum(weights[bit] for bit in range(9))
    average = (weights[9] + lower) / 1023
    return (weights[9] - lower) / average - 1


def jumps(weights):
    """Differential step at each event, in the bench's code sequence."""
    steps = [weights[9] - weights[8], weights[8], -weights[9], weights[9]]
    return steps + [-weights[bit] for bit in range(7, -1, -1)]


def waveforms(weights, dip_p=0.0, dip_n=0.0, drift=0.0, settle=1e-6, excess=1e-3, edge8=True):
    """PWL points for top_p, top_n and dac_p8.

    top_n holds still apart from an overshoot of dip_n after the first event, so the difference
    follows top_p. top_p drifts at drift V/s throughout, dips by dip_p after the first event, and
    after the second event lands excess above its level and closes linearly over settle."""
    start_p, start_n = 0.06, 1.14
    level = start_p
    top_p = [(0.0, level)]
    for index, jump in enumerate(jumps(weights)):
        moment = (index + 1) * PERIOD
        if index == 0:
            top_p += [(moment, level), (moment + 5e-9, level - dip_p), (moment + 100e-9, level + jump)]
        elif index == 1:
            top_p += [(moment, level), (moment + 10e-9, level + jump + excess),
                      (moment + 10e-9 + settle, level + jump)]
        else:
            top_p += [(moment, level), (moment + 2e-9, level + jump)]
        level += jump
    stop = (EVENTS + 1) * PERIOD
    top_p.append((stop, level))
    top_p = [(moment, value + drift * moment) for moment, value in top_p]

    top_n = [(0.0, start_n), (PERIOD, start_n), (PERIOD + 5e-9, start_n + dip_n),
             (PERIOD + 100e-9, start_n), (stop, start_n)]
    if edge8:
        dac_p8 = [(0.0, 0.0), (PERIOD, 0.0), (PERIOD + 2e-9, VDD), (2 * PERIOD, VDD),
                  (2 * PERIOD + 2e-9, 0.0), (stop, 0.0)]
    else:
        dac_p8 = [(0.0, 0.0), (stop, 0.0)]
    return top_p, top_n, dac_p8


def pwl(points):
    return "PWL(" + " ".join(f"{moment:.12g} {value:.12g}" for moment, value in points) + ")"


def run_bench_measurement(tmp_path, weights, stop=None, **shape):
    params, transient, control = bench_parts()
    if stop is not None:
        transient = f".tran 10n {stop:g} 0 20n"
    top_p, top_n, dac_p8 = waveforms(weights, **shape)
    deck = "\n".join([
        "dac bench measurement on known waveforms",
        f".param vdd={VDD}",
        *params,
        "Vsupply vdd 0 {vdd}",
        f"Vtop_p top_p 0 {pwl(top_p)}",
        f"Vtop_n top_n 0 {pwl(top_n)}",
        f"Vdac_p8 dac_p8 0 {pwl(dac_p8)}",
        transient,
        control,
        ".end",
    ]) + "\n"
    return ngspice.values(ngspice.run(deck, tmp_path, "dac_known"))


def test_ideal_array_has_no_dnl(tmp_path):
    found = run_bench_measurement(tmp_path, ideal_weights())
    assert found["dnl_msb_lsb"] == pytest.approx(0.0, abs=0.002)


@pytest.mark.parametrize("bit, error_lsb", [(9, 0.3), (9, -0.3), (0, 0.5), (4, -0.4)])
def test_dnl_has_its_sign_and_size(tmp_path, bit, error_lsb):
    weights = ideal_weights()
    weights[bit] += error_lsb * LSB
    found = run_bench_measurement(tmp_path, weights)
    assert found["dnl_msb_lsb"] == pytest.approx(expected_dnl(weights), abs=0.005)


def test_drift_of_the_top_plates_is_taken_out(tmp_path):
    weights = ideal_weights()
    weights[9] += 0.2 * LSB
    found = run_bench_measurement(tmp_path, weights, drift=-20.0)
    assert found["dnl_msb_lsb"] == pytest.approx(expected_dnl(weights), abs=0.005)


def test_settling_counts_from_the_driver_edge(tmp_path):
    settle, excess = 1e-6, 1e-3
    found = run_bench_measurement(tmp_path, ideal_weights(), settle=settle, excess=excess)
    closing = 10e-9 + settle * (1 - 0.1 * LSB / excess)
    assert found["settle_us"] == pytest.approx((closing - 1e-9) * 1e6, abs=0.01)


@pytest.mark.parametrize("dip_p, dip_n", [(0.030, 0.012), (0.012, 0.030)])
def test_dip_is_the_worse_plate(tmp_path, dip_p, dip_n):
    found = run_bench_measurement(tmp_path, ideal_weights(), dip_p=dip_p, dip_n=dip_n)
    assert found["dip_mv"] == pytest.approx(30.0, abs=0.5)


def test_missing_driver_edge_prints_no_settling(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run_bench_measurement(tmp_path, ideal_weights(), edge8=False)
    assert "settle_us =" not in (tmp_path / "dac_known.log").read_text()


def test_record_cut_short_prints_no_dnl(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run_bench_measurement(tmp_path, ideal_weights(), stop=EVENTS * PERIOD)
    assert "dnl_msb_lsb =" not in (tmp_path / "dac_known.log").read_text()
