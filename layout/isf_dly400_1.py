from layout.delay import Stage, chain

PINS = {"A": "input", "X": "output"}


def build():
    return chain("isf_dly400_1", [
        Stage(wn=0.15, ln=0.13, wp=0.15, lp=0.13),
        Stage(wn=0.15, ln=0.48, wp=0.15, lp=0.48),
        Stage(wn=0.15, ln=0.40, wp=0.15, lp=0.40),
        Stage(wn=0.56, ln=0.13, wp=0.84, lp=0.13),
    ], shared=[0, 2])
