import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sky130"


def godwit(root, *args):
    return subprocess.run([sys.executable, "-m", "godwit", "--root", str(root), *args],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture
def project(sizing_project):
    return sizing_project


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """One run of godwit size and godwit netlist, which the tests below copy from."""
    from conftest import copy_project

    root = copy_project(tmp_path_factory.mktemp("sized"))
    result = godwit(root, "size", "--kit", "sky130")
    assert result.returncode == 0, result.stderr
    assert godwit(root, "netlist", "--kit", "sky130").returncode == 0
    return root


@pytest.fixture
def built(project, sized):
    for name in ("sizing.json", "rfc_ldo.spice", "bench.inc"):
        shutil.copy(sized / "design" / "sky130" / name, project / "design" / "sky130" / name)
    return project


def test_vref_times_units_over_units_in_is_the_nominal_output():
    sizing = json.loads((DESIGN / "sizing.json").read_text())
    divider = sizing["divider"]
    vout = sizing["vref"] * divider["units"] / divider["units_in"]
    assert abs(vout - 1.4) / 1.4 < 1e-3
    bench = (DESIGN / "bench.inc").read_text()
    params = dict(re.findall(r"(\w+)=([-+.\deE]+)", bench))
    assert abs(float(params["vref_nom"]) / float(params["ratio"]) - 1.4) / 1.4 < 1e-3
    assert float(params["vref_nom"]) == pytest.approx(sizing["vref"], rel=1e-9)


def test_committed_views_equal_a_fresh_build(built):
    folder = built / "design" / "sky130"
    for name in ("rfc_ldo.spice", "bench.inc"):
        assert (folder / name).read_text() == (DESIGN / name).read_text(), name
    fresh = json.loads((folder / "sizing.json").read_text())
    assert fresh == json.loads((DESIGN / "sizing.json").read_text())


def test_divider_tap_splits_units_as_counted():
    netlist = (DESIGN / "rfc_ldo.spice").read_text()
    units = re.findall(r"(?m)^XR\d+ (\S+) (\S+) vss sky130_fd_pr__res_xhigh_po_2p85 L=(\S+)", netlist)
    sizing = json.loads((DESIGN / "sizing.json").read_text())
    assert len(units) == sizing["divider"]["units"]
    below = [pair for pair in units if pair[0] == "fb" or pair[0].startswith("rin")]
    assert len(below) == sizing["divider"]["units_in"]
    assert units[0][0] == "vsense" and units[-1][1] == "vss"


def test_no_m_on_own_subcircuits():
    netlist = (DESIGN / "rfc_ldo.spice").read_text()
    for line in netlist.splitlines():
        if re.match(r"(?i)x\S+ .* (rfc_ota|ota_bias|rfc_ldo)\b", line):
            assert not re.search(r"(?i)\bm\s*=", line), line


def test_unknown_kit_is_refused(project):
    result = godwit(project, "size", "--kit", "nokit")
    assert result.returncode == 2
    assert "--kit" in result.stderr and "nokit" in result.stderr
    assert not (project / "design" / "sky130" / "sizing.json").exists()


def test_missing_first_sizing_names_the_file(project):
    (project / "design" / "sky130" / "first_sizing.toml").unlink()
    result = godwit(project, "size", "--kit", "sky130")
    assert result.returncode == 2
    assert "first_sizing.toml" in result.stderr
    assert not (project / "design" / "sky130" / "sizing.json").exists()


def test_garbled_first_sizing_names_the_file(project):
    path = project / "design" / "sky130" / "first_sizing.toml"
    path.write_text(path.read_text().replace("[divider]", "[divider"))
    result = godwit(project, "size", "--kit", "sky130")
    assert result.returncode == 2
    assert "first_sizing.toml" in result.stderr and "TOML" in result.stderr
    assert not (project / "design" / "sky130" / "sizing.json").exists()


@pytest.mark.parametrize("key, text, replacement", [
    ("divider.units_in", "units_in = 2\n", ""),
    ("devices.M3b", "M3b = ", "M3x = "),
    ("pass.w", "w = 500.0", "w = -500.0"),
    ("divider.units", "units = 7\n", "units = 7.5\n"),
])
def test_bad_key_is_named(project, key, text, replacement):
    path = project / "design" / "sky130" / "first_sizing.toml"
    source = path.read_text()
    assert text in source
    path.write_text(source.replace(text, replacement, 1))
    result = godwit(project, "size", "--kit", "sky130")
    assert result.returncode == 2
    assert key in result.stderr and "first_sizing.toml" in result.stderr
    assert not (project / "design" / "sky130" / "sizing.json").exists()


def test_tap_at_or_above_the_top_is_refused(project):
    path = project / "design" / "sky130" / "first_sizing.toml"
    path.write_text(path.read_text().replace("units_in = 2", "units_in = 7"))
    result = godwit(project, "size", "--kit", "sky130")
    assert result.returncode == 2
    assert "divider.units_in" in result.stderr
    assert not (project / "design" / "sky130" / "sizing.json").exists()


def test_netlist_without_sizing_names_the_file(project):
    result = godwit(project, "netlist", "--kit", "sky130")
    assert result.returncode == 2
    assert "sizing.json" in result.stderr
    assert not (project / "design" / "sky130" / "rfc_ldo.spice").exists()


def test_garbled_sizing_names_the_file(project, sized):
    path = project / "design" / "sky130" / "sizing.json"
    shutil.copy(sized / "design" / "sky130" / "sizing.json", path)
    path.write_text(path.read_text()[:-20])
    result = godwit(project, "netlist", "--kit", "sky130")
    assert result.returncode == 2
    assert "sizing.json" in result.stderr and "JSON" in result.stderr
    assert not (project / "design" / "sky130" / "rfc_ldo.spice").exists()


def test_check_passes_on_fresh_views(built):
    result = godwit(built, "check", "--kit", "sky130")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("name, garble", [
    ("bench.inc", lambda text: re.sub(r"vref_nom=[-+.\deE]+", "vref_nom=abc", text, count=1)),
    ("bench.inc", lambda text: text[:text.index("vref_nom") + 5]),
    ("bench.inc", lambda text: "values follow\n" + text),
    ("rfc_ldo.spice", lambda text: re.sub(r"(XR1 .* L=)(\S+)", lambda match: match.group(1) + "1" + match.group(2),
                                          text, count=1)),
])
def test_check_names_a_garbled_view(built, name, garble):
    path = built / "design" / "sky130" / name
    text = path.read_text()
    assert garble(text) != text
    path.write_text(garble(text))
    result = godwit(built, "check", "--kit", "sky130")
    assert result.returncode == 2
    assert name in result.stderr and "differs" in result.stderr


@pytest.mark.parametrize("name", ["bench.inc", "rfc_ldo.spice"])
def test_check_names_a_missing_view(built, name):
    (built / "design" / "sky130" / name).unlink()
    result = godwit(built, "check", "--kit", "sky130")
    assert result.returncode == 2
    assert name in result.stderr and "no such file" in result.stderr


# the command line's help and exit statuses

def test_every_command_has_a_summary_and_its_exit_statuses():
    from godwit.__main__ import parser
    from godwit.kits import KITS

    top = parser()
    assert top.description.startswith("Size, netlist and check the rfc_ldo low-dropout regulator")
    commands = next(action for action in top._actions if action.dest == "command")
    summaries = {action.dest: action.help for action in commands._choices_actions}
    assert set(summaries) == set(commands.choices)
    for name, command in commands.choices.items():
        # one line of the listing at 80 columns
        assert summaries[name] and len(summaries[name]) <= 65, name
        assert command.epilog.startswith("Exit status: 0 ") and "a refused input or a usage error" in \
            command.epilog, name
        kit = next((action for action in command._actions if action.dest == "kit"), None)
        if kit is not None:
            assert kit.help and set(kit.metavar.strip("{}").split(",")) <= set(KITS), name
    assert commands.choices["size"]._actions[1].metavar == "{" + ",".join(KITS) + "}"
    for name in ("size", "search"):
        assert "1 when it misses a check" in commands.choices[name].epilog


def test_measured_help_names_the_file_of_each_run():
    from godwit.__main__ import parser

    commands = next(action for action in parser()._actions if action.dest == "command")
    text = commands.choices["measured"].format_help()
    assert "first cut" not in text
    for name in ("measured.csv for a run of the tool's sizing", "first_cut_measured.csv", "crossings_measured.csv"):
        assert name in " ".join(text.split()), name


def test_help_lists_the_kits_and_a_usage_error_is_status_two(project):
    result = godwit(project, "size", "--help")
    assert result.returncode == 0 and "--kit {sky130,sg13g2}" in result.stdout
    result = godwit(project, "size", "--kits", "sky130")
    assert result.returncode == 2 and "unrecognized arguments: --kits" in result.stderr
    # the tool's own error names the option and every kit, where argparse's choices would not say "unknown kit"
    result = godwit(project, "size", "--kit", "nokit")
    assert result.returncode == 2 and "godwit size: --kit: unknown kit 'nokit'; the kits are sky130, sg13g2" in \
        result.stderr


def test_an_error_of_the_tool_itself_is_status_three(monkeypatch, capsys):
    import godwit.__main__ as command

    def broken(*args, **kwargs):
        raise ZeroDivisionError("division by zero")

    monkeypatch.setattr(command, "write_sizings", broken)
    assert command.main(["--root", str(ROOT), "size", "--kit", "sky130", "--out", "build/never"]) == 3
    assert "ZeroDivisionError" in capsys.readouterr().err
    assert not (ROOT / "build" / "never").exists()
