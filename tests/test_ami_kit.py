import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy
import pytest
from pyibisami.ami.model import AMIModel, AMIModelInitializer

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = ROOT / "build" / "ami-kit" / "paceq_rx"
ZIG_CACHE = ROOT / "build" / "zig-cache"
MINGW_CC = "x86_64-w64-mingw32-gcc-posix"
AMI_FUNCTIONS = {"AMI_Init", "AMI_GetWave", "AMI_Close"}
GLIBC_BASELINE = (2, 17)
LINUX_LIBRARIES = {"libc.so.6", "libm.so.6", "libpthread.so.0", "libdl.so.2", "librt.so.1", "ld-linux-x86-64.so.2"}
WINDOWS_LIBRARY = re.compile(r"(kernel32|msvcrt|api-ms-win-crt-[a-z]+-l1-1-0)\.dll", re.IGNORECASE)
STEP = 5e-12
UNIT_INTERVAL = 625e-12


class ReadError(Exception):
    pass


def objdump(path, *options):
    result = subprocess.run(["objdump", *options, str(path)], capture_output=True, text=True)
    if result.returncode != 0:
        raise ReadError(f"objdump {' '.join(options)} {path}: {result.stderr.strip()}")
    return result.stdout


def file_format(text, path, expected):
    found = re.search(r"file format (\S+)", text)
    if not found or found.group(1) != expected:
        raise ReadError(f"{path} is {found.group(1) if found else 'of no known format'}, not {expected}")


# ELF READER
def read_elf(path):
    """Needed libraries, required symbol versions and defined dynamic symbols of a shared library."""
    text = objdump(path, "-p", "-T")
    file_format(text, path, "elf64-x86-64")
    if "DYNAMIC SYMBOL TABLE:" not in text:
        raise ReadError(f"{path} has no dynamic symbol table")
    headers, symbols = text.split("DYNAMIC SYMBOL TABLE:", 1)
    needed = set(re.findall(r"^\s+NEEDED\s+(\S+)$", headers, re.MULTILINE))
    versions = set()
    references = re.search(r"^Version References:\n((?:[ \t]+.*\n?)*)", headers, re.MULTILINE)
    if references:
        for line in references.group(1).splitlines():
            words = line.split()
            if words[:2] == ["required", "from"]:
                continue
            if len(words) != 4 or not words[0].startswith("0x"):
                raise ReadError(f"{path}: unparsed version reference {line!r}")
            versions.add(words[3])

    exported = set()
    # Each line is the value, seven flag characters, the section, the size, the version and the name.
    for line in symbols.strip().splitlines():
        fields = line[25:].split() if re.match(r"[0-9a-f]{16} .{7} ", line) else []
        if len(fields) not in (3, 4):
            raise ReadError(f"{path}: unparsed symbol {line!r}")
        section, version, name = fields[0], fields[2] if len(fields) == 4 else "", fields[-1]
        flags = line[17:24]
        if section == "*UND*":
            if version.startswith("("):
                versions.add(version.strip("()"))
        elif flags[0] in "gu" or flags[1] == "w":
            exported.add(name)
    return needed, versions, exported


def linux_findings(path, exports):
    needed, versions, exported = read_elf(path)
    findings = [f"needs {name}" for name in sorted(needed - LINUX_LIBRARIES)]
    for version in sorted(versions):
        glibc = re.fullmatch(r"GLIBC_(\d+)\.(\d+)(?:\.\d+)?", version)
        if not glibc or tuple(int(part) for part in glibc.groups()) > GLIBC_BASELINE:
            findings.append(f"asks for {version}")
    findings += [f"lacks {name}" for name in sorted(exports - exported)]
    findings += [f"exports {name}" for name in sorted(exported - exports)]
    return findings


# PE READER
def read_pe(path):
    """Imported DLLs and exported names of a Windows x86-64 DLL."""
    text = objdump(path, "-p")
    file_format(text, path, "pei-x86-64")
    imports = set(re.findall(r"^\tDLL Name: (\S+)$", text, re.MULTILINE))
    exported = set()
    table = re.search(r"^\[Ordinal/Name Pointer\] Table.*\n((?:.*\S.*\n)*)", text, re.MULTILINE)
    if "The Export Tables" in text and not table:
        raise ReadError(f"{path}: export table without a name table")
    if table:
        heading, *entries = table.group(1).splitlines()
        if heading.split() != ["Ordinal", "Hint", "Name"]:
            raise ReadError(f"{path}: unparsed export heading {heading!r}")
        for line in entries:
            entry = re.fullmatch(r"\s+\[\s*\d+\] \+base\[\s*\d+\]\s+[0-9a-f]+ (\S+)", line)
            if not entry:
                raise ReadError(f"{path}: unparsed export {line!r}")
            exported.add(entry.group(1))
    return imports, exported


def windows_findings(path, exports):
    imports, exported = read_pe(path)
    findings = [f"imports {name}" for name in sorted(imports) if not WINDOWS_LIBRARY.fullmatch(name)]
    if not any(name.lower() == "kernel32.dll" for name in imports):
        findings.append("imports no KERNEL32.dll")
    findings += [f"lacks {name}" for name in sorted(exports - exported)]
    findings += [f"exports {name}" for name in sorted(exported - exports)]
    return findings


# BUILDS
@pytest.fixture(scope="module")
def kit():
    subprocess.run(["make", "-s", "ami", "ami-kit"], cwd=ROOT, check=True, capture_output=True)
    return KIT


def zig(*arguments, folder):
    environment = dict(os.environ, ZIG_GLOBAL_CACHE_DIR=str(ZIG_CACHE / "global"),
                       ZIG_LOCAL_CACHE_DIR=str(ZIG_CACHE / "local"))
    subprocess.run([sys.executable, "-m", "ziglang", *arguments], cwd=folder, env=environment, check=True,
                   capture_output=True)


@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    """Small libraries with a known answer: a clean one of each kind and one of each fault."""
    folder = tmp_path_factory.mktemp("samples")
    (folder / "one.c").write_text("#ifdef _WIN32\n__declspec(dllexport)\n#endif\nint one(void) { return 1; }\n")
    (folder / "newer.c").write_text("#include <stddef.h>\nvoid *reallocarray(void *, size_t, size_t);\n"
                                    "void *grow(void *block) { return reallocarray(block, 4, 8); }\n")
    (folder / "runtime.cpp").write_text("#include <stdexcept>\n#include <string>\n"
                                        "extern \"C\" int parse(const char *text) {\n"
                                        "  if (!text) throw std::runtime_error(\"no text\");\n"
                                        "  return std::stoi(text);\n}\n")
    (folder / "helper.c").write_text("__declspec(dllexport) int helper(void) { return 2; }\n")
    (folder / "exported.c").write_text("int helper(void);\n"
                                       "__declspec(dllexport) int one(void) { return helper() - 1; }\n")

    common = ["-O2", "-g0", "-shared"]
    zig("cc", "-target", "x86_64-linux-gnu.2.17", *common, "-fPIC", "-o", "one.so", "one.c", folder=folder)
    # reallocarray came with glibc 2.26.
    zig("cc", "-target", "x86_64-linux-gnu.2.28", *common, "-fPIC", "-o", "newer.so", "newer.c", folder=folder)
    subprocess.run(["g++", "-O2", "-shared", "-fPIC", "-o", "runtime.so", "runtime.cpp"], cwd=folder, check=True,
                   capture_output=True)
    def mingw(*arguments):
        subprocess.run([MINGW_CC, *common, *arguments], cwd=folder, check=True, capture_output=True)

    mingw("-o", "one.dll", "one.c")
    mingw("-o", "libwinpthread-1.dll", "helper.c", "-Wl,--out-implib,helper.lib")
    mingw("-o", "exported.dll", "exported.c", "helper.lib", "-Wl,--out-implib,exported.lib")
    return folder


# ELF READER KNOWN ANSWERS
def test_elf_reader_passes_a_clean_library(samples):
    assert linux_findings(samples / "one.so", {"one"}) == []


def test_elf_reader_flags_a_newer_symbol(samples):
    assert linux_findings(samples / "newer.so", {"grow"}) == ["asks for GLIBC_2.26"]


def test_elf_reader_flags_the_cxx_runtime(samples):
    findings = linux_findings(samples / "runtime.so", {"parse"})
    assert "needs libstdc++.so.6" in findings
    assert any(finding.startswith("asks for GLIBCXX_") for finding in findings)
    assert any(finding.startswith("asks for CXXABI_") for finding in findings)


def test_elf_reader_flags_exports_both_ways(samples):
    assert linux_findings(samples / "one.so", AMI_FUNCTIONS) == [
        "lacks AMI_Close", "lacks AMI_GetWave", "lacks AMI_Init", "exports one"]


# PE READER KNOWN ANSWERS
def test_pe_reader_passes_a_clean_library(samples):
    assert windows_findings(samples / "one.dll", {"one"}) == []


def test_pe_reader_flags_a_runtime_dll_and_exports(samples):
    findings = windows_findings(samples / "exported.dll", AMI_FUNCTIONS)
    assert findings[0] == "imports libwinpthread-1.dll"
    assert findings[1:] == ["lacks AMI_Close", "lacks AMI_GetWave", "lacks AMI_Init", "exports one"]


# Each reader refuses a missing file, a cut one and one of the other kind
@pytest.mark.parametrize("reader, own, other, kept", [(read_elf, "one.so", "one.dll", 200),
                                                      (read_pe, "one.dll", "one.so", 300)])
def test_readers_refuse_missing_garbled_and_foreign_files(samples, tmp_path, reader, own, other, kept):
    garbled = tmp_path / ("garbled" + pathlib.Path(own).suffix)
    garbled.write_bytes((samples / own).read_bytes()[:kept])
    for path in (tmp_path / ("missing" + pathlib.Path(own).suffix), garbled, samples / other):
        with pytest.raises(ReadError):
            reader(path)


# KIT
def test_kit_holds_the_model_files(kit):
    corners = [f"paceq_rx_{corner}.params" for corner in ("tt", "ss_hot", "ss_cold", "ff_cold")]
    configurations = [path.name for path in (ROOT / "ibis").glob("paceq_rx_tc_*")]
    expected = ["paceq_rx.ibs", "paceq_rx.ami", "libpaceq_rx.so", "paceq_rx.dll", *corners, *configurations]
    assert sorted(path.name for path in kit.iterdir()) == sorted(expected)
    for name in ("paceq_rx.ibs", "paceq_rx.ami", *corners, *configurations):
        assert (kit / name).read_bytes() == (ROOT / "ibis" / name).read_bytes(), name


def test_kit_is_laid_anew(kit):
    (kit / "paceq_rx_old.params").write_text("corner tt\n")
    subprocess.run(["make", "-s", "ami-kit"], cwd=ROOT, check=True, capture_output=True)
    assert not (kit / "paceq_rx_old.params").exists()


def test_linux_library_needs_glibc_2_17_alone(kit):
    assert linux_findings(kit / "libpaceq_rx.so", AMI_FUNCTIONS) == []


def test_windows_library_imports_system_dlls_alone(kit):
    assert windows_findings(kit / "paceq_rx.dll", AMI_FUNCTIONS) == []


def test_pyibis_ami_loads_a_copied_kit(kit, tmp_path):
    folder = shutil.copytree(kit, tmp_path / "paceq_rx")
    times = numpy.arange(8000) * STEP
    impulse = numpy.exp(-0.5 * ((times - 400e-12) / 50e-12) ** 2)
    impulse *= 0.8 / (impulse.sum() * STEP)

    model = AMIModel(str(folder / "libpaceq_rx.so"))
    initializer = AMIModelInitializer({"root_name": "paceq_rx", "corner": "tt"})
    initializer.sample_interval = STEP
    initializer.bit_time = UNIT_INTERVAL
    initializer.channel_response = list(impulse)
    model.initialize(initializer)
    assert model.msg.startswith(b"corner tt"), model.msg
