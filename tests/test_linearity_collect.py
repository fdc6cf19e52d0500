import csv

import numpy as np
import pytest

from benches import linearity as bench


def sample(folder, corner, seed, sndr, inl, arrays=True):
    folder.mkdir(parents=True)
    row = {"corner": corner, "seed": seed, "trim_code": 15, "sndr_db": sndr, "enob": 9.9, "dnl_lsb": 0.1,
           "inl_lsb": inl, "missing_codes": 0, "sample_cpu_s": 300.0}
    with open(folder / bench.SUMMARY, "w", newline="") as file:
        writer = csv.DictWriter(file, bench.FIGURES)
        writer.writeheader()
        writer.writerow(row)
    if arrays:
        bench.write_arrays(folder / bench.ARRAYS, np.zeros(1022), np.zeros(1023))


@pytest.mark.parametrize("first, second", [((61.5, 0.12), (60.1, 0.31)), ((60.1, 0.31), (61.5, 0.12))])
def test_every_sample_in_the_table(tmp_path, capsys, first, second):
    sample(tmp_path / "runs" / "tt_sample_1", "tt", 1, *first)
    sample(tmp_path / "runs" / "tt_sample_2", "tt", 2, *second)
    bench.collect(tmp_path / "runs", tmp_path / "out", 2)
    with open(tmp_path / "out" / "samples.csv", newline="") as file:
        rows = list(csv.DictReader(file))
    assert [row["seed"] for row in rows] == ["1", "2"]
    assert (tmp_path / "out" / "tt_seed2.csv").is_file()
    assert "SNDR 60.10 to 61.50 dB, worst INL 0.310 LSB" in capsys.readouterr().out


def test_arrays_cover_every_code(tmp_path):
    dnl, inl = np.arange(1022) / 1e4, np.arange(1023) / 1e3
    bench.write_arrays(tmp_path / "arrays.csv", dnl, inl)
    with open(tmp_path / "arrays.csv", newline="") as file:
        rows = list(csv.DictReader(file))
    assert [rows[0]["code"], rows[-1]["code"]] == ["1", "1023"]
    assert float(rows[10]["dnl_lsb"]) == pytest.approx(dnl[10])
    assert float(rows[-1]["inl_lsb"]) == pytest.approx(inl[-1])
    assert rows[-1]["dnl_lsb"] == ""


def test_a_missing_sample_fails(tmp_path):
    sample(tmp_path / "runs" / "tt_sample_1", "tt", 1, 61.5, 0.12)
    with pytest.raises(ValueError, match="1 samples"):
        bench.collect(tmp_path / "runs", tmp_path / "out", 2)


def test_missing_arrays_fail(tmp_path):
    sample(tmp_path / "runs" / "tt_sample_1", "tt", 1, 61.5, 0.12, arrays=False)
    with pytest.raises(ValueError, match="missing"):
        bench.collect(tmp_path / "runs", tmp_path / "out", 1)


def test_garbled_figures_fail(tmp_path):
    sample(tmp_path / "runs" / "tt_sample_1", "tt", 1, 61.5, 0.12)
    summary = tmp_path / "runs" / "tt_sample_1" / bench.SUMMARY
    summary.write_text(summary.read_text().replace("61.5", ""))
    with pytest.raises(ValueError, match="not one whole row"):
        bench.collect(tmp_path / "runs", tmp_path / "out", 1)
