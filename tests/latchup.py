"""Latch-up spacing of a drawn cell: the parts of its transistors' active area that lie farther
from a tie than the kit's limits LU.a and LU.b allow.

usage: latchup.py CELL.gds

The kit's main deck flags an N+ active area under LU.b only when no part of it comes near a
tie; this script flags each part that lies beyond the limit, which is what the rules' text asks. It prints one
line for each rule, 'LU.a N' and 'LU.b N', with N the number of such parts, and then each part.
It reads the limits from the kit's DRC rule values, and runs in KLayout's Python.
"""
import json
import os
import sys

import klayout.db as db

RULES = "/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)

limits = json.load(open(os.environ["PDK_ROOT"] + RULES))["drc_rules"]
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()


def region(layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def grown(ties, limit):
    """The ties grown by the limit in octagonal steps of 0.5 um, as the kit's deck grows them."""
    step = int(round(0.5 / layout.dbu))
    for _ in range(int(round(limit / 0.5))):
        ties = ties.sized(step, step, 2)
    return ties


activ, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
cases = {
    # P+ active in an n-well, against the well's n+ ties
    "LU.a": (activ & psd & nwell, (activ & nwell) - psd, float(limits["LU_a"])),
    # N+ active outside the n-wells, against the substrate's p+ ties
    "LU.b": (activ - psd - nwell, (activ & psd) - nwell, float(limits["LU_b"])),
}
for rule, (active, ties, limit) in cases.items():
    far = active - grown(ties, limit)
    print(f"{rule} {far.count()}")
    for part in far.each():
        box = part.bbox()
        print(f"  {rule} part ({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f}) to "
              f"({box.right * layout.dbu:.2f}, {box.top * layout.dbu:.2f}) um, over {limit} um from a tie")
