import os

import macro

STOP = 20e-9


def bench():
    picked, predicted, probes = macro.trim_search(STOP)
    check = macro.probe_dbm("picked", picked, STOP)
    middle = macro.probe_dbm("middle", macro.MIDDLE_TRIM, STOP)
    macro.report({"trim_code": picked, "predicted_dbm": predicted, "pout_dbm": check, "pout_untrimmed_dbm": middle,
                  "probe4_dbm": probes[4], "probe11_dbm": probes[11]})

    # the other benches take the process's pick from the record, which must be this search's
    if not os.environ.get("SIGNOFF_SEED"):
        recorded = macro.recorded_pick()
        if recorded != picked:
            raise macro.BenchError(f"the search picks {picked} at process {macro.environment()['process']} and "
                                   f"{macro.PICKS.name} records {recorded}: run make trim-picks")


if __name__ == "__main__":
    macro.main(bench)
