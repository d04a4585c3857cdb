import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_parallel  # noqa: E402

NETLIST = """* test netlist
.subckt pair inp outp vdd vss
X0 outp inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.4 pd=10.3 as=2.8 ps=20.6 w=10 l=0.5
X1 tail inp outp vss sky130_fd_pr__nfet_01v8_lvt ad=3.0 pd=21.0 as=1.6 ps=10.7 w=10 l=0.5
X2 outp inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.3 as=1.4 ps=10.3 w=5 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.1 pd=8.6 as=9.0 ps=40.0 w=4 l=0.5
X4 vdd outp vss sky130_fd_pr__res_high_po w=4 l=32.4
X5 outp vdd vss sky130_fd_pr__res_high_po w=4 l=32.4
X6 vss vss vss sky130_fd_pr__res_high_po w=4 l=32.4
X7 inp tail sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X8 vss inp sky130_fd_pr__diode_pw2nd_05v5 area=0.2 perim=1.8
C0 outp vss 1.5e-15
.ends pair
"""

SCHEMATIC = """.subckt pair inp outp vdd vss
xinput outp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=2 mult=2
xsmall outp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
xload vdd outp vss sky130_fd_pr__res_high_po w=4 l=32.4 m=2 mult=2
xcap inp tail sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xtie vss inp sky130_fd_pr__diode_pw2nd_05v5 area=0.2 perim=1.8
.ends pair
"""


def instances(lines):
    return {line.split()[0]: line for line in lines if line[:1] in "Xx"}


def parameters(line):
    return dict(field.split("=") for field in line.split() if "=" in field)


def merged_netlist(netlist=NETLIST, schematic=SCHEMATIC):
    devices = merge_parallel.schematic_devices(schematic.splitlines(True))
    return merge_parallel.merge(netlist.splitlines(True), devices)


def test_fingers_merge_in_the_schematic_order_with_their_junctions():
    merged = instances(merged_netlist())
    assert merged["xinput"].split()[1:5] == ["outp", "inp", "tail", "vss"]

    # X1 is X0 turned round: its 3.0 um2 drain sits on tail, so it adds to the source.
    values = parameters(merged["xinput"])
    assert float(values["ad"]) == pytest.approx(1.5)
    assert float(values["as"]) == pytest.approx(2.9)
    assert float(values["pd"]) == pytest.approx(10.5)
    assert float(values["ps"]) == pytest.approx(20.8)
    assert values["m"] == values["mult"] == "2"
    assert (values["w"], values["l"]) == ("10", "0.5")
    assert "m" not in parameters(merged["xsmall"])


@pytest.mark.parametrize("drain, source", [("outp", "tail"), ("tail", "outp")])
def test_the_schematic_sets_drain_and_source_both_ways(drain, source):
    schematic = SCHEMATIC.replace("xinput outp inp tail", f"xinput {drain} inp {source}")
    values = instances(merged_netlist(schematic=schematic))["xinput"]
    assert values.split()[1:4] == [drain, "inp", source]
    expected = (1.5, 2.9) if drain == "outp" else (2.9, 1.5)
    assert (float(parameters(values)["ad"]), float(parameters(values)["as"])) == pytest.approx(expected)


def test_resistors_keep_their_segments():
    merged = instances(merged_netlist())
    assert merged["X4"] == "X4 vdd outp vss sky130_fd_pr__res_high_po w=4 l=32.4"
    assert merged["X5"] == "X5 outp vdd vss sky130_fd_pr__res_high_po w=4 l=32.4"
    assert not any("res_high_po" in line and "m=" in line for line in merged.values())


def test_dummies_drop_and_other_devices_pass_through():
    merged = merged_netlist()
    found = instances(merged)
    assert set(found) == {"xinput", "xsmall", "X4", "X5", "X7", "X8"}
    assert found["X7"] == "X7 inp tail sky130_fd_pr__cap_mim_m3_1 l=16 w=16"
    assert found["X8"] == "X8 vss inp sky130_fd_pr__diode_pw2nd_05v5 area=0.2 perim=1.8"
    assert "C0 outp vss 1.5e-15" in merged
    assert merged[0] == "* test netlist"
    assert merged[-1] == ".ends pair"


def test_a_device_missing_from_the_schematic_keeps_its_own_name_and_order():
    schematic = SCHEMATIC.replace("xsmall outp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5\n", "")
    found = instances(merged_netlist(schematic=schematic))
    assert found["X2"].split()[1:4] == ["outp", "inp", "tail"]


def test_parallel_schematic_devices_keep_their_counts_and_names():
    decap = "".join(f"X{9 + n} vss vdd vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=3\n" for n in range(5))
    schematic = SCHEMATIC.replace(".ends pair", "xdecap_a vss vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=3 m=2 mult=2\n"
                                  "xdecap_b vss vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=3 m=3 mult=3\n.ends pair")
    found = instances(merged_netlist(netlist=NETLIST.replace(".ends pair", decap + ".ends pair"), schematic=schematic))
    assert parameters(found["xdecap_a"])["m"] == "2"
    assert parameters(found["xdecap_b"])["m"] == "3"


def test_multiplied_fingers_add_their_counts():
    text = NETLIST.replace("ps=10.7 w=10 l=0.5", "ps=10.7 w=10 l=0.5 m=3 mult=3")
    values = parameters(instances(merged_netlist(netlist=text))["xinput"])
    assert values["m"] == values["mult"] == "4"
    assert float(values["ad"]) == pytest.approx((1.4 + 3 * 1.6) / 4)


@pytest.mark.parametrize("broken", [
    "X9 outp inp tail sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1",
    "X9 outp inp tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 ps=1 w=1 l=1",
    "X9 outp inp tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l",
    "X9 outp inp tail vss sky130_fd_pr__nfet_01v8 ad=one pd=1 as=1 ps=1 w=1 l=1",
    "X9 outp inp tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1 m=2 mult=3",
    "X9 outp inp tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 l=1",
])
def test_garbled_instances_fail(broken):
    with pytest.raises(merge_parallel.NetlistError):
        merged_netlist(netlist=NETLIST.replace(".ends pair", broken + "\n.ends pair"))


def test_unterminated_subcircuit_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merged_netlist(netlist=NETLIST.replace(".ends pair\n", ""))


def test_schematic_transistor_without_sizes_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.schematic_devices(["xinput tail inp outp vss sky130_fd_pr__nfet_01v8_lvt m=2\n"])


def test_small_coupling_moves_to_ground_and_is_counted():
    lines = [".subckt cell a b vdd vss", "C0 a b 0.4e-15", "C1 a b 2e-15", "C2 a vdd 0.2e-15", "C3 b c 0.5f", ".ends cell"]
    lumped, count, total = merge_parallel.lump(lines, 1e-15, "vss", {"vdd", "vss"})
    assert (count, total) == (2, pytest.approx(0.9e-15))
    assert "C1 a b 2e-15" in lumped and "C2 a vdd 0.2e-15" in lumped
    assert not any(line.startswith(("C0", "C3")) for line in lumped)
    grounded = {line.split()[1]: float(line.split()[3]) for line in lumped if line.startswith("Clumped")}
    assert grounded == pytest.approx({"a": 0.4e-15, "b": 0.9e-15, "c": 0.5e-15})
    assert all(line.split()[2] == "vss" for line in lumped if line.startswith("Clumped"))
    assert lumped[-1] == ".ends cell"


def run_script(tmp_path, *extra):
    script = str(ROOT / "layout" / "merge_parallel.py")
    return subprocess.run([sys.executable, script, *map(str, extra)], capture_output=True, text=True, cwd=tmp_path)


def test_command_line(tmp_path):
    source, schematic, merged = tmp_path / "extracted.spice", tmp_path / "schematic.spice", tmp_path / "merged.spice"
    source.write_text(NETLIST.replace("C0 outp vss 1.5e-15", "C0 outp vss 1.5e-15\nC1 outp inp 1.5e-15"))
    schematic.write_text(SCHEMATIC)
    done = run_script(tmp_path, source, merged, "--schematic", schematic, "--lump-below", "2e-15")
    assert done.returncode == 0, done.stderr
    assert "1 coupling capacitors" in done.stdout and "1.5 fF in all" in done.stdout
    assert merged.read_text().startswith("* generated by layout/merge_parallel.py")

    assert run_script(tmp_path, tmp_path / "none.spice", merged, "--schematic", schematic).returncode != 0
    assert run_script(tmp_path, source, merged, "--schematic", tmp_path / "none.spice").returncode != 0
    assert run_script(tmp_path, source, merged).returncode != 0
    source.write_text("* nothing here\n")
    assert run_script(tmp_path, source, merged, "--schematic", schematic).returncode != 0


# EXTRACTED EQUALISER IN NGSPICE
# The lane's merged netlist against Magic's own, in ngspice's default mode, where an m on a
# res_high_po scales its end capacitance wrongly. Both come from make extracted.
KIT_FILES = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             "corners/tt.spice", "corners/tt/specialized_cells.spice",
             "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
PROBE = "@m.xequaliser.xforward_p.msky130_fd_pr__nfet_01v8_lvt[vds]"


def equaliser_run(tmp_path, netlist, probe):
    combined = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    deck = ["equaliser at code 15, merged against raw extraction",
            ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    deck += [f".include {combined / name}" for name in KIT_FILES]
    deck += [f".include {netlist}", f".include {ROOT / 'cells' / 'bias.spice'}",
             f".include {ROOT / 'cells' / 'termination.spice'}",
             "vdd vdd 0 1.8", "iref vdd iref 50u", "xbias iref vbn vcm vdd 0 bias",
             "vsource_p source_p 0 dc 0 ac 0.5", "vsource_n source_n 0 dc 0 ac -0.5",
             "rsource_p source_p board_p 50", "rsource_n source_n board_n 50",
             "ccouple_p board_p inp 100n", "ccouple_n board_n inn 100n",
             "xtermination inp inn vcm 0 termination",
             "vcode code 0 1.8", "vcal cal 0 0",
             "xequaliser inp inn outp outn code code code code cal vbn vdd 0 equaliser",
             "cload_p outp 0 50f", "cload_n outn 0 50f",
             ".control", "set num_threads=1", "op", f"print {probe}" if probe else "",
             "ac dec 10 1e6 8e8", "let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))",
             "meas ac gain_800 find gain at=7.99e8", ".endc", ".end"]
    path = tmp_path / f"{pathlib.Path(netlist).stem}.sp"
    path.write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {}
    for name, value in re.findall(r"^(\S+)\s+=\s+(\S+)", done.stdout, re.MULTILINE):
        figures[name] = float(value)
    return figures


def test_merged_extraction_matches_magic_in_the_default_mode(tmp_path):
    raw, merged = ROOT / "build/extracted/equaliser.spice", ROOT / "build/extracted/equaliser_merged.spice"
    assert raw.exists() and merged.exists(), "make extracted first"
    assert shutil.which("ngspice"), "ngspice is missing"
    assert "ngbehavior" not in "".join(path.read_text() for path in (raw, merged))

    magic = equaliser_run(tmp_path, raw, None)
    lane = equaliser_run(tmp_path, merged, PROBE)
    assert magic["gain_800"] > 5
    assert lane["gain_800"] == pytest.approx(magic["gain_800"], abs=0.01)
    assert lane[PROBE] > 0.1
