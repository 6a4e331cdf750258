import pathlib

import numpy as np
import pytest

from lawdiv import tables
from lawdiv.tables import GENERATED_LINE, TableError

TABLES = pathlib.Path(__file__).resolve().parents[1] / "tables"


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def synthetic(tmp_path):
    # gm = 40 mS/mA and fT = 100 GHz/mA, exactly linear in current
    return write(tmp_path / "synthetic.csv", [
        GENERATED_LINE,
        "# synthetic",
        "ic_ma,vbe_v,gm_ms,ft_ghz",
        "0.5,0.80,20,50",
        "1.0,0.82,40,100",
        "2.0,0.84,80,200",
    ])


def test_lookup_on_a_row(synthetic):
    assert tables.lookup(synthetic, "gm_ms", 1.0) == pytest.approx(40.0)
    assert tables.lookup(synthetic, "vbe_v", 2.0) == pytest.approx(0.84)


def test_lookup_between_rows_is_linear_in_log_current(synthetic):
    # halfway in log between 1 and 2 mA is sqrt(2) mA
    ft = tables.lookup(synthetic, "ft_ghz", np.sqrt(2.0))
    assert ft == pytest.approx(150.0)
    values = tables.lookup(tables.read_table(synthetic), "gm_ms", [0.5, 2.0])
    assert values == pytest.approx([20.0, 80.0])


def test_lookup_outside_the_table_raises(synthetic):
    with pytest.raises(TableError):
        tables.lookup(synthetic, "gm_ms", 4.0)
    with pytest.raises(TableError):
        tables.lookup(synthetic, "gm_ms", 0.1)
    with pytest.raises(TableError):
        tables.lookup(synthetic, "beta", 1.0)


@pytest.mark.parametrize("lines", [
    ["# hand made", "ic_ma,vbe_v,gm_ms,ft_ghz", "0.5,0.80,20,50", "1.0,0.82,40,100"],
    [GENERATED_LINE, "ic_ma,gm_ms,vbe_v,ft_ghz", "0.5,20,0.80,50", "1.0,40,0.82,100"],
    [GENERATED_LINE, "ic_ma,vbe_v,gm_ms,ft_ghz", "0.5,0.80,20,50", "1.0,0.82,4"],
    [GENERATED_LINE, "ic_ma,vbe_v,gm_ms,ft_ghz", "0.5,0.80,20,50", "1.0,0.82,forty,100"],
    [GENERATED_LINE, "ic_ma,vbe_v,gm_ms,ft_ghz", "0.5,0.80,20,50"],
    [GENERATED_LINE, "ic_ma,vbe_v,gm_ms,ft_ghz", "1.0,0.82,40,100", "0.5,0.80,20,50"],
    [GENERATED_LINE, "ic_ma,vbe_v,gm_ms,ft_ghz", "0.5,0.80,20,nan", "1.0,0.82,40,100"],
    [GENERATED_LINE],
    [],
], ids=["not generated", "swapped columns", "truncated row", "garbled value",
        "one row", "falling current", "nan", "header only", "empty"])
def test_bad_table_raises(tmp_path, lines):
    path = write(tmp_path / "bad.csv", lines)
    with pytest.raises(TableError):
        tables.read_table(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(TableError):
        tables.lookup(tmp_path / "absent.csv", "gm_ms", 1.0)


def test_ft_of_a_single_pole_gain():
    beta, ft = 500.0, 300e9
    freq = np.geomspace(1e7, 2e12, 201)
    h21 = beta / (1 + 1j * freq * beta / ft)
    assert tables.ft_from_h21(freq, h21) == pytest.approx(ft, rel=0.01)
    # a gain that never falls to 10 gives no fT
    with pytest.raises(TableError):
        tables.ft_from_h21(freq[:20], h21[:20])
    # a flat gain is not a -20 dB/decade slope
    with pytest.raises(TableError):
        tables.ft_from_h21(freq, np.where(freq < 1e11, 50.0, 5.0))


def test_gm_of_an_exponential_sweep():
    thermal = 0.025
    vbe = np.arange(0.70, 0.90, 0.001)
    ic = 1e-16 * np.exp(vbe / thermal)
    gm = tables.gm_from_sweep(vbe, ic)
    assert gm[100] == pytest.approx(ic[100] / thermal, rel=1e-3)
    with pytest.raises(TableError):
        tables.gm_from_sweep(vbe[::-1], ic[::-1])


@pytest.mark.parametrize("corner", sorted(tables.CORNERS))
def test_committed_table_reads(corner):
    table = tables.read_table(TABLES / f"npn13g2_{corner}.csv")
    assert table["ic_ma"][0] == pytest.approx(0.05, rel=1e-3)
    assert table["ic_ma"][-1] == pytest.approx(4.0, rel=1e-3)
    peak = table["ic_ma"][np.argmax(table["ft_ghz"])]
    assert 1.0 < peak < 4.0
