"""The row of each template as a router sees it: a SITE (LEF) and routing
tracks (OpenROAD make_tracks), both from the rule table.

    python -m urowlift.techlef            # writes lib/<lib>/<lib>_site.lef and _tracks.tcl
"""
from __future__ import annotations

import sys

from . import ROOT
from .magfile import write_atomic
from .rules import RowTemplate, load_rules


def site_lef(t: RowTemplate) -> str:
    return (f"# {t.name}: the core site, from rules/rows.yaml\n"
            "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n"
            "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n"
            f"SITE {t.site_name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {t.site_width:.3f} BY {t.site_height:.3f} ;\nEND {t.site_name}\n\n"
            "END LIBRARY\n")


def tracks_tcl(t: RowTemplate) -> str:
    """li1 on the site grid across and the li1 y pitch up; met1 horizontal
    (one track per met1 pitch: height / pitch per row); met2 on the site grid."""
    m1, li_x, li_y = t.met1_pitch, t.li1_x_pitch, t.li1_y_pitch
    return (f"# {t.name}: routing tracks, from rules/rows.yaml ({t.met1_tracks} met1 tracks per row)\n"
            f"make_tracks li1 -x_offset {t.li1_x_offset:.3f} -x_pitch {li_x:.3f} "
            f"-y_offset {t.li1_y_offset:.3f} -y_pitch {li_y:.3f}\n"
            f"make_tracks met1 -x_offset {t.li1_x_offset:.3f} -x_pitch {li_x:.3f} "
            f"-y_offset {t.met1_offset:.3f} -y_pitch {m1:.3f}\n"
            f"make_tracks met2 -x_offset {t.li1_x_offset:.3f} -x_pitch {li_x:.3f} "
            f"-y_offset {t.met1_offset:.3f} -y_pitch {m1:.3f}\n")


def write_all(root=ROOT) -> list:
    table = load_rules()
    out = []
    for name, t in table.templates.items():
        for suffix, text in (("_site.lef", site_lef(t)), ("_tracks.tcl", tracks_tcl(t))):
            p = root / "lib" / name / f"{name}{suffix}"
            write_atomic(p, text)
            out.append(p)
    return out


if __name__ == "__main__":
    for p in write_all():
        print(f"wrote {p.relative_to(ROOT)}")
    sys.exit(0)
