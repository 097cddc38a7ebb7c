"""Planted faults F1 and F2 (bench specification, section 10), caught by `compare`.

Each fault is a patch in tests/faults/ (see its README.md) applied with `patch --fuzz=0` to a
copy: of the kit's dfxtp_1 subckt (F1, plain view), of the bench's extracted netlist (F1,
extracted view), of the project (F2, F3, F4). Each must make `compare` exit 1 with strike flags
of kind "moved" or "status" only (CAUGHT_KINDS), never "error", or, for F4, which moves the
worst-node report and no strike, with worst-node flags of kind "moved" or "node" only
(WORST_CAUGHT_KINDS); the unpatched copy must pass. F3 and F4 are run in
tests/test_fault_f3.py and tests/test_fault_f4.py. The moves of every compare are printed
(pytest -s shows them).
"""
from __future__ import annotations

import filecmp
import hashlib
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CELL, ROOT, run_cli
from omen_strike import config
from omen_strike.kit.netlist import Subckt, read_subckt
from omen_strike.kit.nodes import HIGH_RAILS, LOW_RAILS, clock_nets, find_storage_nodes
from omen_strike.kit.pdk import Kit
from omen_strike.store import Store
from test_compare_e2e import STRIKES_PER_CELL, print_moves, run_compare, strike_moves

FAULTS = ROOT / "tests" / "faults"
PATCHES = ("F1_plain.patch", "F1_extracted.patch", "F2.patch", "F3.patch", "F4.patch",
           "predict_x2.patch")
CAUGHT_KINDS = {"moved", "status"}          # strike flags that catch a fault by value
WORST_CAUGHT_KINDS = {"moved", "node"}      # worst-node flags that catch a fault by value
PLAIN_BASELINE = "plain_nightly"


# ------------------------------------------------------------------ applying the patches

def _patch_exe() -> str:
    exe = shutil.which("patch")
    if exe is None:
        pytest.fail("`patch` (Debian package patch) is not on PATH; the planted faults cannot be applied")
    return exe


def _run_patch(args: list[str], what: str) -> None:
    p = subprocess.run([_patch_exe(), "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                        "--reject-file=-", *args], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    if p.returncode != 0:
        raise AssertionError(f"{what}: patch exit {p.returncode}\n{p.stdout}{p.stderr}")


def apply_to_file(patch_file: Path, original: Path, out: Path) -> Path:
    """Write original + patch_file to out; raise AssertionError when a hunk does not apply
    exactly (no fuzz), when the patch looks already applied, or when a file is missing."""
    for f in (patch_file, original):
        if not f.is_file():
            raise AssertionError(f"{f}: file not found")
    _run_patch(["-o", str(out), str(original), "-i", str(patch_file)],
               f"{patch_file.name} on {original}")
    return out


def apply_to_tree(patch_file: Path, root: Path) -> None:
    """Apply patch_file (paths a/..., b/...) inside the folder root."""
    if not patch_file.is_file():
        raise AssertionError(f"{patch_file}: file not found")
    _run_patch(["-p1", "-d", str(root), "-i", str(patch_file)], f"{patch_file.name} in {root}")


def kit_subckt_copy(dest: Path) -> Path:
    """The `.subckt CELL` ... `.ends` block of the kit's netlist, cut into dest."""
    kit = Kit.from_env("sky130A")
    lines = kit.cell_netlist.read_text().splitlines(keepends=True)
    start = [i for i, ln in enumerate(lines) if ln.split()[:2] == [".subckt", CELL]]
    assert len(start) == 1, f"{kit.cell_netlist}: {len(start)} lines '.subckt {CELL}'"
    end = next(i for i in range(start[0], len(lines)) if lines[i].lower().startswith(".ends"))
    dest.write_text("".join(lines[start[0]:end + 1]))
    return dest


# ------------------------------------------------------------------ what F1 must change

def master_loop(kit_sub: Subckt) -> tuple[str, str]:
    """(a, b) of the master loop found by the node finder: a is written by the feedback."""
    clock_pin = config.cell(CELL).clock_pin
    master = [n for n in find_storage_nodes(kit_sub, clock_pin) if n.latch == "master"]
    assert len(master) == 2, master
    return master[0].node, master[0].partner


def feedback_devices(sub: Subckt, a: str, b: str, clock: dict) -> list:
    """The data-gated devices (gate b) of the clocked inverter that drives a: each from a rail
    to a middle net that a clock-gated device of the same polarity connects to a."""
    rails = set(HIGH_RAILS) | set(LOW_RAILS)
    out = []
    for d in sub.devices:
        if d.gate != b:
            continue
        ch = {d.drain, d.source}
        if not ch & rails:
            continue
        rest = ch - rails
        if len(rest) != 1:
            continue
        (mid,) = rest
        if any(e is not d and e.polarity == d.polarity and e.gate in clock
               and {e.drain, e.source} == {mid, a} for e in sub.devices):
            out.append(d)
    return out


def check_only_feedback_l_doubled(before: Subckt, after: Subckt, kit_sub: Subckt) -> list:
    """Assert that `after` is `before` with the l of the two feedback devices doubled and
    nothing else changed; return the names of those two devices."""
    a, b = master_loop(kit_sub)
    clock = clock_nets(kit_sub, config.cell(CELL).clock_pin)
    fb = feedback_devices(before, a, b, clock)
    assert sorted(d.polarity for d in fb) == ["n", "p"], \
        f"{before.path}: feedback devices of {a} found: {[d.name for d in fb]}"
    names = {d.name for d in fb}
    assert before.ports == after.ports
    assert len(before.items) == len(after.items)
    for x, y in zip(before.items, after.items):
        if getattr(x, "name", None) in names:
            assert (x.name, x.terminals, x.model) == (y.name, y.terminals, y.model)
            assert y.params["l"] == pytest.approx(2 * x.params["l"], rel=1e-12), (x.to_line(), y.to_line())
            assert {k: v for k, v in x.params.items() if k != "l"} == \
                {k: v for k, v in y.params.items() if k != "l"}
        else:
            assert x.to_line() == y.to_line()
    return sorted(names)


# ------------------------------------------------------------------ the patches themselves

@pytest.mark.parametrize("name", PATCHES)
def test_patch_says_it_is_a_deliberate_test_bug(name):
    text = (FAULTS / name).read_text()
    assert text.startswith("DELIBERATE TEST BUG"), f"{name}: first line is {text.splitlines()[0]!r}"
    assert "\n--- " in text and "\n+++ " in text and "\n@@ " in text, f"{name}: no unified diff"


def test_f1_plain_patch_doubles_only_the_feedback_devices(tmp_path):
    orig = kit_subckt_copy(tmp_path / "orig.spice")
    patched = apply_to_file(FAULTS / "F1_plain.patch", orig, tmp_path / "patched.spice")
    kit_sub = read_subckt(Kit.from_env("sky130A").cell_netlist, CELL)
    names = check_only_feedback_l_doubled(read_subckt(orig, CELL), read_subckt(patched, CELL), kit_sub)
    print(f"\nF1 plain: l doubled on {names}")


def test_f1_extracted_patch_doubles_only_the_feedback_devices(measured, tmp_path):
    src = measured / "extract" / CELL / f"{CELL}.spice"
    patched = apply_to_file(FAULTS / "F1_extracted.patch", src, tmp_path / "patched.spice")
    kit_sub = read_subckt(Kit.from_env("sky130A").cell_netlist, CELL)
    names = check_only_feedback_l_doubled(read_subckt(src, CELL), read_subckt(patched, CELL), kit_sub)
    print(f"\nF1 extracted: l doubled on {names}")


def test_patch_fails_on_a_garbled_or_patched_target(tmp_path):
    orig = kit_subckt_copy(tmp_path / "orig.spice")
    patch = FAULTS / "F1_plain.patch"
    # a target whose feedback line differs: no hunk may apply loosely
    garbled = tmp_path / "garbled.spice"
    text = orig.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("X14 "))
    garbled.write_text(text.replace(line, line.replace("l=150000u", "l=160000u")))
    with pytest.raises(AssertionError, match="FAILED"):
        apply_to_file(patch, garbled, tmp_path / "out1.spice")
    # a target that already holds the fault
    once = apply_to_file(patch, orig, tmp_path / "once.spice")
    with pytest.raises(AssertionError, match="patch exit"):
        apply_to_file(patch, once, tmp_path / "twice.spice")
    # no target, no patch
    with pytest.raises(AssertionError, match="not found"):
        apply_to_file(patch, tmp_path / "absent.spice", tmp_path / "out2.spice")
    with pytest.raises(AssertionError, match="not found"):
        apply_to_file(FAULTS / "absent.patch", orig, tmp_path / "out3.spice")


def project_copy(dest: Path) -> Path:
    shutil.copytree(ROOT / "omen_strike", dest / "omen_strike",
                    ignore=shutil.ignore_patterns("__pycache__"))
    return dest


def test_f2_patch_changes_only_strike_py(tmp_path):
    proj = project_copy(tmp_path / "proj")
    apply_to_tree(FAULTS / "F2.patch", proj)
    changed = []

    def walk(cmp: filecmp.dircmp, rel: Path):
        assert not cmp.left_only and not cmp.right_only, (rel, cmp.left_only, cmp.right_only)
        changed.extend(str(rel / f) for f in cmp.diff_files)
        for sub, c in cmp.subdirs.items():
            walk(c, rel / sub)

    walk(filecmp.dircmp(ROOT / "omen_strike", proj / "omen_strike",
                        ignore=["__pycache__"]), Path("omen_strike"))
    assert changed == ["omen_strike/strike.py"]
    text = (proj / "omen_strike" / "strike.py").read_text()
    assert "DELIBERATE TEST BUG F2" in text
    with pytest.raises(AssertionError, match="patch exit"):
        apply_to_tree(FAULTS / "F2.patch", proj)          # already applied


# ------------------------------------------------------------------ caught by compare

def assert_caught(run, moves, title):
    print_moves(title, run, moves)
    assert run.returncode == 1, run.output()
    assert run.matched == STRIKES_PER_CELL, run.output()
    assert run.flagged >= 1, run.output()
    assert "error" not in run.flag_kinds, run.output()
    assert set(run.flag_kinds) <= CAUGHT_KINDS, run.output()


def assert_passes(run, moves, title):
    print_moves(title, run, moves)
    assert run.returncode == 0, run.output()
    assert (run.matched, run.passed, run.flagged) == (STRIKES_PER_CELL, STRIKES_PER_CELL, 0), \
        run.output()


def assert_master_opaque_moved(moves, title):
    """F1 weakens the feedback that holds the master loop while it is opaque: at least one
    strike there must be outside the tolerance (the fault is caught where it acts)."""
    hit = [m for m in moves if m.latch == "master" and m.phase == "opaque" and
           (m.base_status != m.cur_status or
            (m.delta_fc is not None and abs(m.delta_fc) > m.tol_fc))]
    assert hit, f"{title}: no master-loop opaque strike moved outside the tolerance"


@pytest.fixture(scope="module")
def plain_measured(tmp_path_factory) -> Path:
    """Strikes only, plain view, saved as baseline PLAIN_BASELINE in its own workspace."""
    ws = tmp_path_factory.mktemp("ws-plain")
    p = run_cli(ws, "measure", "--cells", CELL, "--corner", "nominal", "--view", "plain",
                "--no-timing")
    assert p.returncode == 0, p.stdout + p.stderr[-4000:]
    b = run_cli(ws, "baseline", "save", PLAIN_BASELINE)
    assert b.returncode == 0, b.stdout + b.stderr
    return ws


def test_f1_plain_caught_by_compare(plain_measured, tmp_path):
    orig = kit_subckt_copy(tmp_path / f"{CELL}.spice")
    patched = apply_to_file(FAULTS / "F1_plain.patch", orig, tmp_path / f"{CELL}_F1.spice")
    run = run_compare(plain_measured, PLAIN_BASELINE, "--view", "plain", "--netlist", str(patched))
    moves = strike_moves(plain_measured, PLAIN_BASELINE, run.run_id)
    assert_caught(run, moves, "F1 plain: compare --view plain --netlist <patched copy>")
    assert_master_opaque_moved(moves, "F1 plain")
    run0 = run_compare(plain_measured, PLAIN_BASELINE, "--view", "plain", "--netlist", str(orig))
    assert_passes(run0, strike_moves(plain_measured, PLAIN_BASELINE, run0.run_id),
                  "F1 plain, unpatched copy: compare --view plain --netlist <copy>")


def test_f1_extracted_caught_by_compare(measured, tmp_path):
    src = measured / "extract" / CELL / f"{CELL}.spice"
    orig = tmp_path / f"{CELL}.spice"
    shutil.copyfile(src, orig)
    patched = apply_to_file(FAULTS / "F1_extracted.patch", orig, tmp_path / f"{CELL}_F1.spice")
    run = run_compare(measured, "nightly", "--netlist", str(patched))
    moves = strike_moves(measured, "nightly", run.run_id)
    assert_caught(run, moves, "F1 extracted: compare nightly --netlist <patched copy>")
    assert_master_opaque_moved(moves, "F1 extracted")
    run0 = run_compare(measured, "nightly", "--netlist", str(orig))
    assert_passes(run0, strike_moves(measured, "nightly", run0.run_id),
                  "F1 extracted, unpatched copy: compare nightly --netlist <copy>")


def _sha256(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def test_f2_caught_by_compare(measured, tmp_path):
    proj = project_copy(tmp_path / "proj")
    apply_to_tree(FAULTS / "F2.patch", proj)
    ws = tmp_path / "ws"
    shutil.copytree(measured, ws)
    before = _sha256(measured / "results.sqlite")
    # cwd is the copy too: `python -m` puts the working folder first on sys.path
    run = run_compare(ws, "nightly", python_path=proj, cwd=proj)
    moves = strike_moves(ws, "nightly", run.run_id)
    assert_caught(run, moves, "F2: compare nightly with the patched copy of the project")
    assert _sha256(measured / "results.sqlite") == before, "the session's workspace was changed"
    # Caught by value, for its own reason: every upset strike now reads 1e-3 of its Qcrit,
    # and each is flagged "moved"; the strikes with no upset keep their status.
    upsets = [m for m in moves if m.base_status == "upset"]
    assert upsets and run.flag_kinds == ["moved"] * len(upsets), run.output()
    for m in moves:
        assert m.cur_status == m.base_status, m.line()
    for m in upsets:
        assert m.q_cur / m.q_base == pytest.approx(1e-3, rel=config.limits()["compare_tolerance_rel"]), \
            m.line()
    with Store(ws) as store:
        cur = store.run_strikes(run.run_id)
    assert all(r.bracket_fc[1] == r.qcrit_fc for r in cur if r.status == "upset")
