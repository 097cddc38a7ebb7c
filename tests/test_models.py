"""The model library the decks read (omen_strike/decks/models.py): the kit's section with the
legacy discrete models left out, the same transients as the kit's own library, and a clear
refusal of a netlist whose device the written library does not define."""
from __future__ import annotations

import dataclasses
import multiprocessing as mp
import re
import shutil
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from omen_strike import config
from omen_strike.decks.files import files_read
from omen_strike.decks.models import (check_models, deck_library, defined_models,
                                      library_text)
from omen_strike.errors import NetlistError
from omen_strike.kit import Kit, read_subckt

CELL = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture(scope="module")
def kit():
    return Kit.from_env("sky130A")


def _includes(text: str) -> list[str]:
    return [m.group(1).strip('"') for m in re.finditer(r"^\.include\s+(\S+)\s*$", text, re.M)]


@pytest.mark.parametrize("section", sorted({c.model_section for c in config.corners().values()}))
def test_written_section_keeps_the_kits_lines_but_the_legacy_models(kit, section, tmp_path):
    text = library_text(kit.model_lib, section)
    lib_dir = kit.model_lib.parent
    kit_lines = [l for l in _section(kit.model_lib, section)]
    # every .param line of the kit's section, in order
    params = [l for l in kit_lines if l.lower().startswith(".param")]
    assert [l for l in text.splitlines() if l.lower().startswith(".param")] == params
    incs = _includes(text)
    assert all(Path(p).is_absolute() and Path(p).is_file() for p in incs)
    corner_file = (lib_dir / "corners" / f"{section}.spice").resolve()
    assert str(corner_file) not in incs
    # the corner file's special FETs are kept, nothing else of it
    kept = [p for p in incs if "sky130_fd_pr__special_" in p]
    assert len(kept) == 4, kept
    lib = deck_library(kit.model_lib, section, tmp_path)
    assert lib.read_text() == text and lib.parent == tmp_path / "models"
    read = [str(p) for p in files_read(f'.lib "{lib}" {section}', tmp_path)]
    assert not any(p.endswith(("/all.spice", "/legacy.spice", "/nonfet.spice", "/rf.spice")) for p in read)
    # the other includes are the kit's, in its order
    others = [str((lib_dir / _unq(l.split()[1])).resolve()) for l in kit_lines
              if l.lower().startswith(".include") and (lib_dir / _unq(l.split()[1])).resolve() != corner_file]
    assert [p for p in incs if p not in kept] == others


def _unq(s):
    return s.strip("\"'")


def _section(path: Path, section: str) -> list[str]:
    out, inside = [], False
    for line in path.read_text().splitlines():
        if re.match(rf"^\.lib\s+{section}\s*$", line, re.I):
            inside = True
        elif inside and re.match(r"^\.endl", line, re.I):
            return out
        elif inside:
            out.append(line)
    raise AssertionError(f"no section {section}")


def test_the_cells_devices_are_defined(kit, tmp_path):
    lib = deck_library(kit.model_lib, "tt", tmp_path)
    have = defined_models(lib, "tt")
    for name, c in config.cells().items():
        if c.built:
            sub = read_subckt(kit.cell_netlist, name)
            check_models(sub, lib, "tt")
            assert {d.model.lower() for d in sub.devices} <= set(have)


def test_a_device_the_library_lacks_is_refused_by_name(kit, tmp_path):
    lib = deck_library(kit.model_lib, "tt", tmp_path)
    sub = read_subckt(kit.cell_netlist, CELL)
    dev = sub.devices[3]
    bad = dataclasses.replace(sub, items=[dataclasses.replace(dev, model="sky130_fd_pr__nokit_fet")
                                          if it is dev else it for it in sub.items])
    with pytest.raises(NetlistError, match="sky130_fd_pr__nokit_fet"):
        check_models(bad, lib, "tt")


def _garbled_kit(tmp_path: Path, kit, edit) -> Path:
    """A copy of the kit's library file beside links to its folders, with `edit` applied."""
    dst = tmp_path / "combined"
    dst.mkdir()
    for p in kit.model_lib.parent.iterdir():
        if p.name != kit.model_lib.name:
            (dst / p.name).symlink_to(p)
    (dst / kit.model_lib.name).write_text(edit(kit.model_lib.read_text()))
    return dst / kit.model_lib.name


@pytest.mark.parametrize("edit,match", [
    (lambda t: t.replace(".include corners/tt.spice\n", "", 1), "0 times, not once"),
    (lambda t: t.replace(".include corners/tt.spice\n", ".include corners/tt.spice\n.include corners/tt.spice\n", 1), "2 times"),
    (lambda t: t.replace(".include continuous/models_fet.spice", ".include continuous/models_nofile.spice", 1), "missing"),
    (lambda t: t.replace(".lib tt\n", ".lib tx\n", 1), "no section"),
])
def test_a_garbled_kit_library_is_refused(kit, tmp_path, edit, match):
    lib = _garbled_kit(tmp_path, kit, edit)
    assert lib.read_text() != kit.model_lib.read_text()
    with pytest.raises(NetlistError, match=match):
        library_text(lib, "tt")


def _strike_waves(deck, run_dir: str, node: str) -> tuple:
    """In a spawned process: the transient of a 5 fC strike at `node` (opaque phase, state 1)."""
    from omen_strike.engine.ngspice import NgSpice
    from omen_strike.engine.session import DeckSession
    from omen_strike.results import StrikeSpec
    from omen_strike.strike import NodeStriker
    s = DeckSession(NgSpice.get(Path(run_dir)), deck)
    got = {}
    run = s.run

    def keep(nets, senses=(), tstop=None):
        w = run(nets, senses, tstop)
        got["w"] = w
        return w
    s.run = keep
    st = NodeStriker(s, StrikeSpec(CELL, "nominal", "default", "plain", node, "master", 1, "opaque"))
    st.prepare()
    st.run(5.0)
    w = got["w"]
    return w.time, w.v[deck.output_net], w.v["x_" + node]


def test_same_transient_as_with_the_kits_library(kit, tmp_path):
    """A 5 fC strike of dfxtp_1 (plain view) with the written library and with the kit's
    own: the same time points and the same voltages, bit for bit."""
    from omen_strike.decks.deck import strike_deck
    from omen_strike.kit.nodes import find_storage_nodes
    cs = config.cell(CELL)
    nodes = find_storage_nodes(read_subckt(kit.cell_netlist, CELL), cs.clock_pin)
    args = (kit.name, cs, config.corner("nominal"), config.option_set("default"), "plain")
    written = strike_deck(*args, deck_library(kit.model_lib, "tt", tmp_path), kit.cell_netlist,
                          nodes[:1], tmp_path / "written")
    full = strike_deck(*args, kit.model_lib, kit.cell_netlist, nodes[:1], tmp_path / "full")
    assert written.text != full.text
    ctx = mp.get_context("spawn")
    with ProcessPoolExecutor(max_workers=2, mp_context=ctx) as ex:
        a = ex.submit(_strike_waves, written, str(tmp_path / "run-w"), nodes[0].node)
        b = ex.submit(_strike_waves, full, str(tmp_path / "run-f"), nodes[0].node)
        (ta, qa, na), (tb, qb, nb) = a.result(timeout=600), b.result(timeout=600)
    assert ta.size > 100
    assert np.array_equal(ta, tb) and np.array_equal(qa, qb) and np.array_equal(na, nb)
