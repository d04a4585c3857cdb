import filecmp
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = ROOT / "build" / "ami-kit" / "paceq_rx"
sys.path.insert(0, str(ROOT / "ibis"))
import test_configurations  # noqa: E402

CONFIGURATIONS = ("statistical_tt", "time_domain_tt")
# Absolute tolerances for check-ami: the impulse is in 1/s with a peak near 1e9, so a millionth of it
TOLERANCES = ["--tol-ir", "1000", "--tol-wave", "1e-6"]


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    subprocess.run(["make", "-s", "ami", "ami-kit"], cwd=ROOT, check=True, capture_output=True)
    copy = tmp_path_factory.mktemp("kit") / "paceq_rx"
    shutil.copytree(KIT, copy)
    return copy


def check_ami(folder):
    return subprocess.run(["check-ami", str(folder / "paceq_rx.ibs"), *TOLERANCES], capture_output=True, text=True,
                          cwd=folder.parent)


# The shipped .ibs runs its test configurations from a copy of the kit folder.
def test_check_ami_passes_from_a_copied_kit(kit):
    result = check_ami(kit)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in CONFIGURATIONS:
        assert f"[AMI Test Configuration] '{name}': PASS" in result.stdout, result.stdout


def test_check_ami_fails_on_a_changed_golden_sample(kit, tmp_path):
    copy = tmp_path / "paceq_rx"
    shutil.copytree(kit, copy)
    golden = copy / "paceq_rx_tc_time_domain_tt_golden_wave.txt"
    lines = golden.read_text().splitlines()
    lines[400] = f"{float(lines[400]) + 1e-3:.17g}"
    golden.write_text("\n".join(lines) + "\n")
    result = check_ami(copy)
    assert result.returncode != 0 and "'time_domain_tt': FAIL" in result.stdout


def test_check_ami_fails_without_its_corner_data(kit, tmp_path):
    copy = tmp_path / "paceq_rx"
    shutil.copytree(kit, copy)
    (copy / "paceq_rx_tt.params").unlink()
    result = check_ami(copy)
    assert result.returncode != 0


# The committed data are what the generator makes from the library that make builds.
def test_generator_reproduces_the_committed_data(kit, tmp_path):
    names = test_configurations.generate(tmp_path, library=kit / "libpaceq_rx.so", corner_data=kit / "paceq_rx_tt.params")
    assert len(names) == 9
    for name in names:
        assert filecmp.cmp(tmp_path / name, ROOT / "ibis" / name, shallow=False), name
