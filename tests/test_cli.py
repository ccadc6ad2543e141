# ==============================================================================
# test_cli.py : user commands and bad input
# ==============================================================================

import os
import re

import pytest

from adaptivetiles.cli import main
from conftest import USER_MIRROR, all_files, run_cli


def totals(spice):
    widths, lengths = {}, {}
    for line in spice.splitlines():
        match = re.match(r"^X(\w+?)_\d+ (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$", line)
        if match:
            name = match.group(1)
            widths[name] = widths.get(name, 0.0) + float(match.group(7))
            lengths.setdefault(name, set()).add(float(match.group(8)))
    return widths, lengths


# ------------------------------------------------------------------------------
# The user's mirror command
# ------------------------------------------------------------------------------


def test_user_mirror_command(workdir):
    built = run_cli(USER_MIRROR, workdir)
    assert built.returncode == 0, built.stderr
    for suffix in (".plan", ".gds", ".spice"):
        assert os.path.isfile(workdir / "build" / f"tailmirror{suffix}")

    listed = run_cli(["netlist", "build/tailmirror.plan"], workdir)
    assert listed.returncode == 0, listed.stderr
    spice = listed.stdout
    assert ".subckt tailmirror IN OUT VSS" in spice
    widths, lengths = totals(spice)
    assert widths["A"] == pytest.approx(2.0)
    assert widths["B"] == pytest.approx(8.0)
    assert lengths["A"] == {1.0} and lengths["B"] == {1.0}

    dummies = [line for line in spice.splitlines() if line.startswith("XDUMMY")]
    assert len(dummies) == 2
    for line in dummies:
        assert line.split()[1:5] == ["VSS"] * 4


def test_gds_command_redraws_the_plan(workdir):
    assert run_cli(USER_MIRROR, workdir).returncode == 0
    result = run_cli(["gds", "build/tailmirror.plan", "-o", "again.gds"], workdir)
    assert result.returncode == 0, result.stderr
    assert (workdir / "again.gds").read_bytes() == (workdir / "build" / "tailmirror.gds").read_bytes()


def test_netlist_equals_written_spice(workdir):
    assert run_cli(USER_MIRROR, workdir).returncode == 0
    listed = run_cli(["netlist", "build/tailmirror.plan"], workdir)
    assert listed.stdout == (workdir / "build" / "tailmirror.spice").read_text()


# ------------------------------------------------------------------------------
# Bad input: exit 2, one line, no file
# ------------------------------------------------------------------------------

BAD_TILES = {
    "unknown kit device": ["--dev", "nokit"],
    "finger below minimum": ["--w", "0.5"],
    "length below minimum": ["--l", "0.1"],
    "ratio names too many": ["--ratio", "1:4:2"],
    "ratio names too few": ["--pattern", "ABBBCA"],
    "ratio not numbers": ["--ratio", "1:x"],
    "negative dummies": ["--dummies", "-1"],
}


def _replace(args, extra):
    args = list(args)
    for flag, value in zip(extra[::2], extra[1::2]):
        args[args.index(flag) + 1] = value
    return args


@pytest.mark.parametrize("case", sorted(BAD_TILES))
def test_bad_tile_input(workdir, case):
    result = run_cli(_replace(USER_MIRROR, BAD_TILES[case]), workdir)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stderr.startswith("adaptivetiles: error:")
    assert all_files(workdir) == set()


def test_bad_input_keeps_existing_files(workdir):
    assert run_cli(USER_MIRROR, workdir).returncode == 0
    before = {name: (workdir / name).read_bytes() for name in all_files(workdir)}
    result = run_cli(_replace(USER_MIRROR, ["--w", "0.5"]), workdir)
    assert result.returncode == 2
    after = {name: (workdir / name).read_bytes() for name in all_files(workdir)}
    assert after == before


def test_missing_plan(workdir):
    result = run_cli(["netlist", "build/none.plan"], workdir)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
    assert all_files(workdir) == set()


GARBLED = {
    "not toml": "this is [not toml\n",
    "no tile": "[circuit]\nports = []\n",
    "wrong format": "[tile]\nformat = 7\nname = 'x'\ngenerator = 'mirror'\n",
    "binary": None,
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_plan(workdir, case):
    path = workdir / "bad.plan"
    if GARBLED[case] is None:
        path.write_bytes(b"\xff\xfe\x00garbage")
    else:
        path.write_text(GARBLED[case])
    for command in (["netlist", "bad.plan"], ["gds", "bad.plan", "-o", "out.gds"]):
        result = run_cli(command, workdir)
        assert result.returncode == 2, command
        assert len(result.stderr.strip().splitlines()) == 1
        assert all_files(workdir) == {"bad.plan"}


def test_truncated_plan(workdir):
    assert run_cli(USER_MIRROR, workdir).returncode == 0
    text = (workdir / "build" / "tailmirror.plan").read_text()
    (workdir / "cut.plan").write_text(text[: len(text) // 2])
    result = run_cli(["netlist", "cut.plan"], workdir)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1


def test_unknown_command(workdir):
    result = run_cli(["tile", "spiral"], workdir)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1


# ------------------------------------------------------------------------------
# Inputs that once ended in a traceback
# ------------------------------------------------------------------------------

MIRROR_BASE = ["tile", "mirror", "-o", "build/x"]

TRACEBACKS = {
    "zero ratio term": ["--w", "2", "--l", "1", "--ratio", "0:4"],
    "width nan": ["--w", "nan", "--l", "1"],
    "width inf": ["--w", "inf", "--l", "1"],
    "length 1e9": ["--w", "2", "--l", "1e9"],
}


def assert_rejected(result, workdir):
    assert result.returncode == 2, result.stderr
    assert "Traceback" not in result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("adaptivetiles: error:"), result.stderr
    assert all_files(workdir) == set()


@pytest.mark.parametrize("case", sorted(TRACEBACKS))
def test_former_traceback_is_one_line(workdir, case):
    assert_rejected(run_cli(MIRROR_BASE + TRACEBACKS[case], workdir), workdir)


# A fixed list, so that the test is the same on every run.
MALFORMED = [
    ["--w", "two"],
    ["--w", ""],
    ["--w", "-2"],
    ["--w", "0"],
    ["--w", "-0"],
    ["--w", "1e-300"],
    ["--w", "1e9"],
    ["--w", "100.005"],
    ["--w", "NaN"],
    ["--w", "-inf"],
    ["--w", "2.001"],
    ["--l", "x"],
    ["--l", "-1"],
    ["--l", "0"],
    ["--l", "nan"],
    ["--l", "inf"],
    ["--l", "100.5"],
    ["--l", "0.1"],
    ["--pattern", ""],
    ["--pattern", "abba"],
    ["--pattern", "AbBA"],
    ["--pattern", "A B"],
    ["--pattern", "ACCA"],
    ["--pattern", "AB/BA"],
    ["--ratio", "0:4"],
    ["--ratio", "4:0"],
    ["--ratio", "0:0"],
    ["--ratio", "-1:4"],
    ["--ratio", "1:4:2"],
    ["--ratio", "1:2:3:4:5"],
    ["--ratio", "1"],
    ["--ratio", ":"],
    ["--ratio", "1::4"],
    ["--ratio", "1.5:4"],
    ["--ratio", "1:100000"],
    ["--dummies", "-1"],
    ["--dummies", "x"],
    ["--dummies", "1000000"],
    ["--dev", "nokit"],
    ["--dev", ""],
    ["--w", "0.5", "--ratio", "1:4", "--pattern", "ABBBBA"],
    ["--w", "-1e-6"],
    ["--l", "-1.5E2"],
    ["--w", "2e0", "--l", "1e-1"],
    ["--l", "-.5"],
]


# Run in process for speed: an exception that main() does not turn into one
# line escapes here and fails the test as a traceback would.
def test_malformed_arguments_never_trace(workdir, monkeypatch, capsys):
    assert len(MALFORMED) >= 30
    monkeypatch.chdir(workdir)
    for extra in MALFORMED:
        status = main(MIRROR_BASE + extra)
        error = capsys.readouterr().err
        assert status == 2, (extra, error)
        assert len(error.strip().splitlines()) == 1, (extra, error)
        assert all_files(workdir) == set(), extra
