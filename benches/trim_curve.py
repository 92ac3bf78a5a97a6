import macro

STOP = 20e-9
TRIM_CODES = range(16)


def bench():
    powers = {}
    for code in TRIM_CODES:
        vectors = macro.full_code_run(f"trim{code}", code, f"{STOP:g}", nominal=True)
        powers[f"pout_trim{code}_dbm"] = macro.carrier_dbm(vectors, STOP)
    macro.report(powers)


if __name__ == "__main__":
    macro.main(bench)
