# every length in um, each named after its rule in the kit's KLayout deck and Magic tech file

GRID = 0.005

LAYERS = {
    "well": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "contact": (66, 44),
    "npc": (95, 20),
    "nplus": (93, 44),
    "pplus": (94, 20),
    "lvt": (125, 44),
    "capm": (89, 44),
    "boundary": (235, 4),
}

# the metal stack starts at li1, which the kit treats as a routing metal
METALS = (
    # li.1, li.3, li.6
    dict(name="li1", layer=(67, 20), pin=(67, 16), label=(67, 5), width=0.17, space=0.17, area=0.0561),
    # m1.1, m1.2, m1.6
    dict(name="met1", layer=(68, 20), pin=(68, 16), label=(68, 5), width=0.14, space=0.14, area=0.083),
    # m2.1, m2.2, m2.6
    dict(name="met2", layer=(69, 20), pin=(69, 16), label=(69, 5), width=0.14, space=0.14, area=0.0676),
    # m3.1, m3.2, m3.6
    dict(name="met3", layer=(70, 20), pin=(70, 16), label=(70, 5), width=0.30, space=0.30, area=0.24),
    # m4.1, m4.2, m4.4a
    dict(name="met4", layer=(71, 20), pin=(71, 16), label=(71, 5), width=0.30, space=0.30, area=0.24),
)

# enclosures are the larger one, taken all round, and the side one, allowed on two opposite sides
CUTS = (
    # ct.1, ct.2, m1.4, m1.5
    dict(name="mcon", layer=(67, 44), size=0.17, space=0.19, below_enclosure=0.0, above_enclosure=0.06,
         below_side=0.0, above_side=0.03),
    # via.1a, via.2, via.4a, via.5a, m2.4, m2.5
    dict(name="via", layer=(68, 44), size=0.15, space=0.17, below_enclosure=0.085, above_enclosure=0.085,
         below_side=0.055, above_side=0.055),
    # via2.1a, via2.2, via2.4, via2.5, m3.4
    dict(name="via2", layer=(69, 44), size=0.20, space=0.20, below_enclosure=0.085, above_enclosure=0.065,
         below_side=0.04, above_side=0.065),
    # via3.1, via3.2, via3.4, via3.5, m4.3
    dict(name="via3", layer=(70, 44), size=0.20, space=0.20, below_enclosure=0.09, above_enclosure=0.065,
         below_side=0.06, above_side=0.065),
)

RULES = dict(
    diff_width=0.15,  # difftap.1
    diff_space=0.27,  # difftap.3
    poly_width=0.15,  # poly.1a
    poly_space=0.21,  # poly.2
    poly_endcap=0.13,  # poly.8
    diff_past_poly=0.25,  # poly.7
    poly_to_diff=0.075,  # poly.4
    contact_size=0.17,  # licon.1
    contact_space=0.17,  # licon.2
    contact_diff_enclosure=0.06,  # licon.5c
    contact_tap_enclosure=0.12,  # licon.7
    contact_to_gate=0.055,  # licon.11
    poly_contact_to_diff=0.19,  # licon.14
    poly_contact_enclosure=0.08,  # licon.8a
    npc_enclosure=0.10,  # licon.15
    npc_space=0.27,  # npc.2
    first_metal_contact_enclosure=0.08,  # li.5
    well_width=0.84,  # nwell.1
    well_space=1.27,  # nwell.2a
    well_pdiff_enclosure=0.18,  # difftap.8
    well_ntap_enclosure=0.18,  # difftap.10
    ndiff_to_well=0.34,  # difftap.9
    ptap_to_well=0.13,  # difftap.11
    implant_enclosure=0.125,  # psd.5a, nsd.5a
    implant_width=0.38,  # psd.1, nsd.1
    lvt_gate_enclosure=0.18,  # lvtn.4b
    lvt_space=0.38,  # lvtn.2
    lvt_to_gate=0.18,  # lvtn.3a
    capm_width=1.0,  # capm.1
    capm_space=0.84,  # capm.2a
    capm_plate_enclosure=0.14,  # capm.3, met3 bottom plate around the capm
    capm_plate_space=1.2,  # capm.2b, between bottom plates and to other met3
    capm_via_enclosure=0.14,  # capm.4
    resistor_head=2.16,  # licon.1c with li.5, the contact head of a precision poly resistor beyond its body
    resistor_implant_enclosure=0.20,  # rpm.3, the implant around the resistor poly
    resistor_implant_space=0.84,  # rpm.2, between the implants of the two resistor kinds
    resistor_to_diff=0.48,  # poly.9
    # the matching rule of the project, not a kit rule
    matching_gate_to_well_edge=2.0,
)
