from .rules import Cut, Metal, Rules

# the metal stack starts at li1, which the kit treats as a routing metal
_METALS = (
    Metal("li1", (67, 20), (67, 16), (67, 5), width=0.17, space=0.17, area=0.0561),
    Metal("met1", (68, 20), (68, 16), (68, 5), width=0.14, space=0.14, area=0.083),
    Metal("met2", (69, 20), (69, 16), (69, 5), width=0.14, space=0.14, area=0.0676),
    Metal("met3", (70, 20), (70, 16), (70, 5), width=0.30, space=0.30, area=0.24),
)

# enclosures are the larger one, taken all round, and the side one, allowed on two opposite sides
_CUTS = (
    Cut("mcon", (67, 44), size=0.17, space=0.19, below_enclosure=0.0, above_enclosure=0.06,
        below_side=0.0, above_side=0.03),
    Cut("via", (68, 44), size=0.15, space=0.17, below_enclosure=0.085, above_enclosure=0.085,
        below_side=0.055, above_side=0.055),
    Cut("via2", (69, 44), size=0.20, space=0.20, below_enclosure=0.085, above_enclosure=0.065,
        below_side=0.04, above_side=0.065),
)

RULES = Rules(
    kit="sky130A",
    grid=0.005,
    layers={
        "well": (64, 20),
        "diff": (65, 20),
        "tap": (65, 44),
        "poly": (66, 20),
        "contact": (66, 44),
        "npc": (95, 20),
        "nplus": (93, 44),
        "pplus": (94, 20),
        "boundary": (235, 4),
    },
    metals=_METALS,
    cuts=_CUTS,
    diff_width=0.15,
    diff_space=0.27,
    poly_width=0.15,
    poly_space=0.21,
    poly_endcap=0.13,
    diff_past_poly=0.25,
    poly_to_diff=0.075,
    contact_size=0.17,
    contact_space=0.17,
    contact_diff_enclosure=0.06,
    contact_tap_enclosure=0.12,
    contact_to_gate=0.055,
    poly_contact_to_diff=0.19,
    poly_contact_enclosure=0.08,
    npc_enclosure=0.10,
    npc_space=0.27,
    first_metal_contact_enclosure=0.08,
    well_width=0.84,
    well_space=1.27,
    well_pdiff_enclosure=0.18,
    well_ntap_enclosure=0.18,
    ndiff_to_well=0.34,
    ptap_to_well=0.13,
    implant_enclosure=0.125,
    implant_width=0.38,
    matching_gate_to_well_edge=2.0,
)
