"""Which flip-flops of an RTL design Yosys maps onto a Liberty's cells.

    python -m urowlift.ffmap LIBERTY TOP FILE.v [FILE.v ...]

`synth -flatten` then `dfflibmap -liberty` (as the OpenROAD flow's synthesis does);
dfflibmap legalises what the library lacks (a synchronous reset becomes logic before
a plain flip-flop, an asynchronous set a reset flip-flop between inverters).  Any
$_DFF*/$_SDFF*/$_DFFE*/$_ALDFF*/$_DFFSR* cell left afterwards is a flip-flop the
library could not take."""
from __future__ import annotations

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

FF_TYPE = re.compile(r"^\$_(S?DFF|DFFE|SDFFE|SDFFCE|ALDFF|DFFSR|DFFSRE)\w*_$")


def mapped(liberty: Path, top: str, files: list[Path]) -> dict[str, int]:
    """Cell type -> count after dfflibmap (the design's flat netlist)."""
    with tempfile.TemporaryDirectory() as tmp:
        stat = Path(tmp) / "stat.txt"
        script = [*(f"read_verilog {f}" for f in files), f"synth -top {top} -flatten",
                  f"dfflibmap -liberty {liberty}", f"tee -q -o {stat} stat"]
        r = subprocess.run(["yosys", "-q", "-p", "; ".join(script)], capture_output=True,
                           text=True, env={**os.environ, "TMPDIR": "/tmp", "TERM": "dumb"})
        if r.returncode:
            raise RuntimeError(f"yosys failed: {r.stderr[-2000:]}")
        counts = {}
        for line in stat.read_text().splitlines():
            m = re.match(r"^\s+(\d+)\s+(\S+)\s*$", line)
            if m:
                counts[m.group(2)] = counts.get(m.group(2), 0) + int(m.group(1))
        return counts


def unmapped(counts: dict[str, int]) -> dict[str, int]:
    return {c: n for c, n in counts.items() if FF_TYPE.match(c)}


def main(argv=None) -> int:
    a = argv if argv is not None else sys.argv[1:]
    counts = mapped(Path(a[0]), a[1], [Path(x) for x in a[2:]])
    for c, n in sorted(counts.items()):
        print(f"{n:6d} {c}")
    bad = unmapped(counts)
    if bad:
        print(f"unmapped flip-flops: {bad}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
