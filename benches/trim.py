import os

import macro

STOP = 20e-9


def bench():
    picked, predicted, probes = macro.trim_search(STOP)
    check = macro.probe_dbm("picked", picked, STOP)
    middle = macro.probe_dbm("middle", macro.MIDDLE_TRIM, STOP)
    macro.report({"trim_code": picked, "predicted_dbm": predicted, "pout_dbm": check, "pout_untrimmed_dbm": middle,
                  "probe4_dbm": probes[4], "probe11_dbm": probes[11]})

    # every code's step, once at typical without mismatch
    if os.environ.get("SIGNOFF_CORNER") == "typical" and not os.environ.get("SIGNOFF_SEED"):
        powers = {code: macro.probe_dbm(f"code{code}", code, STOP) for code in range(16)}
        for code in range(1, 16):
            print(f"trim_step{code}_db = {powers[code] - powers[code - 1]:.4f}")


if __name__ == "__main__":
    macro.main(bench)
