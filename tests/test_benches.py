import re
from pathlib import Path

import pytest

BENCHES = sorted(Path(__file__).parents[1].joinpath("benches").glob("*.sp"))


@pytest.mark.parametrize("deck", BENCHES, ids=lambda path: path.name)
def test_deck_turns_off_the_transient_operating_point(deck):
    """A failed operating point must void the run, so no deck may fall back on ngspice's transient one."""
    control = re.search(r"(?ms)^\.control\b(.*?)^\.endc\b", deck.read_text())
    assert control, f"{deck.name} has no .control section"
    lines = [line.split() for line in control[1].splitlines() if line.strip() and not line.lstrip().startswith("*")]
    assert lines[0][0] == "optran" and lines[0][2:5] == ["1", "1", "0"], (
        f"{deck.name} must open its .control with optran N 1 1 0 ...: gmin and source stepping on, the transient off"
    )
    assert lines[0][1] in ("0", "1"), f"{deck.name}: the direct Newton attempt is switched by 0 or 1"
