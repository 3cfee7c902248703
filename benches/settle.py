"""Settling test shared by the startup and cal benches.

The branch has settled once VM, O_S and O_F stay within 10 mV of their final values and both
followers carry their final current within 5 %. A follower's current is read from its gate and
source, since an extracted netlist has no device names: in weak inversion a 5 % current step moves
M1's source by UT ln 1.05 (body at VSSA) and M3's source-gate voltage by n UT ln 1.05 (body at its
source), and by less in moderate inversion, so UT ln 1.05 bounds both from the safe side.
"""
import numpy as np

BOLTZMANN_OVER_Q = 8.617333e-5
NODE_BAND = 0.010


def last_outside(time, wave, band):
    outside = np.flatnonzero(np.abs(wave - wave[-1]) > band)
    return time[outside[-1]] if outside.size else time[0]


def settled_after(time, vin, vm, o_s, vout, start, temp):
    """Time from start until the branch has settled, with the waves as arrays over time."""
    band = BOLTZMANN_OVER_Q * (temp + 273.15) * np.log(1.05)
    follower_m1 = np.abs(vin - vin[-1]) + np.abs(o_s - o_s[-1])
    late = max([start] + [last_outside(time, wave, NODE_BAND) for wave in (vm, o_s, vout)]
               + [last_outside(time, follower_m1, band), last_outside(time, vout - o_s, band)])
    return late - start


def settled_in(plot, names, start, temp):
    """settled_after on a plot, with names mapping vin, vm, o_s and vout to its vectors."""
    waves = {key: np.real(plot[name]) for key, name in names.items()}
    return settled_after(np.real(plot.scale), start=start, temp=temp, **waves)
