import pytest

from angleclock import spread
from angleclock.measure import MeasureError


def write_sample(root, index, text):
    folder = root / f"typical_sample_{index}"
    folder.mkdir()
    (folder / "post.log").write_text(text)


def test_known_spread(tmp_path):
    for index, value in enumerate([30.0, 32.0, 34.0], start=1):
        write_sample(tmp_path, index, f"f_min_mhz = {value}\nf_ctrl_low_mhz = {100 + index}\n")
    samples = spread.sample_figures(tmp_path, ["f_min_mhz", "f_ctrl_low_mhz"])
    [(name, count, mean, sigma, least, greatest), _] = spread.summary(samples, ["f_min_mhz", "f_ctrl_low_mhz"])
    assert (name, count, least, greatest) == ("f_min_mhz", 3, 30.0, 34.0)
    assert mean == pytest.approx(32.0)
    assert sigma == pytest.approx(2.0)


def test_samples_are_ordered_by_number(tmp_path):
    for index in (10, 2, 1):
        write_sample(tmp_path, index, f"f_min_mhz = {index}\n")
    assert list(spread.sample_figures(tmp_path, ["f_min_mhz"])) == ["typical_sample_1", "typical_sample_2", "typical_sample_10"]


def test_missing_figure_fails(tmp_path):
    write_sample(tmp_path, 1, "f_min_mhz = 30\n")
    write_sample(tmp_path, 2, "f_ctrl_low_mhz = 100\n")
    with pytest.raises(MeasureError):
        spread.sample_figures(tmp_path, ["f_min_mhz"])


def test_garbled_figure_fails(tmp_path):
    write_sample(tmp_path, 1, "f_min_mhz = thirty\n")
    with pytest.raises(MeasureError):
        spread.sample_figures(tmp_path, ["f_min_mhz"])


def test_no_samples_fails(tmp_path):
    with pytest.raises(MeasureError):
        spread.sample_figures(tmp_path, ["f_min_mhz"])
