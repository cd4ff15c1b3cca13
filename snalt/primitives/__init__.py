"""Primitive generators, one module each"""

from snalt.primitives import (cascode_mirror, cross_coupled_pair, diff_pair, mos_array, nwell_ring, ptap_ring,
                              resistor_string)

GENERATORS = {"diff_pair": diff_pair, "cross_coupled_pair": cross_coupled_pair,
              "cascode_mirror": cascode_mirror, "mos_array": mos_array,
              "ptap_ring": ptap_ring, "nwell_ring": nwell_ring, "resistor_string": resistor_string}
SIZES = ("s", "m", "l")
