"""GEMSA error model: the DAC's transfer, linearity and noise from the parameters of its blocks."""

import math
from dataclasses import dataclass, field

BITS = 5
SEGMENTS = 32
CODES = 1024
PLATES = ("b0", "b1", "b2", "b3", "b4")

DNL_LIMIT = 0.5
INL_LIMIT = 1.0
INL_STRETCH = 0.5


class ModelError(Exception):
    """The parameters can't describe a converter: missing, misshapen or not physical."""


@dataclass
class Parameters:
    taps: list                      # Vt[0..32] in V, Vt[0] at the VREFL pin (VCM), Vt[32] at VREFH
    cterm: float                    # termination plate to TOP, F
    caps: list                      # C0..C4 to TOP, F
    ctop: float = 0.0               # TOP to everything, plates at AC ground, F (0: the plates alone)
    error: list = field(default_factory=list)   # buffer input error: [(OUT, e(OUT))] in V, rising OUT
    residue: float = 0.0            # r, V

    def check(self):
        if len(self.taps) != SEGMENTS + 1:
            raise ModelError(f"{len(self.taps)} tap voltages, not {SEGMENTS + 1}")
        if any(b <= a for a, b in zip(self.taps, self.taps[1:])):
            raise ModelError("the tap voltages do not rise along the string")
        if len(self.caps) != BITS or min(self.caps + [self.cterm]) <= 0:
            raise ModelError("the array needs a positive termination and five positive binary plates")
        if self.ctop and self.ctop < self.ctot:
            raise ModelError(f"Ctop {self.ctop:.4g} F is less than the plates' {self.ctot:.4g} F")
        outs = [point[0] for point in self.error]
        if any(b <= a for a, b in zip(outs, outs[1:])):
            raise ModelError("the buffer's error table does not rise in OUT")

    @property
    def ctot(self):
        return self.cterm + sum(self.caps)

    @property
    def vcm(self):
        return self.taps[0]


def ideal(vrefl=0.10, vrefh=0.35, unit=250e-15):
    """The converter with a perfect string, a perfect binary array and an ideal buffer."""
    step = (vrefh - vrefl) / SEGMENTS
    return Parameters(taps=[vrefl + k * step for k in range(SEGMENTS + 1)], cterm=unit,
                      caps=[unit * 2 ** i for i in range(BITS)])


def linear(points, x):
    """y(x) through the points [(x, y)] of rising x, linear between them and held flat beyond them."""
    if x <= points[0][0]:
        return points[0][1]
    if x >= points[-1][0]:
        return points[-1][1]
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 <= x <= x2:
            return y1 + (y2 - y1) * (x - x1) / (x2 - x1)
    raise ModelError(f"{x} is not in the table")


def input_error(p, out):
    """e(OUT), linear between the measured points and held flat beyond them."""
    return linear(p.error, out) if p.error else 0.0


def charge_output(p, code):
    """V0(D), the charge sampled on the plates shared over Ctot.

    D = 32 M + L; Bus A is Vt[M + 1], Bus B is Vt[M]; plate i samples Bus A where bit i of L is 1, the termination
    plate always Bus B:  V0(D) = (Cterm Vt[M] + sum_i Ci (L_i Vt[M + 1] + (1 - L_i) Vt[M])) / Ctot
    """
    m, low = divmod(code, SEGMENTS)
    bus_a, bus_b = p.taps[m + 1], p.taps[m]
    charge = p.cterm * bus_b
    for bit, c in enumerate(p.caps):
        charge += c * (bus_a if (low >> bit) & 1 else bus_b)
    return charge / p.ctot


def output(p, code):
    """V(D) = V0(D) + r + (Ctop / Ctot) (e(VCM) - e(V(D))), solved by iteration (the last term moves by 1/A).

    The buffer holds TOP at VCM - e(OUT): at VCM in auto-zero, at V(D) in hold. Ctop is all of TOP's capacitance
    with the plates at AC ground; r is the residue that opening the AZ switch leaves, measured at code 512 and held
    at every code. It moves a little with the bus impedance, which sets how the T-switch's charge splits: settled
    at M = 0, 16 and 31 it was 146.0, 147.6 and 144.3 uV at tt, 95.6, 88.1 and 96.0 uV at slow_cold, and 214.3,
    231.2 and 203.1 uV at fast_hot (L = 0, no mismatch). Holding it leaves out the INL and DNL in HELD_RESIDUE.
    """
    if not 0 <= code < CODES:
        raise ModelError(f"code {code} is not a 10-bit code")
    ctop = p.ctop or p.ctot
    base = charge_output(p, code) + p.residue
    volts = base
    for _ in range(8):
        volts = base + ctop / p.ctot * (input_error(p, p.vcm) - input_error(p, volts))
    return volts


# INL and DNL in LSB, worst over codes, that holding r at code 512 leaves out: held_residue_error() of the residues
# in output(), linear in M between them (model/bench.py residue, once at each corner)
HELD_RESIDUE = {"tt": (0.010, 0.0009), "slow_cold": (0.032, 0.0022), "fast_hot": (0.094, 0.0076)}


def residue(p, step, bus):
    """r from one update at L = 0, where V0(D) is Bus B:  r = (OUT - BUSB) - (Ctop / Ctot) (e(VCM) - e(BUSB))

    STEP is OUT - BUSB in hold and BUS is BUSB. The finite-gain term is taken at BUSB, a residue away from OUT.
    """
    ctop = p.ctop or p.ctot
    return step - ctop / p.ctot * (input_error(p, p.vcm) - input_error(p, bus))


def held_residue_error(points):
    """(INL, DNL) in LSB, each the worst over codes, that a residue r(M) linear between POINTS [(M, r)] adds.

    A residue the same at every code moves no INL or DNL, so holding r at one code leaves out the linearity of the
    ideal converter plus r(M):  INL(k) = (r(M) - r(0)) / LSB' - k (r(31) - r(0)) / (1023 LSB')
    """
    if len(points) < 2:
        raise ModelError("a residue that moves with the code needs two codes or more")
    msbs = [m for m, _ in points]
    if any(b <= a for a, b in zip(msbs, msbs[1:])) or msbs[0] < 0 or msbs[-1] > SEGMENTS - 1:
        raise ModelError(f"the residue's codes {msbs} do not rise within M = 0 to {SEGMENTS - 1}")
    if not all(math.isfinite(r) for _, r in points):
        raise ModelError("a residue is not finite")
    p = ideal()
    volts = [charge_output(p, code) + linear(points, code // SEGMENTS) for code in range(CODES)]
    _, inl, dnl = linearity(volts)
    return worst(inl)[1], worst(dnl)[1]


def transfer(p):
    """V(D) for every code."""
    p.check()
    return [output(p, code) for code in range(CODES)]


def linearity(volts):
    """(LSB', INL list, DNL list) fitted through the end points; DNL[0] is 0 by definition.

    LSB' = (V(1023) - V(0)) / 1023,  INL(k) = (V(k) - V(0)) / LSB' - k,  DNL(k) = (V(k) - V(k - 1)) / LSB' - 1
    """
    if len(volts) != CODES:
        raise ModelError(f"{len(volts)} output levels, not {CODES}")
    lsb = (volts[-1] - volts[0]) / (CODES - 1)
    if lsb <= 0:
        raise ModelError("V(1023) is not above V(0)")
    inl = [(v - volts[0]) / lsb - k for k, v in enumerate(volts)]
    dnl = [0.0] + [(b - a) / lsb - 1 for a, b in zip(volts, volts[1:])]
    return lsb, inl, dnl


def worst(values):
    """(index, value) of the largest magnitude; the first such index on a tie."""
    if not values:
        raise ModelError("no values to take the worst of")
    index = max(range(len(values)), key=lambda k: abs(values[k]))
    return index, values[index]


def boundary_dnl(levels, lsb):
    """DNL of the 31 MSB-boundary steps, 32m - 1 to 32m, from {code: volts} and the end-point LSB'."""
    try:
        return [(levels[SEGMENTS * m] - levels[SEGMENTS * m - 1]) / lsb - 1 for m in range(1, SEGMENTS)]
    except KeyError as missing:
        raise ModelError(f"no level for code {missing}") from None


def figures(volts):
    """The yield figures of one draw."""
    _, inl, dnl = linearity(volts)
    inl_code, inl_worst = worst(inl)
    dnl_code, dnl_worst = worst(dnl)
    dnl_ok = abs(dnl_worst) <= DNL_LIMIT
    return {
        "seed_pass": int(dnl_ok and abs(inl_worst) <= INL_LIMIT),
        "seed_pass_stretch": int(dnl_ok and abs(inl_worst) <= INL_STRETCH),
        "inl_max_lsb": abs(inl_worst),
        "inl_worst_code": inl_code,
        "dnl_max_lsb": abs(dnl_worst),
        "dnl_worst_code": dnl_code,
    }


def output_noise(frozen, hold):
    """Total output noise, a .noise estimate: the charge frozen at auto-zero and the hold loop's noise, as powers."""
    if frozen < 0 or hold < 0 or not math.isfinite(frozen + hold):
        raise ModelError("noise parts must be finite and not negative")
    return math.hypot(frozen, hold)
