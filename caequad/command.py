"""Command-bench runner"""

import os
import resource
import time

from .spice import Simulator


def main(name, build, measure, errors):
    """Build a bench from signoff's files, measure it and print its figures; a failure exits non-zero."""
    started = time.process_time()
    try:
        folder, header, cells = (os.environ[key] for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set; run this through signoff sim") from None
    bench = build(folder, header, cells)
    try:
        figures = measure(bench)
    except errors as error:
        raise SystemExit(f"{name} failed: {error}") from None
    finally:
        bench.spice.close()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = time.process_time() - started + children.ru_utime + children.ru_stime
    figures["sim_ns"] = Simulator.simulated_ns
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}" if isinstance(value, float) else f"{figure} = {value}")
    return 0
