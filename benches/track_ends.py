from . import common, track


def bench(setting):
    figures = {}
    for code in (0, 31):
        _, _, figures[f"ratio_err_{code}_pct"] = track.ratio_error(setting, code, f"track_{code}")
    common.report(figures)


if __name__ == "__main__":
    common.main(bench)
