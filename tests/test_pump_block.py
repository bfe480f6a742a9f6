from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GATE = ("xclock_bar_p", "xclock_bar_n", "xclock_p", "xclock_n", "xpass_n", "xpass_p",
        "xstored_bar_p", "xstored_bar_n", "xkeep_p1", "xkeep_p2", "xkeep_n2", "xkeep_n1",
        "xgate_p1", "xgate_p2", "xgate_n1", "xgate_n2", "xpclk_p", "xpclk_n")


def devices(path, names, ground):
    """Each named device line, its comments dropped and its ground named 0."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0] in names:
            found[words[0]] = ["0" if word == ground else word for word in words]
    return found


def test_pump_block_gate_is_the_comparators():
    # The pump benches carry a copy of the comparator's clock input, held
    # decision and gated clock, with the start-up gate's decision as the
    # bench's enable. A changed device in the comparator must reach the copy.
    comparator = devices(ROOT / "ip" / "tsk_comparator.sp", GATE, "vss")
    copy = devices(ROOT / "benches" / "pump_block.inc", GATE, "vss")
    assert sorted(comparator) == sorted(GATE)
    assert copy == comparator
