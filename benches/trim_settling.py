from concurrent import futures

import macro
from gaydpa import trim

SETTLED_STOP = 1e-6


def bench():
    # the tester's probes against the same probes run to 1 us, each run in its own ngspice
    runs = {(code, stop): (f"probe{code}_{label}", code, stop) for code in macro.PROBE_CODES
            for label, stop in (("short", macro.PROBE_STOP), ("settled", SETTLED_STOP))}
    with futures.ThreadPoolExecutor(len(runs)) as pool:
        jobs = {key: pool.submit(macro.probe_dbm, *arguments) for key, arguments in runs.items()}
        powers = {key: job.result() for key, job in jobs.items()}

    low, high = macro.PROBE_CODES
    figures = {}
    for code in macro.PROBE_CODES:
        figures[f"probe{code}_dbm"] = powers[code, macro.PROBE_STOP]
        figures[f"probe{code}_settled_dbm"] = powers[code, SETTLED_STOP]
        figures[f"probe{code}_error_db"] = powers[code, macro.PROBE_STOP] - powers[code, SETTLED_STOP]
    for label, stop in (("", macro.PROBE_STOP), ("_settled", SETTLED_STOP)):
        figures[f"trim_code{label}"] = trim.pick(low, powers[low, stop], high, powers[high, stop])[0]
    macro.report(figures)


if __name__ == "__main__":
    macro.main(bench)
