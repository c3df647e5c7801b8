import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "spice/ronsel_core.spice"
SLEEP_PARTS = ("xstop", "xawake", "xsleep")


def joined_lines(text):
    """SPICE lines with their '+' continuations joined, comments dropped."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuit(name):
    lines = joined_lines(CORE.read_text())
    start = next(index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt {name}\b", line))
    end = next(index for index, line in enumerate(lines) if index > start and line.lower().startswith(".ends"))
    return lines[start].split()[2:], lines[start + 1:end]


def core_instances():
    for path in sorted((ROOT / "benches").rglob("*")):
        if path.suffix not in (".sp", ".spice"):
            continue
        for line in joined_lines(path.read_text()):
            words = line.split()
            if words and words[0].lower().startswith("x") and words[-1] == "ronsel_core":
                yield path.relative_to(ROOT), words[1:-1]


def test_sleep_follows_osc_en():
    ports, _ = subcircuit("ronsel_core")
    assert ports[-5:] == ["osc_en", "sleep", "osc_clk", "outp", "outn"]


def test_every_core_instance_has_every_port():
    ports, _ = subcircuit("ronsel_core")
    instances = list(core_instances())
    assert len(instances) >= 4
    for path, nodes in instances:
        assert len(nodes) == len(ports), path


def test_only_the_sleep_decks_drive_sleep():
    ports, _ = subcircuit("ronsel_core")
    position = ports.index("sleep")
    for path, nodes in core_instances():
        expected = "sleep" if path.name == "sleep_harness.spice" else "0"
        assert nodes[position] == expected, path


def test_sleep_parts_come_after_every_other_device():
    """New parts at the end keep the mismatch draws of every device before them."""
    _, body = subcircuit("ronsel_core")
    names = [line.split()[0].lower() for line in body if line[0].lower() in "xmrcv"]
    assert names[-len(SLEEP_PARTS):] == list(SLEEP_PARTS)


@pytest.mark.parametrize("node", ["vbp", "vbc"])
def test_pull_ups_hold_the_bias_nodes_in_sleep(node):
    ports, body = subcircuit("ronsel_bias_sleep")
    devices = [line.split() for line in body]
    pull_ups = [words for words in devices if words[1] == node and words[3] == "vdd" and "pfet" in words[5]]
    assert len(pull_ups) == 1
    assert pull_ups[0][2] == "awake"
