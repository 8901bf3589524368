"""Both devices at every length: lookups between lengths, the off branch, gds and pygmid."""

import pytest

from skilta import checks, kit, lookup, lut

from lut_slice import DEVICES, LENGTHS, LENGTHS_SLICE, LIMITS, lengths_table

VDS = 1.8


@pytest.fixture(scope="module", params=DEVICES)
def table(request):
    return lookup.Table.load(lengths_table(request.param))


@pytest.fixture(scope="module")
def nfet():
    return lookup.Table.load(lengths_table("nfet_g5v0d10v5"))


@pytest.mark.parametrize("length", [1.5, 3.0])
def test_lookup_between_lengths_is_refused(table, length):
    message = rf"L = {length} um is not one of the lengths .* \(1, 2, 4 um\)"
    with pytest.raises(ValueError, match=message):
        table.at("ID_W", length, 0.9, VDS)
    with pytest.raises(ValueError, match=message):
        table.size(15.0, 1e-6, length, VDS)


@pytest.mark.parametrize("gm_id", [21.0, 25.0])
def test_nfet_gm_id_that_only_the_off_device_reaches_is_refused(nfet, gm_id):
    curve = nfet.at("GM_ID", 4.0, nfet.axes[1], VDS)
    assert curve.max() > gm_id, "the off branch no longer reaches this gm/ID"
    with pytest.raises(ValueError, match="above the conducting branch .* whose peak is"):
        nfet.vgs_for_gm_id(gm_id, 4.0, VDS)
    with pytest.raises(ValueError, match="above the conducting branch"):
        nfet.size(gm_id, 1e-6, 4.0, VDS)


@pytest.mark.parametrize("gm_id", [8.0, 15.0, 18.0])
@pytest.mark.parametrize("length", LENGTHS)
def test_pygmid_reads_by_gm_id_as_the_table_does(table, length, gm_id):
    from pygmid import Lookup

    other = Lookup(str(LENGTHS_SLICE / f"{table.device}_tt.pkl"))
    vgs = table.vgs_for_gm_id(gm_id, length, VDS)
    for name in ("ID_W", "GM_GDS"):
        ours = table.at(name, length, vgs, VDS)
        theirs = float(other.look_up(name, GM_ID=gm_id, L=length, VDS=VDS, VSB=0.0))
        label = f"{table.device} L={length:g} gm/ID={gm_id:g} {name}, pygmid as the table, skilta as the reference"
        comparison = checks.Comparison(label, theirs, ours, checks.OPERATING_POINT)
        print(comparison)
        assert comparison.ok


def test_nfet_gds_holds_the_current_to_the_bulk(nfet, tmp_path):
    # At 3.3 V the drain's current to the bulk more than doubles the channel's own conductance at L = 4 um
    library = kit.library()
    corner = kit.corners(LIMITS, ["tt"])[0]
    bias = (4.0, 1.0, 3.3, 0.0)
    reference = lut.point(kit.device("nfet_g5v0d10v5", library), corner, *bias, library, tmp_path)
    (comparison,) = checks.compare(nfet, *bias, reference, ["GDS"], checks.OPERATING_POINT)
    print(comparison)
    assert comparison.ok
    print(f"the channel's own gds {reference['GDS_CHANNEL']:.4g} S, the drain terminal's {reference['GDS']:.4g} S")
    assert reference["GDS"] > 2 * reference["GDS_CHANNEL"]
