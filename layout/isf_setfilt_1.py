from layout.delay import Stage
from layout.filter import FilterSizes, filter_cell

PINS = {"A": "input", "X": "output"}


def build():
    return filter_cell("isf_setfilt_1", FilterSizes(
        input=Stage(wn=0.15, ln=0.13, wp=0.15, lp=0.13),
        weak=Stage(wn=0.15, ln=1.7, wp=0.15, lp=0.55),
        stack=Stage(wn=0.15, ln=0.13, wp=0.15, lp=0.13),
        feedback=Stage(wn=0.15, ln=0.9, wp=0.15, lp=0.9),
        output=Stage(wn=0.74, ln=0.13, wp=1.12, lp=0.13),
    ))
