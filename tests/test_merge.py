"""Tests of layout/merge.py: parallel fingers of Magic's netlist into one device each."""

import pytest

from layout.merge import MergeError, main, merge, number, parse, write

# Three PMOS fingers in a row, strips PVDD | OUT | PVDD | OUT, each 0.29 x 5 um (1.45 um2),
# perimeter 0.58 um shared and 5.58 um at an end: Magic puts each strip on one finger only and
# writes the middle finger the other way round. Two NMOS fingers sharing their OUT strip, one
# 4 um NMOS apart, capacitors.
FINGERS = """* NGSPICE file created from half_bridge.ext - technology: sky130A

.subckt half_bridge IN OUT PVDD PVSS
X0 OUT gp PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=0.58 as=1.45 ps=5.58 w=5 l=0.5
X1 PVDD gp OUT PVDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=0.58 as=0 ps=0 w=5 l=0.5
X2 OUT gp PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=5.58 as=0 ps=0 w=5 l=0.5
X3 OUT gn PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X4 PVSS gn OUT PVSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.5
X5 OUT gn PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
C0 gp PVDD 1.5f
C1 OUT PVSS 0.28552p $ **FLOATING
C2 gn IN 0
.ends
"""


def merged():
    head, devices, capacitors, _ = parse(FINGERS)
    return head, {key[:5] + (key[5],): (count, sums) for key, count, sums in merge(devices)}, capacitors


def test_counts():
    _, groups, _ = merged()
    assert groups[("OUT", "gp", "PVDD", "PVDD", "sky130_fd_pr__pfet_g5v0d10v5", 5.0)][0] == 3
    assert groups[("OUT", "gn", "PVSS", "PVSS", "sky130_fd_pr__nfet_g5v0d10v5", 5.0)][0] == 2
    assert groups[("OUT", "gn", "PVSS", "PVSS", "sky130_fd_pr__nfet_g5v0d10v5", 4.0)][0] == 1
    assert len(groups) == 3


def test_summed_areas_follow_the_terminals():
    _, groups, _ = merged()
    count, sums = groups[("OUT", "gp", "PVDD", "PVDD", "sky130_fd_pr__pfet_g5v0d10v5", 5.0)]
    # OUT: strips 1 and 3; PVDD: strips 0 and 2 (the reversed finger's ad)
    assert sums["ad"] == pytest.approx(2.9)
    assert sums["as"] == pytest.approx(2.9)
    assert sums["pd"] == pytest.approx(0.58 + 5.58)
    assert sums["ps"] == pytest.approx(5.58 + 0.58)


def test_written_areas_are_the_sum_over_the_count():
    head, devices, capacitors, _ = parse(FINGERS)
    text = write(head, merge(devices), capacitors)
    line = next(line for line in text.splitlines() if " gp PVDD PVDD " in line)
    words = dict(word.split("=") for word in line.split()[6:])
    assert int(words["m"]) == 3
    assert float(words["ad"]) * 3 == pytest.approx(2.9, rel=1e-5)
    assert float(words["pd"]) * 3 == pytest.approx(6.16, rel=1e-5)
    assert text.splitlines()[1] == ".subckt half_bridge IN OUT PVDD PVSS"


def test_every_capacitor_kept():
    head, devices, capacitors, _ = parse(FINGERS)
    text = write(head, merge(devices), capacitors)
    # in the order of their sorted nodes (upper case first), numbered anew
    assert [line for line in text.splitlines() if line.startswith("C")] == ["C0 gn IN 0", "C1 OUT PVSS 0.28552p", "C2 gp PVDD 1.5f"]


def test_number():
    assert number("0.28552p") == pytest.approx(2.8552e-13)
    assert number("1.5f") == pytest.approx(1.5e-15)
    assert number("10.58") == pytest.approx(10.58)
    with pytest.raises(MergeError):
        number("1.5x")


@pytest.mark.parametrize("bad", [
    FINGERS.replace("X1 PVDD gp OUT PVDD", "X1 PVDD gp"),           # a device cut short
    FINGERS.replace("C0 gp PVDD 1.5f", "C0 gp PVDD"),               # a capacitor without value
    FINGERS.replace("w=5 l=0.5\nX2", "w=five l=0.5\nX2"),           # a garbled size
    FINGERS.replace(".ends", ""),                                   # no .ends
    "* nothing\n.subckt half_bridge IN OUT PVDD PVSS\nC0 a b 1f\n.ends\n",  # no device
])
def test_garbled_input_fails(bad):
    with pytest.raises(MergeError):
        parse(bad)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main(["merge.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert stop.value.code != 0
    assert not (tmp_path / "out.spice").exists()


def test_main_writes_the_merge(tmp_path):
    source = tmp_path / "fingers.spice"
    source.write_text(FINGERS)
    main(["merge.py", str(source), str(tmp_path / "merged.spice")])
    text = (tmp_path / "merged.spice").read_text()
    assert text.count("\nX") == 3 and " m=3 " in text and " m=2 " in text


def test_resistor_is_kept_as_written():
    """The decoupling's damping resistor (two terminals) passes through unmerged; a line that is
    neither a device, a resistor nor a capacitor still fails."""
    text = FINGERS.replace(".ends", "X9 dec PVDD sky130_fd_pr__res_generic_po w=16 l=5\n.ends")
    head, devices, capacitors, resistors = parse(text)
    assert resistors == ["X9 dec PVDD sky130_fd_pr__res_generic_po w=16 l=5"]
    assert len(devices) == 6
    out = write(head, merge(devices), capacitors, resistors)
    assert "X9 dec PVDD sky130_fd_pr__res_generic_po w=16 l=5" in out
    with pytest.raises(MergeError):
        parse(FINGERS.replace(".ends", "X9 dec PVDD sky130_fd_pr__nowhere w=16\n.ends"))
