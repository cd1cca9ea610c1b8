"""Rotrim: layout primitives and a calibrated StrongARM comparator on SKY130 and SG13G2."""
