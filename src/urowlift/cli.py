"""urowlift: one command for the library's tools.

    urowlift retarget inv_1 --from urow272 --to urow333
    urowlift signoff lvs --lib urow272 --cell inv_1
    urowlift characterize [--corner tt_025C_1v80]
    urowlift block run combo | report
    urowlift unmet [--all | --strict]
    urowlift kitref compare inv_1 --lib urow333 --load 10f

Each subcommand is the main() of one module (python -m urowlift.<module> does
the same); `urowlift <subcommand> --help` lists its options.
"""
from __future__ import annotations

import importlib
import sys

# subcommand -> (module, one line)
COMMANDS = {
    "retarget": ("retarget", "lift cells from one row to another (urow272 -> urow333)"),
    "signoff": ("signoff", "one sign-off step of one cell (sch, drc, klayout, ext, lvs, lef)"),
    "characterize": ("characterize", "Liberty, Verilog and timing models at three corners"),
    "block": ("block", "route and sign off the urow333 blocks"),
    "unmet": ("unmet", "measure every target of rules/targets.yaml; the table of unmet ones"),
    "kitref": ("kitref", "the kit hs reference bench: extract, measure, compare"),
    "sim": ("sim", "extracted simulation of one cell against its Verilog model"),
    "compare-rows": ("compare_rows", "the before/after table of the retarget"),
    "report": ("report", "the sign-off table of a library"),
}


def usage() -> str:
    w = max(map(len, COMMANDS))
    return ("usage: urowlift <command> [options]\n\ncommands:\n"
            + "".join(f"  {k:<{w}}  {v[1]}\n" for k, v in COMMANDS.items())
            + "\nurowlift <command> --help for its options\n")


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else list(argv)
    if not args or args[0] in ("-h", "--help", "help"):
        sys.stdout.write(usage())
        return 0 if args else 2
    cmd, rest = args[0], args[1:]
    if cmd not in COMMANDS:
        sys.stderr.write(f"urowlift: unknown command {cmd!r}\n\n{usage()}")
        return 2
    mod = importlib.import_module(f"urowlift.{COMMANDS[cmd][0]}")
    sys.argv = [f"urowlift {cmd}", *rest]
    try:
        return mod.main(rest) or 0
    except SystemExit as e:          # argparse's --help and usage errors
        return e.code if isinstance(e.code, int) else (0 if e.code is None else 1)


if __name__ == "__main__":
    sys.exit(main())
