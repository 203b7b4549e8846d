# ----------------------------------------------------------------------------
# test_bank_shields.py  shield tracks beside the trim bank's plate nets
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))

import den_cell  # noqa: E402

SHIELD = den_cell.SHIELD
GUARDED = {"n0", "n1"}


def row_with(kind, side, nets):
    """A row whose terminals face one side, in this order."""
    row = den_cell.Row(kind)
    row.bottom, row.top = -5.2, 6.0
    for index, net in enumerate(nets):
        row.terminals.append(den_cell.Terminal(net, float(index), 0.0, side, "Metal4"))
    return row


def test_shielded_nets_take_the_far_tracks_between_shields():
    order = den_cell.channel_order(row_with("cmim", "down", ["n0", "top", "n1", "other"]), "down", GUARDED)
    assert order == [SHIELD, "n0", SHIELD, "n1", SHIELD, "top", "other"]


def test_channel_without_shielded_nets_unchanged():
    row = row_with("cmim", "down", ["top", "other"])
    assert den_cell.channel_order(row, "down", GUARDED) == ["top", "other"]
    assert den_cell.channel_order(row, "up", GUARDED) == []


@pytest.mark.parametrize("side", ["down", "up"])
def test_every_shielded_track_lies_between_two_shields(side):
    rows = [row_with("cmim", "down", ["top"]), row_with("nmosHV", side, ["b", "n1", "x", "n0"])]
    channels = den_cell.stack(rows, GUARDED)
    channel = next(c for c in channels if c["row"] is rows[1] and c["side"] == side)
    slots = sorted([(y, SHIELD) for y, _ in channel["shields"]] + [(y, net) for net, (y, _) in channel["tracks"].items()])
    names = [name for _, name in slots]
    assert names.count(SHIELD) == 3
    for index, name in enumerate(names):
        if name in GUARDED:
            assert names[index - 1] == SHIELD and names[index + 1] == SHIELD, names
    pitch = den_cell.TRACK_WIDTH + den_cell.TRACK_SPACE
    gaps = {round(high - low, 6) for (low, _), (high, _) in zip(slots, slots[1:])}
    assert gaps == {round(pitch, 6)}
    # The shielded tracks lie farthest from their row.
    far = names[-1] if side == "up" else names[0]
    assert far == SHIELD and set(names[-5:] if side == "up" else names[:5]) == GUARDED | {SHIELD}
