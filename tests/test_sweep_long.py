"""Tests of `make sweep-long`'s refusals (refosc/sweep_long.py); the sweep itself runs outside CI."""
import pytest

from refosc import sweep_long


def test_unknown_corner_is_an_error(tmp_path):
    with pytest.raises(SystemExit, match="unknown corner 'nokit_hot'"):
        sweep_long.main(["--corners", "typ,nokit_hot", "--csv", str(tmp_path / "x.csv")])
