"""SG13G2 layers and rules

The drawing roles are named after SKY130's layers, so that one primitive draws on both kits: licon is the
contact to diffusion and poly, li the metal over it, mcon the next cut and met1 the next metal. On SG13G2
they are Cont, Metal1, Via1, Metal2, Via2 and Metal3.
"""

NAME = "sg13g2"
SIGNOFF_NAME = "ihp-sg13g2"
DBU = 0.001
GRID = 5

# GDS layer and datatype of each role
LAYERS = {
    "nwell": (31, 0),
    "diff": (1, 0),
    "tap": (1, 0),
    "poly": (5, 0),
    "licon": (6, 0),
    "nsdm": (7, 0),
    "psdm": (14, 0),
    "poly_res": (128, 0),
    "li": (8, 0),
    "li_label": (8, 25),
    "li_pin": (8, 2),
    "mcon": (19, 0),
    "met1": (10, 0),
    "met1_label": (10, 25),
    "met1_pin": (10, 2),
    "via1": (29, 0),
    "met2": (30, 0),
    "met2_label": (30, 25),
    "met2_pin": (30, 2),
    "prbndry": (189, 4),
}

# Conducting layers, the cuts that join them, and the label layer of each
CONDUCTORS = ("poly", "diff", "li", "met1", "met2")
CUTS = (("licon", ("poly", "diff"), "li"), ("mcon", ("li",), "met1"), ("via1", ("met1",), "met2"))
LABELS = {"li": "li_label", "met1": "met1_label", "met2": "met2_label"}

# Layers that a guard ring closes on, besides its tap
RING_METALS = ("li", "met1")

# The kit's own names of the roles, for messages
LAYER_NAMES = {"poly_res": "PolyRes", "diff": "Activ", "tap": "Activ tap", "poly": "GatPoly", "licon": "Cont", "li": "Metal1", "mcon": "Via1",
               "met1": "Metal2", "via1": "Via2", "met2": "Metal3", "psdm": "pSD", "nsdm": "nSD", "nwell": "NWell"}

# Implant and well of each tap kind, with their enclosure of the tap in nm, and the layers whose pieces
# a guard ring merges when they come closer than their spacing
TAP_LAYERS = {"ptap": (("psdm", 30),), "ntap": (("nwell", 240),)}
GAP_LAYERS = {"psdm": 310}


def split_active(active, pimplant, well):
    """Taps and device diffusion of the Activ layer, both on one layer here: p+ outside NWell and n+ inside it are taps."""
    tap = ((active & pimplant) - well) + ((active & well) - pimplant)
    return tap, active - tap


DEVICES = {
    "nfet": "sg13_lv_nmos",
    "pfet": "sg13_lv_pmos",
}

# The kit's PCells of each MOS kind, in its SG13_dev library
PCELLS = {"nfet": "nmos", "pfet": "pmos"}
PCELL_LIBRARY = "SG13_dev"

# Design rules in nm, under the roles' names
RULES = {
    "gate_width_min": 150,
    "gate_length_min": 130,
    "gate_width_step_below": 300,   # fingers narrower than this must be a whole number of the step
    "gate_width_step": 10,
    "diff_space": 210,
    "poly_endcap": 180,
    "poly_space": 180,
    "licon": 160,
    "licon_space": 180,
    "licon_poly_enc": 70,
    "head_poly_enc": 70,      # GatPoly of a gate contact head beyond its Cont
    "head_li_reach": 50,      # Metal1 pad of a gate contact head beyond its Cont, across the gate
    "licon_poly_diff_space": 140,
    "tap_licon_enc": 70,
    "li_width": 160,
    "li_space": 180,
    "li_licon_enc_end": 50,
    "li_mcon_enc": 10,
    "li_mcon_enc_end": 50,
    "mcon": 190,
    "mcon_space": 220,
    "met1_mcon_enc": 5,
    "met1_mcon_enc_end": 50,
    "met1_width": 200,
    "met1_space": 210,
    "via1": 190,
    "via1_space": 220,
    "met1_via1_enc": 5,
    "met1_via1_enc_end": 50,
    "met2_via1_enc": 5,
    "met2_via1_enc_end": 50,
    "met2_width": 200,
    "met2_space": 210,
    "li_area": 90000,
    "met1_area": 144000,
    "met2_area": 144000,
    "implant_enc": 30,
    "implant_space": 310,
    "nwell_pdiff_enc": 310,
}

# P+ poly resistor (rppd): the kit's PCell and model, and its rules in nm. The body is the PolyRes shape, W by L,
# and the PCell draws a head of GatPoly, Cont and Metal1 at each end.
RES_PCELL = "rppd"
RES_MODEL = "rppd"
RES_RULES = {
    "width_min": 500,
    "length_min": 500,
    "head": 430,               # GatPoly of each head beyond the body
    "head_li": (130, 430),     # the head's Metal1, from and to this far beyond the body
    "head_li_inset": 20,       # the head's Metal1 inside the body's sides
    "res_space": 360,          # between bodies side by side: 0.40 to 0.70 um is a window that pSD, SalBlock and EXTBlock forbid
    "res_tap_space": 480,      # from resistor poly to tap
}
