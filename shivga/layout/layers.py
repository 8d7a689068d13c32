"""SKY130 GDS layers"""

from __future__ import annotations

# drawing layers (layer, datatype) as in sky130A.map and the cifinput calma table of sky130A.tech
DRAWING: dict[str, tuple[int, int]] = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "npc": (95, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "rpm": (86, 20),
    "urpm": (79, 20),
    # poly.res marks the resistor body between the contact heads
    "poly_res": (66, 13),
    # areaid.lvNative turns an LVTN thick-oxide nfet into nfet_03v3_nvt in Magic
    "lvid": (81, 60),
}

# conductors from the bottom up, the cut between each pair, and their label and pin purposes
STACK = ("li1", "met1", "met2", "met3", "met4")
CUTS = {"mcon": ("li1", "met1"), "via": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4")}
CUT_ABOVE = {below: cut for cut, (below, _) in CUTS.items()}
LABEL = {metal: (DRAWING[metal][0], 5) for metal in STACK}
PIN = {metal: (DRAWING[metal][0], 16) for metal in STACK}
