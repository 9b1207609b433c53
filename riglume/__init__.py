"""Riglume: a differential photodiode transimpedance front end on IHP SG13G2.

riglume.measure turns the benches' ngspice wrdata files into the figures of the specification.
"""
