"""The list of unmet figures (unmet.toml, omen_strike/unmet.py; bench specification, section 13)."""
import subprocess
import sys

import pytest

from omen_strike import config
from omen_strike.errors import ConfigError
from omen_strike.unmet import UNMET_PATH, format_unmet, load_unmet, main, missing_names

# The sky130A cells of bench specification, section 2, all built in this release.
BUILT_CELLS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dfbbn_1",
               "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dlxtp_1",
               "sky130_fd_sc_hd__dlrtp_2", "sky130_fd_sc_hd__dlclkp_1")

# Rows of the bench specification not in config (second kit, faults), transcribed from
# sections 2, 3.2 and 10.
SG13G2_CELLS = ["sg13g2_dfrbp_1", "sg13g2_dfrbpq_1", "sg13g2_sdfrbp_1", "sg13g2_sdfbbp_1",
                "sg13g2_dlhq_1", "sg13g2_dlhr_1", "sg13g2_dllr_1", "sg13g2_lgcp_1"]
SG13G2_CORNERS = ["sg13g2_typ", "sg13g2_slow", "sg13g2_fast"]
FAULTS_NOT_BUILT = [f"F{i}" for i in range(5, 10)]
# Other rows of the specification not built in this release (sections 3.1a, 3.3, 6, 7, 9,
# 10a, 11 and 12).
OTHER_ITEMS = ["section 3.1a", "section 3.3", "section 10a", "section 7", "section 11", "InSpice",
               "scale-out beyond one machine", "error histograms", "timed path",
               "equation RMS error"]


def required_names():
    cells = [c.name for c in config.cells().values() if not c.built]
    corners = [name for name in config.corners() if name != "nominal"]
    return cells + corners + SG13G2_CELLS + SG13G2_CORNERS + FAULTS_NOT_BUILT


def test_config_has_what_the_list_is_checked_against():
    cells = config.cells()
    assert [c for c in cells if cells[c].built] == list(BUILT_CELLS)
    assert [c for c in cells if not cells[c].built] == []
    assert sorted(config.corners()) == ["low_voltage", "nominal", "signoff_fast", "signoff_slow"]


def test_every_unbuilt_row_stands_on_the_list():
    rows = load_unmet()
    assert missing_names(rows, required_names()) == []
    for text in OTHER_ITEMS:
        assert any(text in r["item"] for r in rows), text
    assert any(r["item"] == "deck sanity, plain view, sky130_fd_sc_hd__dfxtp_1 nominal, CLK->Q" and r["kind"] == "figure"
               for r in rows)


def test_built_rows_are_not_on_the_list():
    rows = load_unmet()
    built = {"cell": list(BUILT_CELLS), "corner": ["nominal"], "fault": ["F1", "F2", "F3", "F4"],
             "format": ["md", "json", "csv", "lib"]}
    for kind, names in built.items():
        of_kind = [r for r in rows if r["kind"] == kind]
        if kind != "format":          # every format of section 12 is built in this release
            assert of_kind, kind
        assert missing_names(of_kind, names) == names, kind


def test_whole_word_match():
    rows = [{"item": "fault F30", "reason": "r", "kind": "fault"},
            {"item": "cell sky130_fd_sc_hd__dfrtp_4x", "reason": "r", "kind": "cell"}]
    assert missing_names(rows, ["F3", "sky130_fd_sc_hd__dfrtp_4"]) == ["F3", "sky130_fd_sc_hd__dfrtp_4"]


def _without(tmp_path, needle):
    """A copy of unmet.toml with the one row whose item holds `needle` removed."""
    text = UNMET_PATH.read_text()
    blocks = text.split("[[unmet]]")
    hit = [i for i, b in enumerate(blocks) if needle in b.split("reason")[0]]
    assert len(hit) == 1, needle
    del blocks[hit[0]]
    path = tmp_path / "unmet.toml"
    path.write_text("[[unmet]]".join(blocks))
    return path


@pytest.mark.parametrize("name", ["sg13g2_lgcp_1", "signoff_fast", "low_voltage", "F5", "F9",
                                  "sg13g2_dllr_1", "sg13g2_slow"])
def test_removing_a_row_fails_the_check(tmp_path, name):
    rows = load_unmet(_without(tmp_path, name))
    assert len(rows) == len(load_unmet()) - 1
    assert missing_names(rows, required_names()) == [name]


def _write(tmp_path, text):
    p = tmp_path / "unmet.toml"
    p.write_text(text)
    return p


@pytest.mark.parametrize("text, match", [
    ("[[unmet]]\nitem = \"x\"\nreason = \n", "not readable as TOML"),
    ("[[unmet]]\nitem = \"x\"\nkind = \"cell\"\n", "row 1 \\('x'\\): missing or empty 'reason'"),
    ("[[unmet]]\nreason = \"r\"\nkind = \"cell\"\n", "row 1 \\('no item'\\): missing or empty 'item'"),
    ("[[unmet]]\nitem = \"x\"\nreason = \"  \"\nkind = \"cell\"\n", "missing or empty 'reason'"),
    ("[[unmet]]\nitem = \"x\"\nreason = \"r\"\nkind = \"wish\"\n", "kind 'wish'"),
    ("[[unmet]]\nitem = \"x\"\nreason = \"r\"\nkind = \"cell\"\nerror = 0.3\n", "unknown key error"),
    ("[[unmet]]\nitem = \"x\"\nreason = \"r\"\nkind = \"cell\"\n"
     "[[unmet]]\nitem = \"x\"\nreason = \"s\"\nkind = \"cell\"\n", "row 2: item 'x' repeats row 1"),
    ("unmet = \"none\"\n", "array of tables"),
    ("[other]\nx = 1\n", "unknown top-level key other"),
])
def test_garbled_list_names_the_file(tmp_path, text, match):
    p = _write(tmp_path, text)
    with pytest.raises(ConfigError, match=match) as ei:
        load_unmet(p)
    assert str(p) in str(ei.value)


def test_missing_file_names_it(tmp_path):
    with pytest.raises(ConfigError, match="unmet figures missing: .*absent.toml"):
        load_unmet(tmp_path / "absent.toml")


def test_format_and_main(tmp_path, capsys):
    rows = load_unmet()
    text = format_unmet(rows)
    assert text.startswith(f"Unmet figures and rows not built ({len(rows)}):")
    assert all(r["item"] in text and r["reason"] in text for r in rows)
    assert format_unmet([]) == "The list of unmet figures is empty.\n"
    assert main([]) == 0
    assert main(["--release"]) == 1
    empty = _write(tmp_path, "# nothing unmet\n")
    assert main(["--release", str(empty)]) == 0
    garbled = tmp_path / "g.toml"
    garbled.write_text("[[unmet]\n")
    assert main([str(garbled)]) == 2
    assert str(garbled) in capsys.readouterr().err


def test_module_runs_as_ci_calls_it():
    out = subprocess.run([sys.executable, "-m", "omen_strike.unmet"], capture_output=True, text=True,
                         cwd=UNMET_PATH.parent)
    assert out.returncode == 0, out.stderr
    assert "[fault] fault F5" in out.stdout and "[corner] corner signoff_slow" in out.stdout
