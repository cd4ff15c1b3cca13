"""SKY130 layers and rules"""

NAME = "sky130"
SIGNOFF_NAME = "sky130"
DBU = 0.001
GRID = 5

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "rpm": (86, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "prbndry": (235, 4),
}

# Conducting layers, the cuts that join them, and the label layer of each
CONDUCTORS = ("poly", "diff", "tap", "li", "met1", "met2", "met3", "met4")
CUTS = (("licon", ("poly", "diff", "tap"), "li"), ("mcon", ("li",), "met1"), ("via1", ("met1",), "met2"),
        ("via2", ("met2",), "met3"), ("via3", ("met3",), "met4"))
LABELS = {"li": "li_label", "met1": "met1_label", "met2": "met2_label", "met3": "met3_label", "met4": "met4_label"}

# Layers that a guard ring closes on, besides its tap
RING_METALS = ("li", "met1")

# Implant and well of each tap kind, with their enclosure of the tap in nm, and the layers whose pieces
# a guard ring merges when they come closer than their spacing
TAP_LAYERS = {"ptap": (("psdm", 125),), "ntap": (("nsdm", 125), ("nwell", 180))}
GAP_LAYERS = {"npc": 270, "nsdm": 380, "psdm": 380}

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "res": "sky130_fd_pr__res_high_po",
}

# Design rules in nm
RULES = {
    "gate_width_min": 420,
    "gate_length_min": 150,
    "diff_space": 270,
    "diff_gate_ext": 250,
    "poly_endcap": 130,
    "poly_width": 150,
    "poly_space": 210,
    "poly_diff_space": 75,
    "licon": 170,
    "licon_space": 170,
    "licon_diff_enc": 60,
    "licon_gate_space": 55,
    "licon_poly_enc": 50,
    "licon_poly_enc_end": 80,
    "head_poly_enc": 80,      # poly of a gate contact head beyond its licon
    "head_li_reach": 80,      # li pad of a gate contact head beyond its licon, across the gate
    "poly_licon_diff_space": 250,
    "npc_licon_enc": 100,
    "npc_gate_space": 90,
    "npc_space": 270,
    "implant_enc": 125,
    "implant_width": 380,
    "implant_space": 380,
    "nwell_pdiff_enc": 180,
    "tap_licon_enc": 60,
    "li_width": 170,
    "li_space": 170,
    "li_licon_enc_end": 80,
    "mcon": 170,
    "mcon_space": 190,
    "met1_mcon_enc": 30,
    "met1_mcon_enc_end": 60,
    "met1_width": 140,
    "met1_space": 140,
    "via1": 150,
    "via1_space": 170,
    "met1_via1_enc": 55,
    "met1_via1_enc_end": 85,
    "met2_via1_enc": 55,
    "met2_via1_enc_end": 85,
    "met2_width": 140,
    "met2_space": 140,
    "via2": 200,
    "via2_space": 200,
    "met2_via2_enc": 40,
    "met2_via2_enc_end": 85,
    "met3_via2_enc": 65,
    "met3_width": 300,
    "met3_space": 300,
    "met3_area": 240000,
    "via3": 200,
    "via3_space": 200,
    "met3_via3_enc": 60,
    "met3_via3_enc_end": 90,
    "met4_via3_enc": 65,
    "met4_width": 300,
    "met4_space": 300,
    "met4_area": 240000,
}

# P+ poly resistor (res_high_po): the kit's fixed body widths in nm and their models, and its rules in nm.
# The body length L of a device is the length of its poly_res marker, between the heads' licon slots; Magic takes
# 80 nm at each end of the marker as head and reports the marker's length as the model's L.
RES_HIGH_PO = {350: "sky130_fd_pr__res_high_po_0p35", 690: "sky130_fd_pr__res_high_po_0p69",
               1410: "sky130_fd_pr__res_high_po_1p41", 2850: "sky130_fd_pr__res_high_po_2p85",
               5730: "sky130_fd_pr__res_high_po_5p73"}
RES_RULES = {
    "slot_width": 190,         # licon slot across the body
    "slot_length": 2000,       # licon slot along the body
    "slot_space": 520,         # between slots side by side
    "slot_enc": 80,            # poly beyond the slot's outer end and sides
    "rpm_enc": 200,            # rpm around the resistor poly
    "npc_enc": 95,             # npc around the resistor poly
    "li_slot_enc_end": 80,     # li beyond the slot's ends
    "res_space": 480,          # between resistor bodies side by side
    "res_tap_space": 480,      # from resistor poly to tap
    "length_min": 500,
}
