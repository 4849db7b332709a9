# ---------------------------------------------------------------
# search.py  successive-approximation trim of f0 and Q codes
# ---------------------------------------------------------------

from dataclasses import dataclass

F0, Q = 0, 1


@dataclass
class TrimResult:
    f0_code: int
    q_code: int
    f0: float
    q: float
    f0_history: dict
    q_history: dict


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


def search(measure_at, f0_target=2.0e6, q_target=10.0, f0_bits=6, q_bits=4,
           f0_start=0, q_start=6):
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

    f0, q = cache[f0_code, q_code]
    return TrimResult(f0_code=f0_code, q_code=q_code, f0=f0, q=q,
                      f0_history=f0_history, q_history=q_history)
