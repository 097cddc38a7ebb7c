"""Magic extraction (omen_strike/kit/extract.py). Runs Magic (one process at a time)
and, for the instantiation check, ngspice once."""
from __future__ import annotations

import dataclasses
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from omen_strike.errors import KitError, NetlistError
from omen_strike.kit import Kit, read_subckt
from omen_strike.kit import extract as ex
from omen_strike.kit.nodes import check_nodes_exist, find_storage_nodes

DFF = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture(scope="module")
def kit():
    return Kit.from_env()


@pytest.fixture(scope="module")
def kit_dff(kit):
    return read_subckt(kit.cell_netlist, DFF)


@pytest.fixture(scope="module")
def first(kit, tmp_path_factory):
    ws = tmp_path_factory.mktemp("ws1")
    return ws, ex.extract_cell(kit, DFF, ws)


def test_extracted_file(kit, kit_dff, first):
    ws, e = first
    assert e.path == ws / "extract" / DFF / f"{DFF}.spice" and e.path.is_file()
    assert e.source == kit.mag(DFF)
    assert re.fullmatch(r"\d+\.\d+\.\d+", e.magic_version)
    assert re.fullmatch(r"[0-9a-f]{64}", e.canonical_hash)
    assert e.reused is False and e.size_changes == () and e.renamed_nets == {}
    sub = e.subckt()
    assert sub.ports == kit_dff.ports                  # kit's port order
    assert len(sub.devices) == len(kit_dff.devices) == 24
    for d in sub.devices:                              # junction areas and perimeters
        for p in ("ad", "as", "pd", "ps", "w", "l"):
            assert isinstance(d.params.get(p), float), (d.name, p)
    caps = sub.capacitors
    assert len(caps) >= 50                             # wiring capacitance kept (90 measured)
    assert any("VNB" in c.nodes for c in caps) and any("VPB" in c.nodes for c in caps)
    assert not [it for it in sub.elements if it.kind == "R"]   # no resistors
    assert set(sub.nets()) == set(kit_dff.nets())      # same node names as the kit's netlist
    # sizes in um: every device equals the kit's device on the same terminals
    assert ex.compare_sizes(DFF, kit_dff, sub) == []
    assert ex.canonical_hash(e.path.read_text()) == e.canonical_hash


def test_capacitor_count_equals_magic_output(first):
    ws, e = first
    raw = read_subckt(ws / "extract" / DFF / "run" / f"{DFF}.magic.spice", DFF)
    assert len(e.subckt().capacitors) == len(raw.capacitors)
    total = lambda s: sum(c.value for c in s.capacitors)
    assert total(e.subckt()) == pytest.approx(total(raw), rel=1e-12)


def test_storage_nodes_exist_in_extraction(kit_dff, first):
    nodes = find_storage_nodes(kit_dff, "CLK")
    check_nodes_exist(DFF, nodes, first[1].subckt())
    # the extracted netlist gives the same loops by structure
    assert find_storage_nodes(first[1].subckt(), "CLK") == nodes


def test_two_magic_runs_same_hash(kit, first, tmp_path):
    e2 = ex.extract_cell(kit, DFF, tmp_path)
    assert e2.reused is False
    assert e2.canonical_hash == first[1].canonical_hash
    assert e2.path.read_text() == first[1].path.read_text()


def test_canonical_text_ignores_capacitor_order(first):
    sub = first[1].subckt()
    devs = sub.devices
    caps = list(sub.capacitors)
    rng = random.Random(3)
    texts = set()
    for order in (caps, list(reversed(caps)), rng.sample(caps, len(caps))):
        # also swap the two nodes of every other capacitor
        swapped = [dataclasses.replace(c, nodes=c.nodes[::-1], tokens=(c.tokens[1], c.tokens[0])
                                       + tuple(c.tokens[2:])) if i % 2 else c
                   for i, c in enumerate(order)]
        s = dataclasses.replace(sub, items=list(devs) + swapped)
        texts.add(ex.canonical_text(s, sub.ports))
    assert len(texts) == 1


def test_reuse(kit, first):
    ws, e = first
    again = ex.extract_cell(kit, DFF, ws)
    assert again.reused is True and again.canonical_hash == e.canonical_hash


def copy_ws(ws, tmp_path):
    dst = tmp_path / "ws"
    shutil.copytree(ws, dst)
    return dst


def test_reuse_refused_after_script_change(kit, first, tmp_path, monkeypatch):
    ws = copy_ws(first[0], tmp_path)
    changed = tmp_path / "extract.tcl"
    changed.write_text(ex.TEMPLATE.read_text() + "# changed\n")
    monkeypatch.setattr(ex, "TEMPLATE", changed)
    e = ex.extract_cell(kit, DFF, ws)
    assert e.reused is False and e.canonical_hash == first[1].canonical_hash


def test_reuse_refused_after_magic_version_change(kit, first, tmp_path, monkeypatch):
    ws = copy_ws(first[0], tmp_path)
    real = ex.magic_version()
    monkeypatch.setattr(ex, "magic_version", lambda: real + "-other")
    e = ex.extract_cell(kit, DFF, ws)
    assert e.reused is False and e.magic_version == real + "-other"


def test_reuse_refused_when_output_edited(kit, first, tmp_path):
    ws = copy_ws(first[0], tmp_path)
    out = ws / "extract" / DFF / f"{DFF}.spice"
    out.write_text(out.read_text().replace("w=0.65", "w=0.66", 1))
    e = ex.extract_cell(kit, DFF, ws)
    assert e.reused is False and e.canonical_hash == first[1].canonical_hash


def test_reuse_refused_after_layout_hash_change(kit, first, tmp_path):
    ws = copy_ws(first[0], tmp_path)
    meta = ws / "extract" / DFF / "extract.json"
    meta.write_text(meta.read_text().replace('"layout_sha256": "', '"layout_sha256": "0', 1))
    e = ex.extract_cell(kit, DFF, ws)
    assert e.reused is False and e.canonical_hash == first[1].canonical_hash


def test_reuse_refused_when_metadata_garbled(kit, first, tmp_path):
    ws = copy_ws(first[0], tmp_path)
    (ws / "extract" / DFF / "extract.json").write_text("{not json")
    assert ex.extract_cell(kit, DFF, ws).reused is False


def test_failed_magic_run_raises_with_tail(kit, tmp_path):
    bad = tmp_path / "layout" / f"{DFF}.mag"
    bad.parent.mkdir()
    bad.write_text("magic\ntech sky130A\ngarbage here\n")
    with pytest.raises(KitError) as exc:
        ex.extract_from_file(kit, DFF, bad, tmp_path / "ws")
    msg = str(exc.value)
    assert "Magic failed" in msg and DFF in msg and "format error" in msg


def test_missing_layout_file(kit, tmp_path):
    with pytest.raises(KitError, match="nothere.mag"):
        ex.extract_from_file(kit, DFF, tmp_path / "nothere.mag", tmp_path)


def test_magic_not_on_path(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitError, match="not on PATH"):
        ex.extract_cell(kit, DFF, tmp_path)


def longer_gate_copy(kit, folder: Path) -> Path:
    """The kit's dfxtp_1 layout with one nfet channel (x 562..592, the clocked
    device X15 of the master feedback) made 0.15 um longer into its drain."""
    text = kit.mag(DFF).read_text()
    a, b = "rect 562 47 592 119\n", "rect 592 47 661 119\n"
    assert text.count(a) == 1 and text.count(b) == 1
    text = text.replace(a, "rect 562 47 622 119\n").replace(b, "rect 622 47 661 119\n")
    folder.mkdir(parents=True)
    out = folder / f"{DFF}.mag"
    out.write_text(text)
    return out


def test_extract_from_changed_layout(kit, first, tmp_path):
    lay = longer_gate_copy(kit, tmp_path / "fault")
    ws = first[0]
    e = ex.extract_from_file(kit, DFF, lay, ws)
    assert e.source == lay and e.path.parent != first[1].path.parent
    assert len(e.size_changes) == 1
    assert "l=0.3" in e.size_changes[0] and "l=0.15" in e.size_changes[0]
    # Magic names this internal net by a corner of its geometry, so it moved
    assert e.renamed_nets == {"a_592_47#": "a_611_119#"}
    # the kit layout's extraction is untouched and still reused
    assert ex.extract_cell(kit, DFF, ws).reused is True


def test_kit_layout_must_match_kit_sizes(kit, kit_dff, first):
    sub = first[1].subckt()
    items = [dataclasses.replace(it, params={**it.params, "l": 0.3}) if it.name == "X16" else it
             for it in sub.items]
    with pytest.raises(NetlistError, match="X16"):
        ex._check(kit, DFF, kit.mag(DFF), kit_dff, dataclasses.replace(sub, items=items))


def scaled(sub, name, param, factor):
    items = [dataclasses.replace(it, params={**it.params, param: it.params[param] * factor})
             if getattr(it, "name", None) == name else it for it in sub.items]
    return dataclasses.replace(sub, items=items)


@pytest.mark.parametrize("factor", [10.0, 10.01, 0.1, 0.0999, 1e6, 1e-6])
def test_unit_error_raises(kit_dff, factor):
    for param in ("w", "l"):
        with pytest.raises(NetlistError, match="unit error"):
            ex.compare_sizes(DFF, kit_dff, scaled(kit_dff, "X9", param, factor))


@pytest.mark.parametrize("factor", [9.99, 0.1001, 2.0, 0.5, 1 + 2e-9])
def test_size_change_recorded(kit_dff, factor):
    changes = ex.compare_sizes(DFF, kit_dff, scaled(kit_dff, "X9", "l", factor))
    assert len(changes) == 1 and "X9" in changes[0]


@pytest.mark.parametrize("factor", [1.0, 1 + 1e-10, 1 - 1e-10])
def test_equal_sizes(kit_dff, factor):
    assert ex.compare_sizes(DFF, kit_dff, scaled(kit_dff, "X9", "w", factor)) == []


def test_all_units_wrong(kit_dff):
    items = [dataclasses.replace(d, params={k: v * 1e-6 for k, v in d.params.items()})
             for d in kit_dff.devices]
    with pytest.raises(NetlistError, match="unit error"):
        ex.compare_sizes(DFF, kit_dff, dataclasses.replace(kit_dff, items=items))


def test_device_without_counterpart(kit_dff):
    items = [dataclasses.replace(d, gate="a_27_47#") if d.name == "X9" else d
             for d in kit_dff.devices]
    with pytest.raises(NetlistError, match="X9"):
        ex.compare_sizes(DFF, kit_dff, dataclasses.replace(kit_dff, items=items))


def test_missing_size_parameter(kit_dff):
    items = [dataclasses.replace(d, params={"w": d.params["w"]}) if d.name == "X9" else d
             for d in kit_dff.devices]
    with pytest.raises(NetlistError, match="X9 has no numeric l"):
        ex.compare_sizes(DFF, kit_dff, dataclasses.replace(kit_dff, items=items))


def test_port_mismatch(kit_dff):
    ex.check_ports(DFF, kit_dff, dataclasses.replace(kit_dff, ports=kit_dff.ports[::-1]))
    with pytest.raises(NetlistError, match="VPB"):
        ex.check_ports(DFF, kit_dff, dataclasses.replace(
            kit_dff, ports=[p for p in kit_dff.ports if p != "VPB"]))
    with pytest.raises(NetlistError, match="VSUBS"):
        ex.check_ports(DFF, kit_dff, dataclasses.replace(kit_dff, ports=kit_dff.ports + ["VSUBS"]))


def test_deck_instantiates_extracted_cell(kit, kit_dff, first, tmp_path):
    """A transient deck with the kit's port order: Q takes D at the rising edge."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    pins = {"CLK": "clk", "D": "d", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd",
            "Q": "q"}
    deck = tmp_path / "deck.sp"
    deck.write_text(f"""* extracted {DFF} in a deck
.lib {kit.model_lib} tt
.include {first[1].path}
VDD vdd 0 1.8
VD d 0 PULSE(0 1.8 3n 50p 50p 10n 20n)
VC clk 0 PULSE(0 1.8 1n 50p 50p 2n 4n)
X1 {' '.join(pins[p] for p in kit_dff.ports)} {DFF}
CL q 0 2f
.tran 10p 10n
.control
run
meas tran qlow find v(q) at=4.5n
meas tran qhigh find v(q) at=9n
quit
.endc
.end
""")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         timeout=300, cwd=tmp_path)
    text = out.stdout + out.stderr
    assert out.returncode == 0, text[-2000:]
    vals = dict(re.findall(r"^(qlow|qhigh)\s*=\s*(\S+)", text, re.M))
    assert set(vals) == {"qlow", "qhigh"}, text[-2000:]
    assert float(vals["qlow"]) < 0.18 and float(vals["qhigh"]) > 1.62
