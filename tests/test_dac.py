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
CHARGE = 50e-9 * 1.002e-6         # probe current over its pulse and one edge
BENCH_LOAD = 20e-15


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
    """Step at each bit event, in the bench's code sequence."""
    steps = [weights[9] - weights[8], weights[8], -weights[9], weights[9]]
    return steps + [-weights[bit] for bit in range(7, -1, -1)]


def halves(weights):
    half = {bit: weight / 2 for bit, weight in weights.items()}
    return half, dict(half)


def side_weights(parasitic_share):
    """Steps of one side's bits on its plate when parasitic_share of its capacitance is to ground."""
    return {bit: VDD * 2 ** bit / 1024 * (1 - parasitic_share) for bit in range(10)}


def waveforms(weights_p, weights_n, dip_p=0.0, dip_n=0.0, drift=0.0, settle=1e-6, excess=1e-3,
              edge8=True, totals=(6.5e-12, 6.5e-12), charged=True):
    """PWL points for top_p, top_n and dac_p8.

    Each plate takes its own side's steps (top_n with the opposite sign) and, after the bit events,
    the probe charge on its total capacitance. top_p drifts at drift V/s throughout, dips by dip_p
    after the first event, and after the second event lands excess above its level and closes
    linearly over settle. top_n overshoots by dip_n after the first event."""
    start_p, start_n = 0.06, 1.14
    level_p, level_n = start_p, start_n
    top_p = [(0.0, level_p)]
    top_n = [(0.0, level_n)]
    for index, (jump_p, jump_n) in enumerate(zip(jumps(weights_p), jumps(weights_n))):
        moment = (index + 1) * PERIOD
        if index == 0:
            top_p += [(moment, level_p), (moment + 5e-9, level_p - dip_p), (moment + 100e-9, level_p + jump_p)]
            top_n += [(moment, level_n), (moment + 5e-9, level_n + dip_n), (moment + 100e-9, level_n - jump_n)]
        elif index == 1:
            top_p += [(moment, level_p), (moment + 10e-9, level_p + jump_p + excess),
                      (moment + 10e-9 + settle, level_p + jump_p)]
            top_n += [(moment, level_n), (moment + 2e-9, level_n - jump_n)]
        else:
            top_p += [(moment, level_p), (moment + 2e-9, level_p + jump_p)]
            top_n += [(moment, level_n), (moment + 2e-9, level_n - jump_n)]
        level_p += jump_p
        level_n -= jump_n
    if charged:
        moment = (EVENTS + 1) * PERIOD
        top_p += [(moment, level_p), (moment + 1e-6, level_p + CHARGE / totals[0])]
        level_p += CHARGE / totals[0]
        moment += PERIOD
        top_n += [(moment, level_n), (moment + 1e-6, level_n + CHARGE / totals[1])]
        level_n += CHARGE / totals[1]
    stop = (EVENTS + 3) * PERIOD
    top_p.append((stop, level_p))
    top_n.append((stop, level_n))
    top_p = [(moment, value + drift * moment) for moment, value in top_p]

    if edge8:
        dac_p8 = [(0.0, 0.0), (PERIOD, 0.0), (PERIOD + 2e-9, VDD), (2 * PERIOD, VDD),
                  (2 * PERIOD + 2e-9, 0.0), (stop, 0.0)]
    else:
        dac_p8 = [(0.0, 0.0), (stop, 0.0)]
    return top_p, top_n, dac_p8


def pwl(points):
    return "PWL(" + " ".join(f"{moment:.12g} {value:.12g}" for moment, value in points) + ")"


def run_bench_measurement(tmp_path, weights=None, stop=None, sides=None, **shape):
    params, transient, control = bench_parts()
    if stop is not None:
        transient = f".tran 10n {stop:g} 0 20n"
    top_p, top_n, dac_p8 = waveforms(*(sides or halves(weights)), **shape)
    deck = "\n".join([
        "dac bench measurement on known waveforms",
        f".param vdd={VDD} cap_cpara=1",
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


# TOP-PLATE PARASITIC AND INPUT RANGE
@pytest.mark.parametrize("share_p, share_n", [(0.015, 0.012), (0.012, 0.015)])
def test_parasitic_of_each_side(tmp_path, share_p, share_n):
    totals = (6.6e-12, 6.5e-12)
    sides = side_weights(share_p), side_weights(share_n)
    found = run_bench_measurement(tmp_path, sides=sides, totals=totals)
    expected_p = (totals[0] * share_p - BENCH_LOAD) * 1e15
    expected_n = (totals[1] * share_n - BENCH_LOAD) * 1e15
    assert found["top_parasitic_p_ff"] == pytest.approx(expected_p, abs=1.0)
    assert found["top_parasitic_n_ff"] == pytest.approx(expected_n, abs=1.0)
    assert found["top_parasitic_difference_ff"] == pytest.approx(expected_p - expected_n, abs=1.0)


def test_input_range_follows_the_gain(tmp_path):
    share = 0.015
    found = run_bench_measurement(tmp_path, sides=(side_weights(share), side_weights(share)))
    assert found["clip_input_vdd"] == pytest.approx(511 / 512 * (1 - share), abs=2e-4)
    assert found["top_parasitic_p_ff"] == pytest.approx((6.5e-12 * share - BENCH_LOAD) * 1e15, abs=1.0)


def test_missing_charge_step_prints_no_parasitic(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run_bench_measurement(tmp_path, ideal_weights(), charged=False)
    assert "top_parasitic_p_ff =" not in (tmp_path / "dac_known.log").read_text()
