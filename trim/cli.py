# ---------------------------------------------------------------
# cli.py  trim search driven by simulated sweep files
# ---------------------------------------------------------------

from .measure import measure, read_sweep
from .search import search


def run_trim(simulate, **options):
    def measure_at(f0_code, q_code):
        result = measure(*read_sweep(simulate(f0_code, q_code)))
        return result.f0, result.q

    return search(measure_at, **options)
