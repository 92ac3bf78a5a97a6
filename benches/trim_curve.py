import macro

TRIM_CODES = range(16)


def bench():
    # the trim bench's probe, code 31 at 25 C, 1.8 V and 3.3 V, at every trim code
    macro.report({f"pout_trim{code}_dbm": macro.probe_dbm(f"trim{code}", code) for code in TRIM_CODES})


if __name__ == "__main__":
    macro.main(bench)
