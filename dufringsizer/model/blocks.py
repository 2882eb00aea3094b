"""Block equations of the loop, shared by the simulation kernel and the sympy derivation."""

from numba import njit

# Every function here is plain arithmetic on its arguments, so that sympy can call
# the pure Python version (.py_func) with symbols and the kernel the compiled one.
# Signals are in units of the differential full scale.


@njit(cache=True)
def passive_adder(u, o2):
    # quantizer input y = 2 V_X, taken against a half-scale reference
    return u + o2


@njit(cache=True)
def residue(y, v):
    # V_X left on the sampling pair after the SAR conversion, -q/2
    return (y - v) / 2.0


@njit(cache=True)
def qns_feedback(r_new, r_old):
    # f[n] = -(q[n] - q[n-1]) / 2 from two rotated capacitors
    return r_new - r_old


@njit(cache=True)
def first_integrator_charge(s_old, u, d1, k1):
    # charge on Ci over Ci after phi1, with DAC1 still holding v[n-1]
    return s_old + k1 * (u - d1)


@njit(cache=True)
def first_integrator_stored(o1, target, beta):
    # Ci keeps (o1 - vx); vx = beta (o1 - target) by charge conservation at the summing node
    return (1.0 - beta) * o1 + beta * target


@njit(cache=True)
def second_integrator(o2, o1, u5, d2, f, k2, k3, k4, k5):
    return o2 + k2 * o1 + k5 * u5 - k3 * d2 + k4 * f
