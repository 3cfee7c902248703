from . import cal, common

# EN rises with the supply and reset is released 20 ms later
EARLY = 20e-3


def bench(setting):
    cal.bench(setting, reset_at=EARLY + 10e-6)


if __name__ == "__main__":
    common.main(bench)
