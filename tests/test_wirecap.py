"""Wiring capacitance tests."""
from pathlib import Path

import pytest

from oxflo import cli
from oxflo.sim import wirecap as W

CASES = Path(__file__).resolve().parent / "cases" / "wirecap"
THREE = CASES / "three.spice"
FAULTS = CASES / "faults.spice"


def test_totals_and_neighbours():
    subckt = W.read_subckt(THREE, "three")
    assert subckt.ports == ["A", "B", "Y", "VGND"]
    assert len(subckt.capacitors) == 6
    expected = {"A": (5.5, 3, [("Y", 3.0), ("B", 2.5)]),
                "B": (4.25, 4, [("A", 2.5), ("Y", 1.5), ("VGND", 0.25)]),
                "Y": (5.5, 3, [("A", 3.0), ("B", 1.5), ("0", 1.0)]),
                "VGND": (0.25, 1, [("B", 0.25)])}
    for net, (total, count, neighbours) in expected.items():
        wiring = W.net_wiring(subckt, net)
        print(f"three {net}: {wiring.femtofarads:.3f} fF from {wiring.capacitors} C lines")
        assert wiring.femtofarads == pytest.approx(total)
        assert wiring.capacitors == count
        assert [node for node, _ in wiring.neighbours] == [node for node, _ in neighbours]
        assert [ff for _, ff in wiring.neighbours] == pytest.approx([ff for _, ff in neighbours])


def test_either_node_order_counts_the_same():
    plain = W.read_subckt(THREE, "three")
    swapped = W.read_subckt(CASES / "three_swapped.spice", "three")
    for net in ("A", "B", "Y", "VGND"):
        assert W.net_wiring(swapped, net) == W.net_wiring(plain, net)


@pytest.mark.parametrize("cell,message", [
    ("short_line", "line 4: 'C2 A B': a C line must be name, node, node, value"),
    ("long_line", "line 8: .* a C line must be name, node, node, value"),
    ("continued", "line 12: 'C1 A B 2f m=2': a C line must be"),
    ("bad_value", "'2q-15' is not a SPICE number"),
    ("zero", "line 21: 'C1 A B 0': the value must be above zero"),
    ("negative", "line 25: 'C1 A B -1f': the value must be above zero"),
    ("self", "line 30: 'C2 A A 1f': both ends on A"),
    ("other_device", "only X, M and C lines are read"),
    ("one_name", "node a and node A are one name to ngspice"),
    ("twice", "more than one .subckt twice"),
    ("no_ends", "no .ends after .subckt no_ends"),
    ("absent", "no .subckt absent"),
])
def test_faulty_netlist_fails(cell, message):
    with pytest.raises(W.NetlistError, match=message) as e:
        W.read_subckt(FAULTS, cell)
    print(f"{cell}: {e.value}")
    assert isinstance(e.value, ValueError)
    assert str(e.value).startswith(f"{FAULTS}: cell {cell}: ")


def test_missing_file_fails():
    path = CASES / "absent.spice"
    with pytest.raises(W.NetlistError, match="cannot read the file") as e:
        W.read_subckt(path, "three")
    assert str(e.value).startswith(f"{path}: cell three: ")


def test_unknown_net_fails():
    subckt = W.read_subckt(THREE, "three")
    for call in (W.net_wiring, W.charge_deck):
        with pytest.raises(W.NetlistError, match="Z is neither a port nor a node") as e:
            call(subckt, "Z")
        assert str(e.value).startswith(f"{THREE}: cell three: ")
    with pytest.raises(W.NetlistError, match="0 is ground"):
        W.net_wiring(subckt, "0")


def test_charge_deck_holds_every_other_node():
    deck = W.charge_deck(W.read_subckt(THREE, "three"), "A").splitlines()
    assert [line for line in deck if line.startswith("V")] == [
        "Vhold1 B 0 0", "Vhold2 VGND 0 0", "Vhold3 Y 0 0", "Vnet A 0 PWL(0 0 1n 1.8)"]
    assert sum(line.startswith("C") for line in deck) == 6
    assert not [line for line in deck if line.startswith("X")]


@pytest.mark.parametrize("net", ["A", "Y"])
def test_charge_agrees_with_the_sum(tmp_path, net):
    subckt = W.read_subckt(THREE, "three")
    wiring = W.net_wiring(subckt, net)
    by_charge = W.wiring_by_charge(subckt, net, tmp_path / net)
    difference = W.compare(wiring.femtofarads, by_charge)
    print(f"three {net}: {wiring.femtofarads:.4f} fF summed, {by_charge:.4f} fF by charge, "
          f"{difference:+.5f} %")
    assert by_charge == pytest.approx(wiring.femtofarads, rel=1e-4)


def test_tolerance():
    limit = W.TOLERANCE / 100
    assert W.compare(1.0, 1 + 0.99 * limit) == pytest.approx(99 * limit)
    assert W.compare(1.0, 1 - 0.99 * limit) == pytest.approx(-99 * limit)
    for by_charge in (1 + 1.01 * limit, 1 - 1.01 * limit, 2.0, 0.5, 0.0):
        with pytest.raises(W.Mismatch, match="over the"):
            W.compare(1.0, by_charge)
    with pytest.raises(W.Mismatch, match="nothing to compare"):
        W.compare(0.0, 0.0)


def test_new_run_dir(tmp_path):
    first = W.new_run_dir(tmp_path, "three", "A")
    assert first == tmp_path / "three_A_1"
    first.mkdir()
    assert W.new_run_dir(tmp_path, "three", "A") == tmp_path / "three_A_2"


def test_command_writes_the_report(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cli, "clean_commit", lambda: "abc1234")
    report = tmp_path / "wiring.md"
    assert cli.main(["wirecap", "--net", "A", f"three={THREE}", "--report", str(report),
                     "--runs", str(tmp_path / "runs")]) == 0
    print(capsys.readouterr().out)
    lines = report.read_text().splitlines()
    assert lines[0].startswith("# A wiring capacitance (generated by `make clock-wiring`")
    assert "commit abc1234," in lines[0]
    row = [line for line in lines if line.startswith("| three |")]
    assert len(row) == 1
    assert f"| {THREE} | 3 | 5.500 | 5.500 |" in row[0]
    assert row[0].endswith("| Y 3.000, B 2.500 |")
    assert (tmp_path / "runs" / "three_A_1" / "ngspice.out").is_file()


@pytest.mark.parametrize("args,message", [
    (["--net", "Z", f"three={THREE}"], "Z is neither a port nor a node"),
    (["--net", "A", str(THREE)], "is not CELL=NETLIST"),
    (["--net", "A", f"absent={THREE}"], "no .subckt absent"),
])
def test_command_fails_without_a_report(tmp_path, capsys, args, message):
    report = tmp_path / "wiring.md"
    assert cli.main(["wirecap", *args, "--report", str(report),
                     "--runs", str(tmp_path / "runs")]) == 1
    assert message in capsys.readouterr().err
    assert not report.exists()


def test_command_fails_when_the_figures_differ(tmp_path, capsys, monkeypatch):
    # halve the charge figure, as a dropped half of the capacitors would
    monkeypatch.setattr(W, "wiring_by_charge", lambda subckt, net, run: 2.75)
    report = tmp_path / "wiring.md"
    assert cli.main(["wirecap", "--net", "A", f"three={THREE}", "--report", str(report),
                     "--runs", str(tmp_path / "runs")]) == 1
    err = capsys.readouterr().err
    assert "three A: 5.500 fF from the C lines and 2.750 fF by charge differ by -50.000 %" in err
    assert not report.exists()


def test_command_refuses_an_unclean_tree(tmp_path, capsys, monkeypatch):
    def dirty():
        raise cli.ReportError("the tree has uncommitted changes at abc1234")

    monkeypatch.setattr(cli, "clean_commit", dirty)
    report = tmp_path / "wiring.md"
    assert cli.main(["wirecap", "--net", "A", f"three={THREE}", "--report", str(report),
                     "--runs", str(tmp_path / "runs")]) == 1
    assert "uncommitted changes" in capsys.readouterr().err
    assert not report.exists()
