"""Fifth-order elliptic prototype of panflf and its follow-the-leader-feedback realization."""

import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar

SPECIFIED_FUNCTION = (
    "(0.0758 s^4 + 0.5962 s^2 + 1) / "
    "(3.949 s^5 + 4.58 s^4 + 7.953 s^3 + 5.558 s^2 + 3.501 s + 1)"
)

ORDER = 5
DEFAULT_TRANSCONDUCTANCE = 300e-6
DEFAULT_CUTOFF = 10e6
SMALLEST_CAPACITOR = 1.5e-12
STOPBAND_EDGE = 1.7
STOPBAND_END = 20.0
HALF_POWER_DB = 10.0 * math.log10(0.5)

NUMBER = r"(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
TERM = re.compile(
    rf"^(?P<coefficient>{NUMBER})?\s*\*?\s*"
    r"(?:(?P<variable>[A-Za-z_]\w*)\s*(?:\^\s*(?P<power>\d+))?)?$"
)
NAME_PREFIX = re.compile(r"^\s*H\s*\(\s*s\s*\)\s*=")
SIGN_SPLIT = re.compile(r"(?<![eE])([+-])")


# Parsing

def parse_polynomial(text):
    """Coefficients of a polynomial in s, lowest power first."""
    body = _strip_outer_parentheses(text.strip())
    if not body:
        raise ValueError("empty polynomial")
    if "(" in body or ")" in body or "/" in body:
        raise ValueError(f"cannot read '{text.strip()}': write each side as a plain sum of terms in s")

    pieces = SIGN_SPLIT.split(body)
    texts = [piece.strip() for piece in pieces[0::2]]
    signs = ["+"] + pieces[1::2]
    terms = []
    for index, (sign, term) in enumerate(zip(signs, texts)):
        if not term:
            if index == 0:
                continue
            raise ValueError(f"missing term after '{sign}' in '{body}'")
        terms.append((-1.0 if sign == "-" else 1.0, term))

    coefficients = {}
    for sign, term in terms:
        power, value = _read_term(term)
        coefficients[power] = coefficients.get(power, 0.0) + sign * value

    degree = max((power for power, value in coefficients.items() if value != 0.0), default=None)
    if degree is None:
        raise ValueError(f"polynomial '{body}' is zero")
    return [coefficients.get(power, 0.0) for power in range(degree + 1)]


def parse_transfer_function(text):
    """Numerator and denominator coefficient lists, lowest power first."""
    if text is None or not str(text).strip():
        raise ValueError("no transfer function given")
    text = NAME_PREFIX.sub("", str(text), count=1)

    depth = 0
    slashes = []
    for position, character in enumerate(text):
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
            if depth < 0:
                raise ValueError(f"unbalanced parentheses in '{text.strip()}'")
        elif character == "/" and depth == 0:
            slashes.append(position)
    if depth != 0:
        raise ValueError(f"unbalanced parentheses in '{text.strip()}'")
    if not slashes:
        raise ValueError(f"no '/' between numerator and denominator in '{text.strip()}'")
    if len(slashes) > 1:
        raise ValueError(f"more than one '/' in '{text.strip()}'")

    numerator = parse_polynomial(text[: slashes[0]])
    denominator = parse_polynomial(text[slashes[0] + 1 :])
    return numerator, denominator


def _strip_outer_parentheses(text):
    while text.startswith("(") and text.endswith(")") and _closing_index(text) == len(text) - 1:
        text = text[1:-1].strip()
    return text


def _closing_index(text):
    depth = 0
    for position, character in enumerate(text):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth == 0:
            return position
    return -1


def _read_term(term):
    match = TERM.match(term)
    if match is None or (match["coefficient"] is None and match["variable"] is None):
        raise ValueError(f"cannot read term '{term}': expected a number, 'k s' or 'k s^n'")
    variable = match["variable"]
    if match["coefficient"] is not None and variable is not None and variable[0] in "eE" \
            and match.start("variable") == match.end("coefficient"):
        raise ValueError(f"bad number in term '{term}'")
    if variable is not None and variable != "s":
        raise ValueError(f"term '{term}' is in '{variable}', the function must be in s")
    value = float(match["coefficient"]) if match["coefficient"] is not None else 1.0
    if variable is None:
        return 0, value
    return (int(match["power"]) if match["power"] is not None else 1), value


# FLF synthesis

@dataclass(frozen=True)
class Prototype:
    numerator: tuple
    denominator: tuple
    tau: tuple
    alpha: dict

    def response(self, w, loss=0.0, phase=0.0):
        return flf_response(w, self.tau, self.alpha, loss=loss, phase=phase)

    def ideal_response(self, w):
        s = 1j * np.asarray(w, dtype=float)
        return np.polyval(self.numerator[::-1], s) / np.polyval(self.denominator[::-1], s)


def check_flf(numerator, denominator):
    """Raise ValueError unless the FLF chain with taps 1, 3 and 5 can realize N/D."""
    if len(denominator) - 1 != ORDER:
        raise ValueError(f"denominator has degree {len(denominator) - 1}, the FLF chain needs {ORDER}")
    if abs(denominator[0] - 1.0) > 1e-9:
        raise ValueError(f"denominator constant term is {denominator[0]:g}, the FLF chain needs 1")
    if any(coefficient <= 0.0 for coefficient in denominator):
        raise ValueError("every denominator coefficient must be positive to give positive time constants")
    if len(numerator) - 1 > ORDER - 1:
        raise ValueError(f"numerator has degree {len(numerator) - 1}, the taps reach s^{ORDER - 1} at most")
    odd = [power for power, value in enumerate(numerator) if power % 2 and value != 0.0]
    if odd:
        powers = ", ".join(f"s^{power}" for power in odd)
        raise ValueError(f"numerator has odd powers ({powers}) that taps 1, 3 and 5 cannot realize")


def synthesize(numerator, denominator):
    check_flf(numerator, denominator)
    a = list(numerator) + [0.0] * (ORDER - len(numerator))
    b = list(denominator)

    tau5 = b[1]
    tau4 = b[2] / b[1]
    tau3 = b[3] / b[2]
    tau2 = b[4] / b[3]
    tau1 = b[5] / b[4]

    alpha5 = a[0]
    alpha3 = a[2] / (tau4 * tau5)
    alpha1 = a[4] / (tau2 * tau3 * tau4 * tau5)

    return Prototype(
        numerator=tuple(numerator),
        denominator=tuple(denominator),
        tau=(tau1, tau2, tau3, tau4, tau5),
        alpha={1: alpha1, 3: alpha3, 5: alpha5},
    )


def prototype_from_text(text):
    return synthesize(*parse_transfer_function(text))


def specified_prototype():
    return prototype_from_text(SPECIFIED_FUNCTION)


# Response of the integrator chain

def flf_response(w, tau, alpha, loss=0.0, phase=0.0):
    """Output over input of the FLF chain at normalized frequency w.

    Integrator j gives exp(-j phase_j) / (s tau_j + loss_j), where loss is the
    output conductance over G. loss is a constant or one value per integrator.
    phase is in radians: a constant, an array over w, or one row per integrator.
    """
    w = np.asarray(w, dtype=float)
    s = 1j * w
    loss = np.broadcast_to(np.asarray(loss, dtype=float), (len(tau),))
    phase = np.asarray(phase, dtype=float)
    if phase.ndim == 2:
        if phase.shape[0] != len(tau):
            raise ValueError(f"phase has {phase.shape[0]} rows, expected one per integrator ({len(tau)})")
        phases = phase
    else:
        phases = [phase] * len(tau)

    # Work from the last node back so that w = 0 stays finite without loss.
    inverse_gains = [np.exp(1j * phases[index]) * (s * tau[index] + loss[index]) for index in range(len(tau))]
    nodes = [np.ones_like(s)]
    for index in range(len(tau) - 1, 0, -1):
        nodes.insert(0, nodes[0] * inverse_gains[index])

    source = inverse_gains[0] * nodes[0] + sum(nodes)
    output = sum(alpha[tap] * nodes[tap - 1] for tap in alpha)
    return output / source


# Prototype figures

def gain_db(prototype, w):
    return 20.0 * np.log10(np.abs(prototype.ideal_response(w)))


def passband_ripple_db(prototype, edge=1.0, points=20001):
    gains = gain_db(prototype, np.linspace(0.0, edge, points))
    return float(gains.max() - gains.min())


def cutoff_ratio(prototype, search_end=STOPBAND_EDGE, points=20001):
    """Half-power frequency over the passband edge."""
    reference = gain_db(prototype, 0.0)

    def excess(w):
        return gain_db(prototype, w) - reference - HALF_POWER_DB

    grid = np.linspace(1.0, search_end, points)
    below = np.nonzero(excess(grid) < 0.0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no half-power crossing found above the passband edge")
    return float(brentq(excess, grid[below[0] - 1], grid[below[0]], xtol=1e-12))


def transmission_zeros(prototype):
    roots = np.roots(prototype.numerator[::-1])
    on_axis = [root.imag for root in roots if root.imag > 0 and abs(root.real) < 1e-9 * abs(root)]
    return sorted(on_axis)


def stopband_attenuation_db(prototype, start=STOPBAND_EDGE, end=STOPBAND_END, points=200001):
    reference = gain_db(prototype, 0.0)

    def attenuation(w):
        return reference - gain_db(prototype, w)

    grid = np.geomspace(start, end, points)
    values = attenuation(grid)
    index = int(np.argmin(values))
    low = grid[max(index - 1, 0)]
    high = grid[min(index + 1, points - 1)]
    refined = minimize_scalar(attenuation, bounds=(low, high), method="bounded", options={"xatol": 1e-10})
    return float(min(values[index], refined.fun))


# Capacitor and weight tables

def capacitor_table(prototype, transconductance=DEFAULT_TRANSCONDUCTANCE, cutoff=DEFAULT_CUTOFF,
                    smallest=SMALLEST_CAPACITOR):
    """Differential integrating capacitor of each integrator, in farads."""
    table = {
        index: tau * transconductance / (2.0 * math.pi * cutoff)
        for index, tau in enumerate(prototype.tau, start=1)
    }
    for index, capacitance in table.items():
        if capacitance < smallest:
            raise ValueError(
                f"C{index} = {capacitance * 1e12:.3f} pF is below {smallest * 1e12:.2f} pF "
                f"at G = {transconductance * 1e6:g} uS and fc = {cutoff / 1e6:g} MHz"
            )
    return table


def weight_transconductances(prototype, transconductance=DEFAULT_TRANSCONDUCTANCE):
    return {tap: weight * transconductance for tap, weight in prototype.alpha.items()}


def main():
    prototype = specified_prototype()
    capacitors = capacitor_table(prototype)
    weights = weight_transconductances(prototype)
    transconductance_us = DEFAULT_TRANSCONDUCTANCE * 1e6

    print(f"H(s) = {SPECIFIED_FUNCTION}")
    print(f"G = {transconductance_us:g} uS, fc = {DEFAULT_CUTOFF / 1e6:g} MHz")
    print()
    print("integrator   tau       C (pF, differential)")
    for index, tau in enumerate(prototype.tau, start=1):
        print(f"{index:>10}   {tau:7.4f}   {capacitors[index] * 1e12:7.3f}")
    print()
    print("tap   alpha     alpha G (uS)")
    for tap, weight in prototype.alpha.items():
        print(f"{tap:>3}   {weight:7.4f}   {weights[tap] * 1e6:8.3f}")
    print()
    zeros = ", ".join(f"{zero:.4f}" for zero in transmission_zeros(prototype))
    print(f"passband ripple       {passband_ripple_db(prototype):.3f} dB")
    print(f"-3 dB over edge       {cutoff_ratio(prototype):.5f}")
    print(f"transmission zeros    {zeros}")
    print(f"stopband attenuation  {stopband_attenuation_db(prototype):.2f} dB")


if __name__ == "__main__":
    main()
