# ---------------------------------------------------------------
# runner.py  trim search driven through one ngspice session
# ---------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from .measure import measure, read_sweep
from .search import search

F0_PINS = ["vf0c5", "vf0c4", "vf0c3", "vf0c2", "vf0c1", "vf0c0"]
Q_PINS = ["vq3", "vq2", "vq1", "vq0"]
SWEEP = "ac dec 400 1meg 4meg"

ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"interrupted due to error|no such (vector|command)|unable to find|"
                   r"is not a valid|undefined parameter|doanalyses:|is not available", re.I)


class SessionError(RuntimeError):
    pass


# ---------------------------------------------------------------
# ngspice session
# ---------------------------------------------------------------

class Session:
    """An interactive ngspice on one deck, fed commands through its prompt."""

    def __init__(self, deck, log):
        self.deck = Path(deck)
        self.log = open(log, "w")
        self.count = 0
        # Line buffering, so each echo marker arrives as soon as it is printed
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-i", str(self.deck)], cwd=self.deck.parent,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1)
        self.run()

    def run(self, *commands):
        """Runs the commands and returns what ngspice printed; any error line raises."""
        self.count += 1
        marker = f"@@ready {self.count}"
        try:
            self.process.stdin.write("\n".join(commands + (f"echo {marker}",)) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SessionError(f"ngspice ended before: {commands[:1]}") from None

        printed = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            printed.append(line)
        else:
            self.log.flush()
            raise SessionError(f"ngspice ended during: {commands[:1]}, see {self.log.name}")

        self.log.flush()
        errors = [line.strip() for line in printed if ERROR.search(line)]
        if errors:
            raise SessionError(f"ngspice: {errors[0]} (in {commands[:1]}), see {self.log.name}")
        return printed

    def value(self, expression):
        """Prints one scalar expression and returns it."""
        for line in self.run(f"print {expression}"):
            name, equals, number = line.partition(" = ")
            if equals:
                return float(number.split()[0])
        raise SessionError(f"no value printed for {expression}")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


# ---------------------------------------------------------------
# die under trim
# ---------------------------------------------------------------

class Die:
    """The macro in its fixture: code pins, supply and temperature."""

    def __init__(self, session, vdd, temp):
        self.session = session
        self.vdd = vdd
        self.codes = (None, None)
        self.session.run("save i(vout)")
        self.condition(vdd, temp)

    def condition(self, vdd, temp):
        self.vdd = vdd
        # The kit's npn transit time takes temperature at parse time; at
        # 2 MHz that is far below any figure read here.
        self.session.run(f"option temp = {temp}", f"alter vsup dc = {vdd}")
        if self.codes != (None, None):
            self.set_codes(*self.codes)

    def set_codes(self, f0_code, q_code):
        levels = [(pin, (f0_code >> bit) & 1) for bit, pin in zip(range(5, -1, -1), F0_PINS)]
        levels += [(pin, (q_code >> bit) & 1) for bit, pin in zip(range(3, -1, -1), Q_PINS)]
        self.session.run(*(f"alter {pin} dc = {self.vdd * level}" for pin, level in levels))
        self.codes = (f0_code, q_code)

    def response(self, f0_code, q_code, name):
        """f0 and Q of one .ac sweep at these codes."""
        self.set_codes(f0_code, q_code)
        path = self.session.deck.parent / f"{name}.txt"
        self.session.run(SWEEP, f"wrdata {path.name} mag(i(vout))")
        return measure(*read_sweep(path))


def trim(die, **options):
    """Trims the die at its present condition and leaves it at the chosen codes."""
    def measure_at(f0_code, q_code):
        result = die.response(f0_code, q_code, f"sweep_f{f0_code}_q{q_code}")
        return result.f0, result.q

    result = search(measure_at, **options)
    die.set_codes(result.f0_code, result.q_code)
    return result
