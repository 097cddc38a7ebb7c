"""omen-strike command line: subcommands only; the work is in commands.py."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from . import __version__
from .errors import OmenError


def usable_cores() -> int:
    """Cores this process may run on (taskset and cgroup CPU sets count), at least 1."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):
        return os.cpu_count() or 1


def _parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="omen-strike", description=(
        "Soft-error critical charge (Qcrit) of sky130_fd_sc_hd sequential cells, with ngspice."))
    p.add_argument("--version", action="version", version=f"omen-strike {__version__}")
    p.add_argument("--workspace", type=Path,
                   default=Path(os.environ.get("OMEN_STRIKE_WORKSPACE", "omen-strike-work")),
                   help="folder for extractions, decks, run folders and results.sqlite "
                        "(env OMEN_STRIKE_WORKSPACE; default ./omen-strike-work)")
    p.add_argument("--jobs", type=int, default=usable_cores(),
                   help="worker processes, one ngspice each (default: the core count)")
    sub = p.add_subparsers(dest="cmd", required=True)

    m = sub.add_parser("measure", help="measure Qcrit of every storage node, state and phase")
    m.add_argument("--cells", required=True, help="comma-separated cell names")
    m.add_argument("--corner", default="nominal")
    m.add_argument("--view", default="extracted", choices=("extracted", "plain"))
    m.add_argument("--options", default="default", help="option set (bench specification, section 4)")
    m.add_argument("--netlist", type=Path, help="SPICE file that replaces the view's netlist of the cell")
    m.add_argument("--no-timing", action="store_true",
                   help="strikes only: no deck sanity, no Liberty grid")

    b = sub.add_parser("baseline", help="save the latest measure run as a named baseline")
    bs = b.add_subparsers(dest="bcmd", required=True)
    save = bs.add_parser("save")
    save.add_argument("name")
    save.add_argument("--run", help="run id (default: the latest measure run)")
    save.add_argument("--replace", action="store_true", help="overwrite a baseline of that name")

    c = sub.add_parser("compare", help="re-measure a baseline under a change and flag moves")
    c.add_argument("name")
    c.add_argument("--options")
    c.add_argument("--corner")
    c.add_argument("--view", choices=("extracted", "plain"))
    c.add_argument("--netlist", type=Path, help="SPICE file that replaces the view's netlist of the cell")

    r = sub.add_parser("report", help="report the latest measure run")
    r.add_argument("--format", required=True, choices=("md", "json", "lib", "csv"))
    r.add_argument("--out", type=Path, help="md: folder for report.md and the plot; csv: file; lib: file or folder")
    r.add_argument("--run", help="run id (default: the latest measure run)")

    f = sub.add_parser("fit", help="FFX fit of Qcrit variation (not built in this release)")
    f.add_argument("--cell")
    f.add_argument("--samples", type=int)
    f.add_argument("--seed", type=int)
    return p


def main(argv=None) -> int:
    args = _parser().parse_args(argv)
    # Every path the bench hands to a tool (Magic, ngspice, OpenSTA, Yosys) is absolute:
    # those tools run in folders of their own, where a relative path means something else.
    args.workspace = args.workspace.resolve()
    if getattr(args, "netlist", None) is not None:
        args.netlist = args.netlist.resolve()
    if getattr(args, "out", None) is not None:
        args.out = args.out.resolve()
    from . import commands
    try:
        if args.cmd == "measure":
            cells = [c.strip() for c in args.cells.split(",") if c.strip()]
            return commands.measure_cmd(cells, args.corner, args.view, args.options,
                                        args.workspace, args.jobs, args.netlist,
                                        timing=not args.no_timing)
        if args.cmd == "baseline":
            return commands.baseline_save(args.name, args.workspace, args.run, args.replace)
        if args.cmd == "compare":
            return commands.compare_cmd(args.name, args.workspace, args.jobs, args.options,
                                        args.corner, args.view, args.netlist)
        if args.cmd == "report":
            return commands.report_cmd(args.format, args.workspace, args.out, args.run)
        if args.cmd == "fit":
            sys.stderr.write("omen-strike fit: not built in this release (FFX, bench specification "
                             "section 10a, stands on the list of unmet figures, unmet.toml)\n")
            return 2
    except OmenError as exc:
        sys.stderr.write(f"omen-strike {args.cmd}: {exc}\n")
        return 2
    return 2


if __name__ == "__main__":
    sys.exit(main())
