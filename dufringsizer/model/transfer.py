from dataclasses import dataclass

import numpy
import sympy

from dufringsizer.model import blocks
from dufringsizer.model.loop import ModelError

# h is a delay of half a period, so z^-1 = h^2 and the u sampling instant of the
# k5 branch can sit between two instants n.
h = sympy.Symbol("h")
U, Q = sympy.symbols("U Q")


@dataclass
class Transfer:
    ntf: sympy.Expr
    stf: sympy.Expr
    o1_u: sympy.Expr  # first integrator output over the input
    o1_q: sympy.Expr  # first integrator output over the quantization error
    o2_u: sympy.Expr
    o2_q: sympy.Expr

    def evaluate(self, name, frequency_over_fs):
        """Complex response at frequencies given as a fraction of fs."""
        function = sympy.lambdify(h, getattr(self, name), "numpy")
        delay = numpy.exp(-1j * numpy.pi * numpy.asarray(frequency_over_fs, dtype=float))
        return numpy.broadcast_to(function(delay), delay.shape).astype(complex)


def exact(value):
    return sympy.nsimplify(value, rational=True)


def derive(loop):
    """Solve the block equations of the loop in the z domain."""
    k1, k2, k3, k4, k5 = (exact(getattr(loop, name)) for name in ("k1", "k2", "k3", "k4", "k5"))
    beta = exact(loop.feedback_factor)
    w = h**2
    u5 = U * h ** exact(-2 * loop.u_instant)

    stored, target, o1, o2, v, y, r, f = sympy.symbols("S T O1 O2 V Y R F")
    equations = [
        y - blocks.passive_adder.py_func(U, o2),
        v - (y + Q),
        r - blocks.residue.py_func(y, v),
        f - blocks.qns_feedback.py_func(r, w * r),
        target - blocks.first_integrator_charge.py_func(w * stored, U, exact(loop.dac1_gain) * w * v, k1),
        o1 - target,  # settled amplifier with infinite gain
        stored - blocks.first_integrator_stored.py_func(o1, target, beta),
        o2 - w * blocks.second_integrator.py_func(o2, o1, u5, v, f, k2, k3, k4, k5),
    ]
    solution = sympy.solve(equations, [stored, target, o1, o2, v, y, r, f], dict=True)
    if len(solution) != 1:
        raise ModelError("the block equations have no unique solution")
    solution = solution[0]

    def part(signal, source):
        other = Q if source is U else U
        ratio = sympy.simplify(solution[signal].subs(other, 0) / source)
        return sympy.factor(sympy.nsimplify(ratio, rational=True))

    return Transfer(
        ntf=part(v, Q), stf=part(v, U),
        o1_u=part(o1, U), o1_q=part(o1, Q),
        o2_u=part(o2, U), o2_q=part(o2, Q),
    )


def target_ntf(loop):
    if loop.order == 0:
        raise ModelError(f"k4 = {loop.k4} gives no noise-coupling order the model knows (0 or 2)")
    return (1 - h**2) ** loop.order


def is_target(loop, transfer):
    return sympy.simplify(sympy.expand(transfer.ntf - target_ntf(loop))) == 0


def check_ntf(loop):
    """The derived NTF, refused unless it is (1 - z^-1)^order."""
    transfer = derive(loop)
    if not is_target(loop, transfer):
        raise ModelError(f"the NTF is {text(transfer.ntf)}, not (1 - z^-1)^{loop.order}")
    return transfer


def polynomial_text(expression):
    polynomial = sympy.Poly(sympy.expand(expression), h)
    terms = []
    for (power,), coefficient in sorted(zip(polynomial.monoms(), polynomial.coeffs())):
        magnitude = abs(coefficient)
        delay = "" if power == 0 else f"z^-{sympy.Rational(power, 2)}"
        factor = "" if magnitude == 1 and delay else f"{magnitude} "
        terms.append(("-" if coefficient < 0 else "+", f"{factor}{delay}".strip()))
    if not terms:
        return "0"
    first = ("-" if terms[0][0] == "-" else "") + terms[0][1]
    return " ".join([first] + [f"{sign} {term}" for sign, term in terms[1:]])


def text(expression):
    """An expression in h written in ascending powers of z^-1, half periods as z^-1/2."""
    numerator, denominator = sympy.fraction(sympy.together(sympy.expand(expression)))
    if denominator.free_symbols:
        return f"({polynomial_text(numerator)}) / ({polynomial_text(denominator)})"
    return polynomial_text(numerator / denominator)


def taps(expression):
    """Coefficients of a transfer that is a polynomial in h, lowest power first."""
    try:
        polynomial = sympy.Poly(sympy.expand(expression), h)
    except sympy.PolynomialError:
        raise ModelError(f"{expression} is not a polynomial in h") from None
    return [float(value) for value in reversed(polynomial.all_coeffs())]
