"""What every independent check shares: its error, the conditions and tolerances, the kit's
files (all through $PDK_ROOT), the relative comparison and `agree`.

Nothing of tests/independent/ imports omen_strike (test_no_product_import.py checks it)."""
from __future__ import annotations

import math
import os
from pathlib import Path

import pytest

from conftest import CELL


CASES = Path(__file__).resolve().parents[1] / "cases" / "independent"


class IndependentError(Exception):
    """A check of this package could not be made: an input missing or garbled, a tool
    missing, a run that failed. Never a pass."""


# ---------------------------------------------------------------------------------------
# Conditions and tolerances

CORNER = "nominal"          # bench specification, section 3.1: tt, 1.80 V, 25 C
SECTION = "tt"
VDD = 1.8
TEMP_C = 25
KIT_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
# bench specification, section 3.1a: the model library of each model set, under libs.tech
MODEL_FILES = {"continuous": ("combined", "sky130.lib.spice"),
               "discrete": ("ngspice", "sky130.lib.spice")}
STRIKE_MODEL_SET = "continuous"     # section 3.1a: the default of every measurement
WRITTEN_MODEL_SET = "continuous"    # the written tables: measured like the strikes
KIT_PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
VIEWS = ("extracted", "plain")
ARC = "CLK->Q"
NAMES = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
         ("rise", "transition"): "rise_transition", ("fall", "transition"): "fall_transition"}
TABLES = tuple(NAMES.values())
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")
# bench specification, section 9: deck sanity median delay error limits per view
SANITY_LIMITS = {"extracted": 0.10, "plain": 0.25}

# Tolerances. Qcrit: own strikes at 0.97 x and 1.03 x the reported figure. Timing (delay
# and transition, deck sanity and written tables): 1 %; the own figures move by less
# than 0.07 % between largest steps of 0.5 and 0.25 ps (runs of 2026-12-17), and rise
# and fall differ by more than 1 % at every deck-sanity point of the kit's table. Pin
# capacitance: 2 % (CLK and D differ by about 12 %: a swap is caught). Values read from
# the same Liberty file: 1e-9 relative. The injected charge: the charge integral limit
# of bench specification, section 9 (0.005).
QCRIT_MARGIN = 0.03
TIMING_REL = 0.01
PIN_CAP_REL = 0.02
SAME_REL = 1e-9
CHARGE_REL = 0.005
SEARCH_LIMIT_FC = 200.0             # bench specification, section 5.5
TAU_R, TAU_F = 5e-12, 50e-12        # bench specification, section 5.1
D_RAMP_S = 50e-12                   # bench specification, section 5.2

MAX_NGSPICE = 4                     # ngspice processes at a time, at most
NGSPICE_TIMEOUT_S = 1800            # hang guard of one ngspice process
MAGIC_TIMEOUT_S = 300               # hang guard of the Magic run
STRIKES_PER_DECK = 9                # copies of the cell in one strike deck
TIMING_PER_DECK = 4                 # copies of the cell in one timing deck

# Strike instants and sampling (strike_head.sp): the clock rises at 2, 6, 10 ns and falls
# at 4, 8 ns; CLK is high 6..8 ns and low 8..10 ns.
T0_CLK = {1: 7e-9, 0: 9e-9}
STRIKE_STOP_S, STRIKE_TMAX_S = 10.2e-9, 1e-12      # its transient

# Timing deck (timing.sp): half period H = 3 ns + the clock ramp + 20 ns per pF of load.
H_BASE_S = 3e-9
H_S_PER_PF = 20e-9


# ---------------------------------------------------------------------------------------
# Kit files (all through $PDK_ROOT)

def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise IndependentError("PDK_ROOT is not set: the kit cannot be found")
    p = Path(root).resolve() / "sky130A"
    if not p.is_dir():
        raise IndependentError(f"{p}: no sky130A kit under PDK_ROOT")
    return p


def kit_file(what: str, *parts: str) -> Path:
    p = pdk_root().joinpath(*parts)
    if not p.is_file():
        raise IndependentError(f"{p}: the kit's {what} is missing")
    return p


def model_lib(model_set: str) -> Path:
    if model_set not in MODEL_FILES:
        raise IndependentError(f"model set {model_set!r} is not one of bench specification, "
                               f"section 3.1a ({', '.join(MODEL_FILES)})")
    return kit_file(f"model library of the {model_set} set", "libs.tech", *MODEL_FILES[model_set])


# The section the own decks read (own_section_lib): the kit's section SECTION of the model
# set's library, every line in order and every include made absolute, but the corner file
# corners/<SECTION>.spice, of which only its includes of the special FETs are kept (its other
# includes are the kit's legacy discrete models, "RF, vpp caps, SONOS, and SRAM", which no
# cell here uses; parsing them took about 8 s of every ngspice process). test_machinery.py
# runs one own deck with it and with the kit's whole library: the same measurements.
SPECIAL_FET_MARK = "sky130_fd_pr__special_"
_OWN_SECTION: dict = {}


def own_section_lib(model_set: str) -> Path:
    """The section file of the own decks (comment above), written once per process into a
    temporary folder; the discrete set's library is read whole (it has no such corner file)."""
    import re
    import tempfile
    lib = model_lib(model_set)
    if model_set != "continuous":
        return lib
    if model_set in _OWN_SECTION and _OWN_SECTION[model_set].is_file():
        return _OWN_SECTION[model_set]
    lines = lib.read_text(errors="replace").splitlines()
    start = [i for i, l in enumerate(lines) if re.match(rf"^\.lib\s+{SECTION}\s*$", l, re.I)]
    if len(start) != 1:
        raise IndependentError(f"{lib}: {len(start)} sections '.lib {SECTION}'")
    end = next((i for i in range(start[0] + 1, len(lines)) if re.match(r"^\.endl", lines[i], re.I)),
               None)
    if end is None:
        raise IndependentError(f"{lib}: section {SECTION} has no .endl")
    corner = (lib.parent / "corners" / f"{SECTION}.spice").resolve()
    out, corners_seen = [f"* own section of {lib} (tests/independent/common.py)", f".lib {SECTION}"], 0
    for line in lines[start[0] + 1:end]:
        m = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.I)
        if not m:
            out.append(line)
            continue
        target = (lib.parent / m.group(1).strip("\"'")).resolve()
        if not target.is_file():
            raise IndependentError(f"{lib}: section {SECTION} includes {target}, which is missing")
        if target != corner:
            out.append(f'.include "{target}"')
            continue
        corners_seen += 1
        for sub in target.read_text(errors="replace").splitlines():
            n = re.match(r"^\s*\.include\s+(\S+)\s*$", sub, re.I)
            if n and SPECIAL_FET_MARK in n.group(1):
                out.append(f'.include "{(target.parent / n.group(1).strip(chr(34))).resolve()}"')
    if corners_seen != 1:
        raise IndependentError(f"{lib}: section {SECTION} includes {corner} {corners_seen} times")
    out.append(f".endl {SECTION}")
    folder = Path(tempfile.mkdtemp(prefix="omen-independent-models-"))
    path = folder / f"own-{model_set}-{SECTION}.spice"
    path.write_text("\n".join(out) + "\n")
    _OWN_SECTION[model_set] = path
    return path


def kit_liberty() -> Path:
    return kit_file("tt Liberty", "libs.ref", "sky130_fd_sc_hd", "lib", KIT_LIBERTY)


def kit_netlist() -> Path:
    return kit_file("cell netlist", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def kit_layout(cell: str = CELL) -> Path:
    return kit_file("layout of the cell", "libs.ref", "sky130_fd_sc_hd", "mag", f"{cell}.mag")


def kit_magicrc() -> Path:
    return kit_file("Magic set-up", "libs.tech", "magic", "sky130A.magicrc")


# ---------------------------------------------------------------------------------------
# Comparisons (each returns a list of problems, at most one per item; empty = agrees)

def _finite(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def rel_err(what: str, reported, independent, rel: float) -> str | None:
    """None when |reported - independent| <= rel * |independent|, else the reason."""
    if not _finite(reported):
        return f"{what}: reported value {reported!r} is not a number"
    if not _finite(independent) or independent == 0:
        return f"{what}: independent value {independent!r} is not a usable number"
    err = (reported - independent) / abs(independent)
    if abs(err) > rel:
        return (f"{what}: reported {reported:.6g}, independent {independent:.6g}, "
                f"error {err:+.3%} beyond {rel:.3g}")
    return None


def rel_problems(what: str, reported, independent, rel: float) -> list[str]:
    r = rel_err(what, reported, independent, rel)
    return [] if r is None else [r]


def agree(problems: list[str]) -> None:
    """Fail naming every problem (an empty list: the figures agree)."""
    if problems:
        pytest.fail(f"{len(problems)} problem(s):\n" + "\n".join(problems), pytrace=False)


def _level(v: float) -> int | None:
    """A logic level: 0 below 20 % of vdd, 1 above 80 %, else None."""
    return 0 if v < 0.2 * VDD else 1 if v > 0.8 * VDD else None
