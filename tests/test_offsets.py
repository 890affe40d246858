# ----------------------------------------------------------------------
# test_offsets.py  site offsets of the cells under the straps
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from oxadderdeck.block.offsets import OffsetError, missing_offsets, strap_pitch

ROOT  = Path(__file__).resolve().parents[1]
SITE  = 480
STRAP = 5 * SITE


def full(sites=5, origin=1000, phase=100):
    return [(origin + phase + k * SITE + 10 * SITE * (k // sites), "MY" if mirrored else "R0")
            for mirrored in (False, True) for k in range(sites)]


def test_every_offset_in_both_mirror_images_passes():
    assert missing_offsets(full(), [1000, 1000 + STRAP, 1000 + 2 * STRAP], SITE) == (5, [])


def test_one_offset_short_fails_and_is_named():
    cells = [cell for cell in full() if cell != (1000 + 100 + 3 * SITE, "MY")]
    assert missing_offsets(cells, [1000, 1000 + STRAP], SITE) == (5, [(3, True)])


def test_mirrored_in_y_counts_as_unmirrored():
    cells = [(x, {"R0": "MX", "MY": "R180"}[orient]) for x, orient in full()]
    assert missing_offsets(cells, [1000, 1000 + STRAP], SITE) == (5, [])


@pytest.mark.parametrize("centres", [[1000, 1000 + STRAP, 1000 + 3 * STRAP],
                                     [1000 + 3 * STRAP, 1000 + STRAP, 1000]])
def test_unequal_strap_pitch_fails_in_either_order(centres):
    with pytest.raises(OffsetError, match="unequal pitches"):
        strap_pitch(centres, SITE)


def test_pitch_off_the_site_grid_fails():
    with pytest.raises(OffsetError, match="no whole number of sites"):
        strap_pitch([0, STRAP + 1], SITE)


def test_one_strap_or_no_cell_fails():
    with pytest.raises(OffsetError, match="at least two"):
        missing_offsets(full(), [1000], SITE)
    with pytest.raises(OffsetError, match="no double-height cell"):
        missing_offsets([], [1000, 1000 + STRAP], SITE)


def test_cell_off_the_site_grid_fails():
    with pytest.raises(OffsetError, match="phases"):
        missing_offsets(full() + [(1000 + 7, "R0")], [1000, 1000 + STRAP], SITE)


def test_block_netlist_is_its_generator_output():
    spec = importlib.util.spec_from_file_location("make_top", ROOT / "block" / "make_top.py")
    make_top = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_top)
    assert (ROOT / "block" / "top.v").read_text() == make_top.netlist()
