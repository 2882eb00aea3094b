from dufringsizer.budget import lines
from dufringsizer.budget.benches import Capacitors

OSR = 16.0
LOOP = {"bits": 5, "osr": OSR, "k1": 1.0, "dac1_gain": 1.0}
CAPS = Capacitors(51.6, 9.1, 51.6, 58.0, 58.0)


def measured(point="tt_27", temp=27.0, cap="cap_typ", cc_sample=8.5e-10, phi1_rest=1.2e-9, held_rest=1.6e-8, **f):
    """A point of measured budget figures near the committed design at tt, 27 C."""
    excess = {"in": 1.4, "vcm": 1.4, "ref": 1.45, "refp": 1.9, "refn": 1.0, "sum": 1.0, "reset_switch": 1.0}
    excess.update(f)
    return lines.Measured(point=point, temp=temp, cap=cap, f=excess, g=2.05, h_in=0.99,
                          charge_to_input=1 / 4e-12, cc_sample=cc_sample, release_capacitance=0.55e-12,
                          phi1_rest=phi1_rest, phi1_cmfb=1.7e-11, core_density=2.6e-17, held_rest=held_rest,
                          held_h_in=0.998, held_current_ua=(-0.3, 4.3), enter_ns=8.0, c_q=0.5e-12)
