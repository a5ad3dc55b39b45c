"""Double-exponential strike current of the HQNUT paper's Equation (1), as a PWL source."""

import math
from dataclasses import dataclass

RISE = 0.1e-12  # tau1, s
FALL = 3e-12  # tau2, s
TOLERANCE = 0.01  # relative, delivered charge against the charge asked for
REST_LIMIT = 0.01  # fC that the sources a run does not strike may deliver together
FEMTO = 1e-15

# PWL POINTS
# Even steps through the rise and the peak, then steps that grow by a fixed
# ratio through the tail. The trapezoids of these 43 points hold 0.27% more
# charge than Equation (1), and every breakpoint costs ngspice time points.
STEP = 0.05e-12
KNEE = 0.5e-12
GROWTH = 1.15
END = 40e-12  # e^(-END/FALL) of the charge is left out
OFF = 1e-12  # from the last point down to zero


class ChargeError(ValueError):
    pass


def shape(time: float, rise: float = RISE, fall: float = FALL) -> float:
    """Equation (1) for one coulomb, in A."""
    if time <= 0:
        return 0.0
    return (math.exp(-time / rise) - math.exp(-time / fall)) / (rise - fall)


def even_then_growing(step: float = STEP, knee: float = KNEE, growth: float = GROWTH, end: float = END) -> tuple:
    if not (0 < step <= knee < end and growth > 1):
        raise ChargeError(f"no PWL from step {step}, knee {knee}, growth {growth} and end {end}")
    times = [0.0]
    while times[-1] < knee - step / 2:
        times.append(times[-1] + step)
    while times[-1] < end:
        times.append(times[-1] * growth)
    return tuple(times)


def asked(charge) -> float:
    """A charge in fC, refused unless it is a positive number."""
    if charge is None or isinstance(charge, bool):
        raise ChargeError("no strike charge given")
    try:
        value = float(charge)
    except (TypeError, ValueError):
        raise ChargeError(f"strike charge {charge!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ChargeError(f"strike charge must be positive, not {charge!r}")
    return value


@dataclass(frozen=True)
class Pulse:
    times: tuple = even_then_growing()  # s after the start of the strike
    rise: float = RISE
    fall: float = FALL

    def __post_init__(self):
        if len(self.times) < 2 or self.times[0] != 0 or any(b <= a for a, b in zip(self.times, self.times[1:])):
            raise ChargeError("PWL times must start at 0 and rise")

    def points(self) -> list[tuple[float, float]]:
        """(time, A per fC), closed by a zero point OFF after the last."""
        points = [(time, shape(time, self.rise, self.fall) * FEMTO) for time in self.times]
        return points + [(self.times[-1] + OFF, 0.0)]

    def charge(self, charge_fc: float) -> float:
        """Charge in fC that the PWL of this charge delivers, by its trapezoids."""
        points = self.points()
        total = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))
        return asked(charge_fc) * total / FEMTO

    def pwl(self, start: float) -> str:
        """PWL of one femtocoulomb from start, for a source whose gain is the charge in fC."""
        return "pwl(" + " ".join(f"{start + time:.6g} {current:.6g}" for time, current in self.points()) + ")"

    @property
    def length(self) -> float:
        return self.times[-1] + OFF


def check_charge(delivered_fc: float, asked_fc: float, tolerance: float = TOLERANCE) -> None:
    """The charge a deck delivered is within tolerance of the charge asked for."""
    asked_fc = asked(asked_fc)
    if not math.isfinite(delivered_fc):
        raise ChargeError(f"delivered charge {delivered_fc} for {asked_fc:g} fC asked")
    error = delivered_fc / asked_fc - 1
    if abs(error) > tolerance:
        raise ChargeError(
            f"delivered {delivered_fc:.4g} fC for {asked_fc:.4g} fC asked, {error:+.2%} against a {tolerance:.0%} limit"
        )


def charge_problems(delivered: dict, asked_fc: float, rest_fc: float) -> list[str]:
    """What is wrong with the charges of one run: each struck source's in fC by name, and the rest's."""
    problems = []
    for name, charge in delivered.items():
        try:
            check_charge(charge, asked_fc)
        except ChargeError as error:
            problems.append(f"{name}: {error}" if name else str(error))
    if abs(rest_fc) > REST_LIMIT:
        problems.append(f"the sources not struck delivered {rest_fc:.3g} fC")
    return problems
