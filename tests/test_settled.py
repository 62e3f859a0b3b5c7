"""The settled start: measure.settle on synthetic records, and arupump.settled's .param
table on synthetic run folders (known values at the nine corner-load points)."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from arupump import measure, settled  # noqa: E402

P = 100e-9
KW = dict(t_end=40e-6, span=5e-6, period=P, settle_mv=0.2, agree_mv=1.0)


def record(t_stop=40e-6, drift=None):
    """Eight nodes on a 100 ns-periodic ripple; values at t_end known. drift = (node, V)
    adds a ramp of that many volts over the last 5 us to one node."""
    t = np.linspace(0, t_stop, int(round(t_stop / (P / 20))) + 1)
    ph = (t / P) % 1.0
    base = {"vout": 2.5, "vres": 3.4, "g": 1.5, "nz": 1.51, "t1": 1.8, "t2": 3.41, "g2": 2.45,
            "vb": 2.46}
    out = {}
    for i, (k, v) in enumerate(base.items()):
        out[k] = v + 1e-3 * (i + 1) * np.sin(2 * np.pi * ph)     # zero at every clock edge
        if drift and drift[0] == k:
            out[k] = out[k] + drift[1] * np.clip((t - 35e-6) / 5e-6, 0, None)
    return t, out, base


def test_settle_values_at_t_end():
    t, y, base = record()
    got = measure.settle(t, *(y[k] for k in measure.SETTLE_NODES), **KW)
    assert list(got) == [f"{k}_ic_v" for k in measure.SETTLE_NODES]
    for k in measure.SETTLE_NODES:
        assert got[f"{k}_ic_v"] == pytest.approx(base[k], abs=1e-6)


@pytest.mark.parametrize("node,volts", [("g", 2e-3), ("t2", -2e-3)])
def test_settle_refuses_a_moving_node(node, volts):
    t, y, _ = record(drift=(node, volts))
    with pytest.raises(measure.NotSettled, match=f"^{node}: not settled"):
        measure.settle(t, *(y[k] for k in measure.SETTLE_NODES), **KW)


def test_settle_refuses_a_moving_vout():
    t, y, _ = record(drift=("vout", 5e-3))
    with pytest.raises(measure.NotSettled, match="settle window"):
        measure.settle(t, *(y[k] for k in measure.SETTLE_NODES), **KW)


def test_settle_refuses_a_short_or_long_record():
    t, y, _ = record(t_stop=30e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle(t, *(y[k] for k in measure.SETTLE_NODES), **KW)
    t, y, _ = record(t_stop=45e-6)
    with pytest.raises(measure.MeasureError, match="runs past t_end"):
        measure.settle(t, *(y[k] for k in measure.SETTLE_NODES), **KW)


# --- arupump.settled: the .param table ---------------------------------------------------

LIMITS = ROOT / "signoff" / "arupump.limits.toml"


def value(corner_i, load_i, node_i):
    """A distinct known value for each corner, load and node."""
    return 1.0 + 0.5 * corner_i + 0.01 * load_i + 0.1 * node_i


def write_runs(root, skip=None, garble=None, skip_op=None, garble_op=None):
    for ci, (corner, _) in enumerate(settled.corners(LIMITS)):
        for li, (_, token, _) in enumerate(settled.LOADS):
            name = f"{corner}_iload_{token}"
            if name == skip:
                continue
            d = root / "spec" / "settle" / name
            d.mkdir(parents=True)
            lines = [f"{n}_ic_v = {value(ci, li, ni):.6f}" for ni, n in enumerate(settled.NODES)]
            if name == garble:
                lines[2] = lines[2].replace("= ", "= x")
            (d / "post.log").write_text("\n".join(lines) + "\n")
            if name == skip_op:
                continue
            ops = [f"{n}_op_v = {value(ci, li, ni) - 0.003 * (ni + 1):.6f}" for ni, n in enumerate(settled.OP_NODES)]
            if name == garble_op:
                ops[1] = ops[1].replace("= ", "= 1.2.")
            (d / "settle_op.par").write_text("hold_v = 3.3\n" + "\n".join(ops) + "\n")


def evaluate(text, vdd, load):
    """Evaluate the generated .param lines in Python at one (vdd, ic_load)."""
    env = {"vdd": vdd, "ic_load": load}
    joined = re.sub(r"\n\+ ", " ", text)
    for line in joined.splitlines():
        m = re.match(r"^\.param (\w+) = \{(.*)\}$", line)
        if m:
            env[m.group(1)] = eval(m.group(2), {}, env)      # noqa: S307 (our own output)
    return env


def test_table_is_exact_at_the_nine_points(tmp_path):
    write_runs(tmp_path)
    text = settled.write(tmp_path, LIMITS)
    assert text.startswith("* benches/settled.spice: GENERATED")
    for ci, (_, vdd) in enumerate(settled.corners(LIMITS)):
        for li, (_, _, load) in enumerate(settled.LOADS):
            env = evaluate(text, vdd, load)
            for ni, n in enumerate(settled.NODES):
                assert env[f"ic_{n}"] == pytest.approx(value(ci, li, ni), abs=1e-6), (vdd, load, n)


def test_dc_pass_is_exact_at_the_nine_points(tmp_path):
    # op_NODE: each run's dc state (known, 3 mV a node apart from its ic value)
    write_runs(tmp_path)
    text = settled.write(tmp_path, LIMITS)
    for ci, (_, vdd) in enumerate(settled.corners(LIMITS)):
        for li, (_, _, load) in enumerate(settled.LOADS):
            env = evaluate(text, vdd, load)
            for ni, n in enumerate(settled.OP_NODES):
                want = value(ci, li, ni) - 0.003 * (ni + 1)
                assert env[f"op_{n}"] == pytest.approx(want, abs=1e-6), (vdd, load, n)


def test_missing_or_garbled_dc_pass_fails(tmp_path):
    write_runs(tmp_path / "a", skip_op="ff_1v98_85_iload_0.0")
    with pytest.raises(settled.SettledError, match="settle_op.par"):
        settled.write(tmp_path / "a", LIMITS)
    write_runs(tmp_path / "b", garble_op="tt_1v80_27_iload_10u")
    with pytest.raises(settled.SettledError, match="settle_op.par"):
        settled.write(tmp_path / "b", LIMITS)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, skip="ss_1v62_m40_iload_10u")
    with pytest.raises(settled.SettledError, match="ss_1v62_m40_iload_10u"):
        settled.write(tmp_path, LIMITS)
    assert settled.main([str(tmp_path), str(LIMITS)]) == 1


def test_garbled_line_fails(tmp_path):
    write_runs(tmp_path, garble="tt_1v80_27_iload_100u")
    with pytest.raises(settled.SettledError, match="not a 'name = number' line"):
        settled.write(tmp_path, LIMITS)


def test_committed_table_matches_its_header():
    # benches/settled.spice: the values in its header are the ones its .params give
    text = (ROOT / "benches" / "settled.spice").read_text()
    rows = re.findall(r"^\* (\w+_\w+_\w+)\s+(\S+)\s+" + r"\s+".join([r"(\S+)"] * len(settled.NODES)) + r"\s*$", text, re.M)
    assert len(rows) == 9
    vdds = dict(settled.corners(LIMITS))
    loads = {name: x for name, _, x in settled.LOADS}
    for corner, load, *vals in rows:
        env = evaluate(text, vdds[corner], loads[load])
        for n, v in zip(settled.NODES, vals):
            assert env[f"ic_{n}"] == pytest.approx(float(v), abs=2e-6), (corner, load, n)


def test_settle_refuses_a_missing_record():
    t, y, _ = record()
    with pytest.raises(measure.MeasureError):
        measure.settle(t, *(y[k] for k in measure.SETTLE_NODES[:-1]), **KW)
