import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import pair_balance  # noqa: E402

BLOCK = (ROOT / "tests" / "cases" / "pair_balance_block.spice").read_text()
REQUIRED = [("inp", "inn"), ("outp", "outn")]


def measure(text, required=REQUIRED):
    totals = pair_balance.net_capacitance(text.splitlines(True), "block")
    return totals, pair_balance.report(totals, pair_balance.pairs(totals, required))


def test_known_totals_and_mismatches():
    totals, (lines, worst) = measure(BLOCK)
    assert totals["inp"] == pytest.approx(11e-15)
    assert totals["inn"] == pytest.approx(10.9e-15)
    assert totals["outn"] == pytest.approx(22e-15)
    assert "mismatch_inp_inn_pct = 0.913" in lines
    assert "mismatch_outp_outn_pct = 9.524" in lines
    assert "mismatch_clock_p_clock_n_pct = 0.000" in lines
    assert worst == (("outp", "outn"), pytest.approx(9.5238, abs=1e-3))
    assert lines[-1] == "worst_pct = 9.524"


@pytest.mark.parametrize("larger", ["outp", "outn"])
def test_worst_pair_either_way_round(larger):
    text = BLOCK.replace("Cw3 outp vss 20f", "Cw3 outp vss 18.5f").replace("Cw4 outn vss 18.5e-15", "Cw4 outn vss 17f")
    if larger == "outp":
        text = text.replace("Cw5 outn vdd 3.5f", "Cw5 outp vdd 3.5f")
    totals, (_, worst) = measure(text)
    smaller = "outn" if larger == "outp" else "outp"
    assert totals[larger] > totals[smaller]
    assert worst[0] == ("outp", "outn")
    assert worst[1] == pytest.approx(200 * abs(totals["outp"] - totals["outn"]) / (totals["outp"] + totals["outn"]))


@pytest.mark.parametrize("worse", ["inp", "outp"])
def test_worst_of_two_pairs_in_both_orders(worse):
    text = BLOCK
    if worse == "inp":
        text = text.replace("Cw0 inp vss 10f", "Cw0 inp vss 14f")
    _, (_, worst) = measure(text)
    assert worst[0][0] == worse


@pytest.mark.parametrize("garbled", [
    ("Cw1 inp inn 1e-15", "Cw1 inp inn"),
    ("Cw1 inp inn 1e-15", "Cw1 inp inn one"),
    ("Cw1 inp inn 1e-15", "Cw1 inp inn -1e-15"),
    ("Cw1 inp inn 1e-15", "Cw1 inp inn 1e-15 m=2"),
    ("Cw1 inp inn 1e-15", "V1 inp inn 1"),
    ("Cw1 inp inn 1e-15", "Cw1 inp inn\n+ 1e-15"),
    (".ends block", ""),
    (".subckt block", ".subckt other"),
    ("Cw0 inp vss 10f\nCw1 inp inn 1e-15\n", ""),
])
def test_garbled_netlists_fail(garbled):
    with pytest.raises(pair_balance.BalanceError):
        measure(BLOCK.replace(*garbled))


def test_pairs_named_with_a_bit_are_found():
    text = BLOCK.replace("Cw8 tail vss 2f", "Cw8 tail vss 2f\nCw9 source_p1 vss 4f\nCw10 source_n1 vss 5f\n"
                         "Cw11 array_a1 vss 3f\nCw12 array_b1 vss 3f")
    _, (lines, worst) = measure(text)
    assert "mismatch_source_p1_source_n1_pct = 22.222" in lines
    assert "mismatch_array_a1_array_b1_pct = 0.000" in lines
    assert worst[0] == ("source_p1", "source_n1")


def test_a_missing_pair_fails():
    with pytest.raises(pair_balance.BalanceError):
        measure(BLOCK, REQUIRED + [("sump", "sumn")])


def test_command_line(tmp_path):
    script = str(ROOT / "layout" / "pair_balance.py")
    netlist = tmp_path / "block.spice"
    netlist.write_text(BLOCK.replace("block", "equaliser"))
    done = subprocess.run([sys.executable, script, "equaliser", "--netlist", str(netlist)], capture_output=True, text=True)
    assert done.returncode != 0 and "no capacitance on sump" in done.stderr
    missing = subprocess.run([sys.executable, script, "equaliser", "--netlist", str(tmp_path / "none.spice")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    unset = subprocess.run([sys.executable, script, "equaliser"], capture_output=True, text=True, env={"PATH": ""})
    assert unset.returncode != 0
