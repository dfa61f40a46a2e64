"""Sizing tool for the output stage of a CMOS laser-diode driver with active back-termination."""
