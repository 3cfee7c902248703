"""Start-up: shared branch and both biquads settled after supply ramps of 10 us and 5 ms, at code 13
with the oscillator off, timed from the end of each ramp."""
from . import common, settle

# one copy of the IP per ramp, at code 13 (bits 0, 2 and 3 tied to the ramped supply)
COPY = """
vs{c} s{c} 0 pwl(0 0 {ramp} {{vdd}})
rs{c} s{c} vdda_{c} 1
ren{c} s{c} en_{c} 1k
iref{c} iref_{c} 0 pwl(0 0 {ramp} 2n)
rref{c} iref_{c} 0 10g
cref{c} iref_{c} 0 1p
roe{c} 0 osc_en_{c} 1k
rki{c} 0 kick_{c} 1k
rc0{c} s{c} c0_{c} 1k
rc2{c} s{c} c2_{c} 1k
rc3{c} s{c} c3_{c} 1k
rc1{c} 0 c1_{c} 1k
rc4{c} 0 c4_{c} 1k
epre{c} pre_{c} 0 vcm_{c} 0 1
rsrc{c} pre_{c} vin_{c} 100k
x{c} vdda_{c} 0 vin_{c} vout_{c} vcm_{c} iref_{c} en_{c} osc_en_{c} kick_{c} c0_{c} c1_{c} c2_{c} c3_{c} c4_{c} osc_{c} orrbq_analog
cload{c} vout_{c} 0 2p
cosc{c} osc_{c} 0 20f
"""

# a: 10 us ramp, b: 5 ms ramp
RAMPS = {"a": 10e-6, "b": 5e-3}


def bench(setting):
    nodes = {copy: {"vin": f"v(vin_{copy})", "vm": f"v(x{copy}.xcore.vm)", "o_s": f"v(x{copy}.xcore.o_s)",
                    "vout": f"v(vout_{copy})"} for copy in RAMPS}
    saved = " ".join(name for copy in RAMPS for name in nodes[copy].values())
    control = f"save {saved}\ntran 5u 25m uic\nwrite startup.raw {saved}"
    body = "".join(COPY.format(c=copy, ramp=f"{ramp:g}") for copy, ramp in RAMPS.items())
    common.run(setting, "startup", common.deck(setting, "startup", body, control))
    plot = common.plots(setting, "startup.raw")[0]
    settled = {copy: settle.settled_in(plot, nodes[copy], ramp, setting.temp) for copy, ramp in RAMPS.items()}
    common.report({"settle_fast_ms": settled["a"] * 1e3, "settle_slow_ms": settled["b"] * 1e3,
                   "t_settle_ms": max(settled.values()) * 1e3})


if __name__ == "__main__":
    common.main(bench)
