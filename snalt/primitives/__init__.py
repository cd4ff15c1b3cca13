"""Primitive generators, one module each"""

from snalt.primitives import diff_pair

GENERATORS = {"diff_pair": diff_pair}
SIZES = ("s", "m", "l")
