"""SNALT: analog layout primitives, comparator and flash quantizer for SKY130 and SG13G2."""
