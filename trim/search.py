# ---------------------------------------------------------------
# search.py  successive-approximation trim of f0 and Q codes
# ---------------------------------------------------------------

from dataclasses import dataclass

F0, Q = 0, 1

# The specification's trim residuals (trim_f0_residual, trim_q_residual)
F0_LIMIT_PCT = 1.5
Q_LIMIT_PCT = 10.0


@dataclass
class TrimResult:
    f0_code: int
    q_code: int
    f0: float
    q: float
    f0_history: dict
    q_history: dict
    f0_target: float = 2.0e6
    q_target: float = 10.0
    # a code that ended on an end with its value still on the far side of
    # the target: the die needs a code the DAC does not have
    f0_railed: bool = False
    q_railed: bool = False

    @property
    def f0_error_pct(self):
        return 100.0 * (self.f0 / self.f0_target - 1.0)

    @property
    def q_error_pct(self):
        return 100.0 * (self.q / self.q_target - 1.0)

    def railed(self):
        """One line for each code that ran out."""
        lines = []
        if self.f0_railed:
            side = "below" if self.f0_code else "above"
            lines.append(f"F0CODE ran out at {self.f0_code}: f0 {self.f0 / 1e6:.5f} MHz, "
                         f"still {side} {self.f0_target / 1e6:.3f} MHz")
        if self.q_railed:
            side = "above" if self.q_code else "below"
            lines.append(f"QCODE ran out at {self.q_code}: Q {self.q:.3f}, still {side} {self.q_target:g}")
        return lines

    def past_limit(self):
        """One line for each final residual past the specification's limit."""
        lines = []
        if abs(self.f0_error_pct) > F0_LIMIT_PCT:
            lines.append(f"f0 residual {self.f0_error_pct:+.2f} % is past {F0_LIMIT_PCT} %")
        if abs(self.q_error_pct) > Q_LIMIT_PCT:
            lines.append(f"Q residual {self.q_error_pct:+.2f} % is past {Q_LIMIT_PCT:g} %")
        return lines


def nearest(values, target):
    # Sorted codes make a tie go to the lower code whatever the insertion order
    return min(sorted(values), key=lambda code: abs(values[code] / target - 1.0))


def _approximate(measure_code, bits, start, target, index, rising):
    history = {}

    def value(code):
        if code not in history:
            history[code] = measure_code(code)
        return history[code][index]

    code = start
    for b in reversed(range(bits)):
        trial = code | (1 << b)
        if trial == code:
            continue
        result = value(trial)
        if (result <= target) if rising else (result >= target):
            code = trial

    # Start code when every bit was rejected
    value(code)

    best = nearest({c: r[index] for c, r in history.items()}, target)
    return best, history


# q_start is the nominal Q code, at which the f0 bits are set
def search(measure_at, f0_target=2.0e6, q_target=10.0, f0_bits=6, q_bits=4,
           f0_start=0, q_start=7):
    cache = {}

    def measured(f0_code, q_code):
        if (f0_code, q_code) not in cache:
            cache[f0_code, q_code] = tuple(measure_at(f0_code, q_code))
        return cache[f0_code, q_code]

    # f0 at the nominal Q code; f0 rises with the code
    f0_code, f0_history = _approximate(lambda code: measured(code, q_start),
                                       f0_bits, f0_start, f0_target, F0, rising=True)

    # Q with f0 fixed; Q falls as the code rises
    q_code, q_history = _approximate(lambda code: measured(f0_code, code),
                                     q_bits, 0, q_target, Q, rising=False)

    # An end code with the value still on the far side: f0 rises with the
    # code and Q falls, each read as the search saw it
    f0_seen, q_seen = f0_history[f0_code][F0], q_history[q_code][Q]
    f0_top, q_top = (1 << f0_bits) - 1, (1 << q_bits) - 1
    f0_railed = (f0_code == f0_top and f0_seen < f0_target) or (f0_code == 0 and f0_seen > f0_target)
    q_railed = (q_code == q_top and q_seen > q_target) or (q_code == 0 and q_seen < q_target)

    f0, q = cache[f0_code, q_code]
    return TrimResult(f0_code=f0_code, q_code=q_code, f0=f0, q=q,
                      f0_history=f0_history, q_history=q_history, f0_target=f0_target,
                      q_target=q_target, f0_railed=f0_railed, q_railed=q_railed)
