import numpy as np
import pytest

from tables import lookup

LENGTHS = [0.15, 0.5]


def write_table(path):
    """A square-law device: gm/ID = 2 / (VGS - 0.5), ID/W = k (VGS - 0.5)^2 with k doubling at the short length."""
    lines = ["l_um,vgs,id_per_w,gm_id,gm_gds,ft_ghz,vth"]
    for length in LENGTHS:
        scale = 0.15 / length
        for vgs in np.arange(0.55, 1.81, 0.01):
            overdrive = vgs - 0.5
            lines.append(f"{length},{vgs:.3f},{100e-6 * scale * overdrive ** 2:.6g},{2 / overdrive:.6g},"
                         f"{50 / scale:.6g},{30 * scale * overdrive:.6g},0.5")
    path.write_text("\n".join(lines) + "\n")
    return path.parent


@pytest.fixture
def folder(tmp_path):
    lookup.load.cache_clear()
    return write_table(tmp_path / "nfet_01v8.csv")


def test_interpolated_point(folder):
    point = lookup.lookup("nfet_01v8", 0.15, 10.0, folder)
    assert point["vgs"] == pytest.approx(0.7, abs=2e-3)
    assert point["id_per_w"] == pytest.approx(100e-6 * 0.2 ** 2, rel=0.03)
    assert point["ft_ghz"] == pytest.approx(30 * 0.2, rel=0.02)


def test_current_density_falls_as_gm_id_rises(folder):
    densities = [lookup.lookup("nfet_01v8", 0.5, target, folder)["id_per_w"] for target in (4, 8, 12, 16)]
    assert all(later < earlier for earlier, later in zip(densities, densities[1:]))


def test_longer_device_has_lower_density_and_higher_gain(folder):
    short, long = (lookup.lookup("nfet_01v8", length, 8, folder) for length in (0.15, 0.5))
    assert short["id_per_w"] == pytest.approx(long["id_per_w"] * 0.5 / 0.15, rel=0.02)
    assert long["gm_gds"] > short["gm_gds"]


def test_length_between_rows_is_interpolated(folder):
    middle = lookup.lookup("nfet_01v8", 0.325, 8, folder)
    assert middle["gm_gds"] == pytest.approx((50 + 50 * 0.5 / 0.15) / 2, rel=1e-4)


def test_gm_id_outside_the_branch_raises(folder):
    with pytest.raises(lookup.TableError):
        lookup.lookup("nfet_01v8", 0.15, 60, folder)


def test_length_outside_the_table_raises(folder):
    with pytest.raises(lookup.TableError):
        lookup.lookup("nfet_01v8", 2.0, 8, folder)


def test_missing_file_raises(tmp_path):
    lookup.load.cache_clear()
    with pytest.raises(lookup.TableError):
        lookup.lookup("nfet_01v8", 0.15, 8, tmp_path)


def test_garbled_file_raises(tmp_path):
    lookup.load.cache_clear()
    (tmp_path / "nfet_01v8.csv").write_text("l_um,vgs\n0.15,abc\n")
    with pytest.raises(lookup.TableError):
        lookup.lookup("nfet_01v8", 0.15, 8, tmp_path)


def test_branch_stops_at_the_first_maximum():
    gm_id = np.array([25, 14, 15, 12, 8, 4])
    rows = np.column_stack([np.arange(6), np.ones(6), gm_id, np.ones(6), np.ones(6), np.ones(6)])
    assert list(lookup.branch(rows)[:, 2]) == [15, 12, 8, 4]
