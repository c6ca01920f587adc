import subprocess
import sys
from pathlib import Path

import pytest

from valphi import predict
from valphi.errors import ConfigError, RangeError

ROOT = Path(__file__).parent.parent


def test_prediction_of_the_sized_point(tables):
    figures = predict.predict("tt", 1, 0.6, ROOT / "design/lcvco16.toml", ROOT / "signoff/lcvco16.limits.toml",
                              tables=tables, parasitics=ROOT / "design/parasitics.toml")
    # The sizing's own verification at tt, band 1, put the ring at 19.317 GHz and 0.846 V within 16.0 mA.
    assert figures["f_ghz"] == pytest.approx(19.317, rel=0.01)
    assert figures["swing_min_vpk"] == pytest.approx(0.846, rel=0.03)
    assert figures["idd_ma"] == pytest.approx(16.0, rel=0.03)


def test_wiring_lowers_the_frequency(tables):
    bare = predict.predict("tt", 1, 0.6, ROOT / "design/lcvco16.toml", ROOT / "signoff/lcvco16.limits.toml", tables=tables)
    drawn = predict.predict("tt", 1, 0.6, ROOT / "design/lcvco16.toml", ROOT / "signoff/lcvco16.limits.toml", tables=tables,
                            parasitics=ROOT / "design/parasitics.toml")
    assert bare["f_ghz"] > drawn["f_ghz"] * 1.03


@pytest.mark.parametrize("corner, band, vtune, error, message", [
    ("nokit", 1, 0.6, ConfigError, "no corner nokit"),
    ("tt", 8, 0.6, RangeError, "band code 8 lies outside 0 to 7"),
    ("tt", -1, 0.6, RangeError, "band code -1"),
    ("tt", 1, 1.01, RangeError, "vtune 1.01 V lies outside"),
    ("tt", 1, 0.19, RangeError, "vtune 0.19 V lies outside"),
])
def test_points_past_a_limit_are_refused(tables, corner, band, vtune, error, message):
    with pytest.raises(error, match=message):
        predict.predict(corner, band, vtune, ROOT / "design/lcvco16.toml", ROOT / "signoff/lcvco16.limits.toml", tables=tables)


def test_command_prints_name_value_lines():
    result = subprocess.run([sys.executable, "-m", "valphi", "predict", "--corner", "ss", "--band", "1", "--vtune", "0.6"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["f_ghz", "idd_ma", "swing_min_vpk"]
    assert all(float(line.split(" = ")[1]) > 0 for line in result.stdout.splitlines())
