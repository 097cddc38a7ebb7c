"""Liberty files: read (parse), table lookup (interp), write (write), and the
OpenSTA / Yosys checks and the off-grid gate (check)."""
from .interp import lookup, lookup_by_variable
from .parse import Cell, Header, Library, Pin, Sequential, Table, Timing, read_library
from .write import WrittenArc, WrittenCell, WrittenLibrary, qcrit_min, readback_mismatches, render, write_library

__all__ = [
    "lookup", "lookup_by_variable",
    "Cell", "Header", "Library", "Pin", "Sequential", "Table", "Timing", "read_library",
    "WrittenArc", "WrittenCell", "WrittenLibrary", "qcrit_min", "readback_mismatches", "render",
    "write_library",
]
