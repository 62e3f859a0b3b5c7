"""Generator of synthetic runs for tests/test_window.py.

A set is what ``signoff sim signoff/arupump.toml rail --samples N --at t_win=15u --out DIR``
leaves for arupump.window: DIR/spec/rail/POINT/ (the nominal run) and
DIR/spec/rail/POINT_sample_K/, each with the rail bench's rail.dat (time, vout, idd from
t = 0, ngspice wrdata) and rail.par (t0, t1, period). The tests write each set into a
temporary folder; nothing here is committed output.

The nominal VOUT is 2.5 V with 1 mV of ripple at twice the 10 MHz clock; sample K adds
off_K * (1 - A_K * exp(-t/tau_K)): it starts A_K - 1 times its offset the wrong way and
settles with tau_K. Over a window [a, b] its mean offset is therefore known:

    off * (1 - A * tau/(b - a) * (exp(-a/tau) - exp(-b/tau)))
"""

import math
from pathlib import Path

import numpy as np

POINT = "ss_1v62_m40_iload_100u_t_win_15u"
PERIOD = 100e-9
T_REF = (15e-6, 17e-6)
DT = 5e-9


def held(off, tau, amp, a, b):
    """The mean offset of a sample over [a, b] (V)."""
    return off * (1 - amp * tau / (b - a) * (math.exp(-a / tau) - math.exp(-b / tau)))


def share(sample, t0, length, ref=T_REF):
    """The share of the offset that [t0, t0 + length] holds against the reference window."""
    return held(*sample, t0, t0 + length) / held(*sample, *ref)


def dat(t, v):
    lines = ["time vout idd"]
    lines += [f"{a: .10e} {b: .10e} {3.8e-4: .10e} " for a, b in zip(t, v)]
    return "\n".join(lines) + "\n"


def par(t0, t1, period):
    return (f"# synthetic (tests/cases/window_synth.py)\n\nt0 = {t0:.10g}\nt1 = {t1:.10g}\n"
            f"period = {period:.10g}\nvnom = 2.5\nband_mv = 50\nsettle_mv = 0.8\n")


def write_run(folder, v_of_t, t_end=T_REF[1], window=T_REF, period=PERIOD):
    folder.mkdir(parents=True, exist_ok=True)
    t = DT * np.arange(round(t_end / DT) + 1)
    (folder / "rail.dat").write_text(dat(t, v_of_t(t)))
    (folder / "rail.par").write_text(par(*window, period))
    return folder


def nominal(t):
    return 2.5 + 0.5e-3 * np.sin(2 * np.pi * 2 / PERIOD * t)


def write_set(root, samples, point=POINT):
    """samples: [(off, tau, amp)], written as samples 1..N beside the nominal run."""
    bench = Path(root) / "spec" / "rail"
    write_run(bench / point, nominal)
    for k, (off, tau, amp) in enumerate(samples, 1):
        write_run(bench / f"{point}_sample_{k}",
                  lambda t, off=off, tau=tau, amp=amp: nominal(t) + off * (1 - amp * np.exp(-t / tau)))
    return bench
