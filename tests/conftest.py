"""Shared test helpers"""

import pytest

from model.tuning import VTUNE, Table


def make_linear_table(first=9.5e9, step=0.01, width=0.02, vce=1.45):
    """Bands a fixed ratio apart, each rising linearly by width over 0.3 to 0.9 V."""
    rows = []
    for band in range(16):
        low = first * (1 + step) ** band
        rows.append([low * (1 + width * (vtune - 0.3) / 0.6) for vtune in VTUNE])
    return Table(frequency_hz=rows, vce_peak_v=vce, corner="tt")


@pytest.fixture
def linear_table():
    """Factory of band tables a fixed ratio apart, each rising linearly over the window."""
    return make_linear_table
