import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES
from measure import MeasureError
from measure.data import read_raw, read_table
from measure.noise import (BOLTZMANN, T0, block_shares, device_totals, noise_factor, noise_figure_db, prefix_owner,
                           worst_nf_db)


def test_matched_pad_noise_figure_equals_its_loss(tmp_path):
    shutil.copy(CASES / "pad_noise.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "pad_noise.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    table = read_table(tmp_path / "pad_noise.dat", ["inoise", "onoise"])
    assert table["x"].size == 21
    figure = noise_figure_db(table["inoise"])
    assert np.allclose(figure, 6.0, atol=0.01)
    assert worst_nf_db(table["x"], table["inoise"], 27.5e9, 32.5e9) == pytest.approx(6.0, abs=0.01)

    # the pad's three resistors and a 290 K source share the output noise; the source's share is 1/F
    spot = read_raw(tmp_path / "pad_noise.raw")
    totals = device_totals(spot)
    binary = read_raw(tmp_path / "pad_noise_binary.raw")
    assert sorted(binary) == sorted(spot)
    assert all(binary[name] == pytest.approx(spot[name], rel=1e-6) for name in spot)
    assert sorted(totals) == ["onoise_r1", "onoise_r2", "onoise_r3"]
    factor = float(noise_factor(spot["inoise_spectrum"])[0])
    source = float(np.sqrt(4 * BOLTZMANN * T0 * 50) * spot["onoise_spectrum"][0] / spot["inoise_spectrum"][0])
    shares = block_shares(totals, prefix_owner({"series": ["r1", "r3"], "shunt": ["r2"]}), ["series", "shunt"], source)
    assert shares["series"] + shares["shunt"] == pytest.approx(100 * (1 - 1 / factor), abs=0.01)
    assert shares["series"] == pytest.approx(shares["shunt"], rel=0.5)


def test_source_noise_equal_to_the_device_noise_gives_3_dB():
    density = np.sqrt(4 * BOLTZMANN * T0 * 50)
    assert noise_figure_db(density) == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert noise_figure_db(density, rs=25) == pytest.approx(10 * np.log10(3), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_noise_figure_is_the_greatest_in_either_order(order):
    freq = np.linspace(26e9, 34e9, 9)
    inoise = np.array([9, 1, 2, 5, 3, 2, 1, 1, 9]) * 1e-9
    expected = float(noise_figure_db(5e-9))
    assert worst_nf_db(freq[::order], inoise[::order], 27.5e9, 32.5e9) == pytest.approx(expected)


def test_band_with_no_points_is_an_error():
    with pytest.raises(MeasureError, match="no point"):
        worst_nf_db([1e9, 2e9], [1e-9, 1e-9], 27.5e9, 32.5e9)


def test_nan_in_a_spectrum_is_an_error():
    with pytest.raises(MeasureError, match="NaN"):
        worst_nf_db([28e9, 29e9], [1e-9, float("nan")], 27.5e9, 32.5e9)


def test_negative_density_is_an_error():
    with pytest.raises(MeasureError, match="negative"):
        noise_figure_db([-1e-9])


def test_missing_spectrum_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        read_table(tmp_path / "absent.dat", ["inoise"])


def test_garbled_or_short_spectrum_is_an_error(tmp_path):
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("2.8e10 1e-9\n2.9e10 oops\n")
    with pytest.raises(MeasureError, match="unparsed"):
        read_table(garbled, ["inoise"])
    short = tmp_path / "short.dat"
    short.write_text("2.8e10 1e-9\n2.9e10\n")
    with pytest.raises(MeasureError, match="columns"):
        read_table(short, ["inoise"])
    nan = tmp_path / "nan.dat"
    nan.write_text("2.8e10 nan\n")
    with pytest.raises(MeasureError, match="NaN"):
        read_table(nan, ["inoise"])


def test_device_totals_drop_their_parts():
    vectors = {"onoise_spectrum": 1, "inoise_spectrum": 1, "onoise_q.x1.xq.qnpn13g2": 3, "onoise_q.x1.xq.qnpn13g2_ib": 2,
               "onoise_n.x1.xr.nr1": 1, "onoise_n.x1.xr.nr1_body thermal noise": 1, "onoise_rb": 4, "onoise_rb_thermal": 4}
    assert sorted(device_totals(vectors)) == ["onoise_n.x1.xr.nr1", "onoise_q.x1.xq.qnpn13g2", "onoise_rb"]


def test_block_shares_add_the_source_and_split_by_path():
    contributions = {"onoise_q.xdut.xlna.q1": 3.0, "onoise_n.xdut.xlna.xrfeed.nr1": 1.0, "onoise_q.xdut.xbalun.q3": 2.0}
    owners = prefix_owner({"lna": ["xdut.xlna."], "balun": ["xdut.xbalun."]})
    shares = block_shares(contributions, owners, ["lna", "balun"], 4.0)
    assert shares["lna"] == pytest.approx(100 * 10 / 30)
    assert shares["balun"] == pytest.approx(100 * 4 / 30)


def test_block_shares_refuse_an_unowned_or_twice_owned_generator():
    with pytest.raises(MeasureError, match="0 blocks"):
        block_shares({"onoise_r.xother.r1": 1.0}, prefix_owner({"lna": ["xdut.xlna."]}), ["lna"], 1.0)
    with pytest.raises(MeasureError, match="2 blocks"):
        block_shares({"onoise_q.xdut.xlna.q1": 1.0}, prefix_owner({"lna": ["xdut.xlna."], "all": ["xdut."]}), ["lna", "all"], 1.0)
    with pytest.raises(MeasureError, match="no block"):
        block_shares({"onoise_q.xdut.xlna.q1": 1.0}, lambda path: "quad", ["lna"], 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_a_block_with_no_noise_is_an_error(order):
    contributions = dict(list({"onoise_q.xdut.xlna.q1": 3.0, "onoise_q.xdut.xbalun.q3": 0.0}.items())[::order])
    with pytest.raises(MeasureError, match="no noise from balun"):
        block_shares(contributions, prefix_owner({"lna": ["xdut.xlna."], "balun": ["xdut.xbalun."]}), ["lna", "balun"], 1.0)
    with pytest.raises(MeasureError, match="no noise from quad"):
        block_shares({"onoise_q.xdut.xlna.q1": 3.0}, prefix_owner({"lna": ["xdut.xlna."]}), ["lna", "quad"], 1.0)


def test_garbled_raw_file_is_an_error(tmp_path):
    raw = tmp_path / "bad.raw"
    raw.write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_r1\tvoltage-density\nValues:\n 0\t3e10\n")
    with pytest.raises(MeasureError, match="numbers for"):
        read_raw(raw)
    raw.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + bytes(24))
    with pytest.raises(MeasureError, match="bytes for"):
        read_raw(raw)
