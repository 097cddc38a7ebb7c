"""Find a kit's files through $PDK_ROOT (bench specification, section 8.1).

No path of a machine is written here: every path is built from $PDK_ROOT and
the kit name. A missing variable, folder, file or cell raises KitError naming it.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from ..errors import KitError

# Per kit: the standard-cell library and the files the bench reads, relative to
# $PDK_ROOT/<kit>. Only sky130A is laid out in this release.
_LAYOUT = {
    "sky130A": {
        "library": "sky130_fd_sc_hd",
        "model_lib": "libs.tech/combined/sky130.lib.spice",
        "magicrc": "libs.tech/magic/sky130A.magicrc",
    },
}

_SUBCKT_RE = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def _need_file(path: Path, what: str) -> Path:
    if not path.is_file():
        raise KitError(f"kit file missing: {what} {path}")
    return path


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path        # $PDK_ROOT/<name>

    @classmethod
    def from_env(cls, name: str = "sky130A") -> "Kit":
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("environment variable PDK_ROOT is not set (needed to find kit "
                           f"'{name}')")
        root = Path(pdk_root) / name
        if not root.is_dir():
            raise KitError(f"kit '{name}' not found: no folder {root} under PDK_ROOT")
        if name not in _LAYOUT:
            raise KitError(f"kit '{name}' is in PDK_ROOT but the bench does not know its "
                           f"layout (known: {', '.join(sorted(_LAYOUT))})")
        return cls(name=name, root=root)

    # -- library layout -------------------------------------------------------
    @property
    def library(self) -> str:
        return _LAYOUT[self.name]["library"]

    @property
    def _libref(self) -> Path:
        return self.root / "libs.ref" / self.library

    # -- files ------------------------------------------------------------------
    @property
    def model_lib(self) -> Path:
        return _need_file(self.root / _LAYOUT[self.name]["model_lib"], "model library")

    @property
    def cell_netlist(self) -> Path:
        return _need_file(self._libref / "spice" / f"{self.library}.spice", "cell netlist")

    @property
    def magicrc(self) -> Path:
        return _need_file(self.root / _LAYOUT[self.name]["magicrc"], "Magic set-up")

    @property
    def gds(self) -> Path:
        return _need_file(self._libref / "gds" / f"{self.library}.gds", "GDS")

    def liberty(self, liberty_corner: str) -> Path:
        """Shipped Liberty of a corner, e.g. 'tt_025C_1v80'."""
        return _need_file(self._libref / "lib" / f"{self.library}__{liberty_corner}.lib",
                          f"Liberty of corner '{liberty_corner}'")

    def mag(self, cell: str) -> Path:
        """Magic layout of a cell (libs.ref/<library>/mag/<cell>.mag)."""
        self.check_cell(cell)
        return _need_file(self._libref / "mag" / f"{cell}.mag", f"layout of cell {cell}")

    # -- cells ------------------------------------------------------------------
    @cached_property
    def cells(self) -> frozenset:
        """Names of the subcircuits in the kit's cell netlist."""
        text = self.cell_netlist.read_text(errors="replace")
        return frozenset(_SUBCKT_RE.findall(text))

    def check_cell(self, cell: str) -> str:
        if cell not in self.cells:
            raise KitError(f"cell {cell} is not in the kit's cell netlist {self.cell_netlist}")
        return cell
