"""arupump/curves.py on small run folders written here (post.log, cells.spice and the loop
bench's psr.par only: the curves that read waveforms use arupump.measure and arupump.waves,
tested in test_measure.py).  The supply-rejection runs hold known figures per tone at three
corners and two loads (ATT, VRES below)."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT)]
from arupump import curves  # noqa: E402


def pump_run(base, load, mean, vmin, rp, netlist="* The cells of bench pump\n* nolclk\n* pump\n"):
    d = base / "spec" / "pump" / f"tt_1v80_27_iload_{load}"
    d.mkdir(parents=True)
    (d / "post.log").write_text(f"vout_min_v = {vmin}\nvres_mean_v = {mean}\nrp_kohm = {rp}\n")
    (d / "cells.spice").write_text(netlist)
    return d


@pytest.mark.parametrize("order", [(1.10, 1.05), (1.05, 1.10)])
def test_vres_load_sorted_by_load(tmp_path, order):
    # folder names sort as 100u, 25u, 50u; the curve runs by load, and the Rp range is
    # min-max whichever load holds which
    pump_run(tmp_path, "100u", 3.45, 3.43, 1.07)
    pump_run(tmp_path, "25u", 3.53, 3.52, order[0])
    pump_run(tmp_path, "50u", 3.50, 3.49, order[1])
    fig, folder, caption = curves.vres_load(tmp_path, "tt_1v80_27", tmp_path, curves.plt_module())
    assert "25, 50, 100 uA" in caption
    assert "Rp 1.05-1.10 kohm" in caption
    line = fig.axes[0].lines[0]
    assert list(line.get_xdata()) == [25, 50, 100]
    assert list(line.get_ydata()) == [3.53, 3.50, 3.45]
    assert curves.netlists(folder) == "schematic"


def test_vres_load_needs_three_loads_and_its_figures(tmp_path):
    pump_run(tmp_path, "25u", 3.53, 3.52, 1.1)
    pump_run(tmp_path, "50u", 3.50, 3.49, 1.1)
    with pytest.raises(curves.CurveError, match="need 3 or more"):
        curves.vres_load(tmp_path, "tt_1v80_27", tmp_path, curves.plt_module())
    d = pump_run(tmp_path, "100u", 3.45, 3.43, 1.07)
    (d / "post.log").write_text("vres_mean_v = 3.45\n")
    with pytest.raises(curves.CurveError, match="no vout_min_v, rp_kohm"):
        curves.vres_load(tmp_path, "tt_1v80_27", tmp_path, curves.plt_module())


def test_netlists_extracted(tmp_path):
    d = pump_run(tmp_path, "25u", 3.5, 3.5, 1.1,
                 netlist="* The cells of bench rail\n* regulator, extracted by Magic\n* nolclk\n")
    assert curves.netlists(d) == "extracted regulator (Magic), the rest schematic"
    (d / "cells.spice").unlink()
    with pytest.raises(curves.CurveError, match="cells.spice"):
        curves.netlists(d)


def test_load_ua():
    assert curves.load_ua("0") == 0
    assert curves.load_ua("100u") == 100
    with pytest.raises(curves.CurveError):
        curves.load_ua("100m")


def test_missing_runs_fail_and_write_nothing(tmp_path):
    out = tmp_path / "doc"
    out.mkdir()
    r = subprocess.run([sys.executable, "-m", "arupump.curves", "--whole", str(tmp_path / "none"),
                        "--pump", str(tmp_path / "none"), "--signoff", str(tmp_path / "none"),
                        "--corner", "tt_1v80_27", "--out", str(out),
                        "--root", str(ROOT)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert r.returncode == 1
    assert "no such run folder" in r.stderr
    assert list(out.iterdir()) == []


# --- supply rejection: the loop bench's supply tones at three corners ----------------------

CORNERS = ["tt_1v80_27", "ss_1v62_m40", "ff_1v98_85"]
# psr.par's tones, not in ascending order: 140, 1, 40, 5, 10 times 20 kHz
PSR_PAR = "t0 = 10e-6\nt1 = 60e-6\nf0 = 20e3\ntones = 140,1,40,5,10\nothers = 2,3\nsettle_mv = 1\n"
FREQ_KHZ = [20, 100, 200, 800, 2800]
NAMES = ["20k", "100k", "200k", "800k", "2800k"]
# known figures at the ascending tones: attenuation VDD -> VOUT and gain VDD -> VRES (dB)
ATT = {("tt_1v80_27", "0"): [31.0, 24.5, 22.0, 26.0, 35.5],
       ("tt_1v80_27", "100u"): [32.0, 25.5, 23.0, 27.0, 36.5],
       ("ss_1v62_m40", "0"): [28.0, 21.5, 20.5, 25.0, 34.0],
       ("ss_1v62_m40", "100u"): [29.0, 22.0, 21.0, 26.0, 33.0],
       ("ff_1v98_85", "0"): [33.0, 27.0, 26.0, 24.5, 37.0],
       ("ff_1v98_85", "100u"): [34.0, 28.0, 27.0, 25.5, 38.0]}
VRES = {k: [6.1 + i, 5.2 + i, 3.3 + i, -2.4 + i, -8.5 + i] for i, k in enumerate(ATT)}


def supply_dir(base, corner, load, att, vres, spell=None, drop=(), extra="", par=PSR_PAR):
    """A loop run folder as the loop bench leaves it for the supply tones: psr.par, post.log
    (the loop figures, then the supply figures in the post's order), cells.spice."""
    d = base / "spec" / "loop" / f"{corner}_iload_{spell or load}"
    d.mkdir(parents=True)
    (d / "psr.par").write_text(par)
    worst = min(range(len(att)), key=lambda i: att[i])
    lines = ["pm_deg = 85.0", "ugf_khz = 60.2", f"psr_db = {att[worst]}", f"psr_worst_khz = {FREQ_KHZ[worst]}.0"]
    lines += [f"psr_{n}_db = {v}" for n, v in zip(NAMES, att)]
    lines += [f"vres_{n}_db = {v}" for n, v in zip(NAMES, vres)]
    lines = [ln for ln in lines if ln.split(" =")[0] not in drop]
    (d / "post.log").write_text("\n".join(lines) + "\n" + extra)
    (d / "cells.spice").write_text("* The cells of bench loop\n* regulator, extracted by Magic\n* nolclk\n")
    return d


def supply_set(base, skip=(), **kw):
    # the zero load spelled both ways, as signoff spells a row's "0" and --at iload=0
    for (corner, load), att in ATT.items():
        if (corner, load) in skip:
            continue
        spell = "0.0" if (corner, load) == ("ss_1v62_m40", "0") else None
        supply_dir(base, corner, load, att, VRES[(corner, load)], spell=spell, **kw)


def test_supply_data_known_figures(tmp_path):
    supply_set(tmp_path)
    runs = curves.supply_data(tmp_path, CORNERS)
    assert [(r.corner, r.load) for r in runs] == list(ATT)
    for r in runs:
        assert r.freq_khz.tolist() == FREQ_KHZ
        assert r.att_db.tolist() == ATT[(r.corner, r.load)]
        assert r.vres_db.tolist() == VRES[(r.corner, r.load)]
        assert r.worst_db == min(ATT[(r.corner, r.load)])
    assert runs[2].folder.name == "ss_1v62_m40_iload_0.0"
    assert runs[4].worst_khz == 800.0
    assert curves.run_netlists([r.folder for r in runs]) == "extracted regulator (Magic), the rest schematic"


def test_supply_plot_arrays(tmp_path):
    """The plotted arrays are the runs' figures: a factor of 2 in dB or a swapped sign fails."""
    supply_set(tmp_path)
    runs = curves.supply_data(tmp_path, CORNERS)
    fig, caption = curves.supply_rejection(runs, 20.0, curves.plt_module())
    at, av = fig.axes
    plotted = {ln.get_label(): ln for ln in at.lines if not ln.get_label().startswith("_")}
    below = {ln.get_label(): ln for ln in av.lines if not ln.get_label().startswith("_")}
    assert len(plotted) == len(below) == 6
    for (corner, load), att in ATT.items():
        label = f"{corner}, {curves.load_ua(load):g} uA"
        assert list(plotted[label].get_xdata()) == FREQ_KHZ
        assert list(plotted[label].get_ydata()) == att
        assert list(below[label].get_xdata()) == FREQ_KHZ
        assert list(below[label].get_ydata()) == VRES[(corner, load)]
    assert at.get_xscale() == "log"
    # the row's limit, a horizontal line at 20 dB on the attenuation
    limit = [ln for ln in at.lines if ln.get_label().startswith("_")]
    assert len(limit) == 1 and list(limit[0].get_ydata()) == [20.0, 20.0]
    assert "Worst tone 20.50 dB at 200 kHz (ss_1v62_m40, 0 uA" in caption
    assert "at least 20 dB" in caption and "from 20 kHz to 2800 kHz" in caption


def test_supply_ten_microamps_where_present(tmp_path):
    supply_set(tmp_path)
    tens = {c: [x + 0.25 for x in ATT[(c, "0")]] for c in CORNERS}
    supply_dir(tmp_path, "tt_1v80_27", "10u", tens["tt_1v80_27"], VRES[("tt_1v80_27", "0")])
    # at one corner only: incomplete
    with pytest.raises(curves.CurveError, match="ss_1v62_m40 at 10 uA, ff_1v98_85 at 10 uA"):
        curves.supply_data(tmp_path, CORNERS)
    for c in CORNERS[1:]:
        supply_dir(tmp_path, c, "10u", tens[c], VRES[(c, "0")])
    runs = curves.supply_data(tmp_path, CORNERS)
    assert [r.load for r in runs[:3]] == ["0", "10u", "100u"]
    assert runs[1].att_db.tolist() == tens["tt_1v80_27"]


def test_supply_missing_corner_fails(tmp_path):
    supply_set(tmp_path, skip=[("ff_1v98_85", "100u")])
    with pytest.raises(curves.CurveError, match=r"no run folder of ff_1v98_85 at 100 uA.*signoff run signoff/arupump.toml"):
        curves.supply_data(tmp_path, CORNERS)
    with pytest.raises(curves.CurveError, match="no such folder.*signoff run signoff/arupump.toml"):
        curves.supply_data(tmp_path / "none", CORNERS)


@pytest.mark.parametrize("drop", ["psr_800k_db", "vres_20k_db", "psr_db", "psr_worst_khz"])
def test_supply_missing_tone_or_figure_fails(tmp_path, drop):
    supply_set(tmp_path, skip=[("tt_1v80_27", "100u")])
    supply_dir(tmp_path, "tt_1v80_27", "100u", ATT[("tt_1v80_27", "100u")], VRES[("tt_1v80_27", "100u")],
               drop=[drop])
    with pytest.raises(curves.CurveError, match=f"tt_1v80_27_iload_100u/post.log: no {drop}"):
        curves.supply_data(tmp_path, CORNERS)


def test_supply_tone_not_in_par_fails(tmp_path):
    supply_set(tmp_path, skip=[("ss_1v62_m40", "100u")])
    supply_dir(tmp_path, "ss_1v62_m40", "100u", ATT[("ss_1v62_m40", "100u")], VRES[("ss_1v62_m40", "100u")],
               extra="psr_400k_db = 23.0\n")
    with pytest.raises(curves.CurveError, match="psr_400k_db: tones not in psr.par"):
        curves.supply_data(tmp_path, CORNERS)


def test_supply_missing_par_or_other_tones_fail(tmp_path):
    supply_set(tmp_path)
    par = tmp_path / "spec" / "loop" / "ff_1v98_85_iload_0" / "psr.par"
    par.unlink()
    with pytest.raises(curves.CurveError, match="psr.par: no such file"):
        curves.supply_data(tmp_path, CORNERS)
    # one run with a tone less in its par: its tones differ from the others'
    par.write_text(PSR_PAR.replace("tones = 140,1,40,5,10", "tones = 1,40,5,10"))
    with pytest.raises(curves.CurveError, match="2800k_db: tones not in psr.par"):
        curves.supply_data(tmp_path, CORNERS)


def test_supply_garbled_post_log_fails(tmp_path):
    supply_set(tmp_path)
    post = tmp_path / "spec" / "loop" / "tt_1v80_27_iload_0" / "post.log"
    post.write_text(post.read_text().replace("psr_200k_db = 22.0", "psr_200k_db = 2O.0"))
    with pytest.raises(curves.CurveError, match=r"post.log:7: not a 'name = number' line"):
        curves.supply_data(tmp_path, CORNERS)
    post.write_text("arupump.post loop: FAIL: psr window not settled\n")
    with pytest.raises(curves.CurveError, match="post.log:1"):
        curves.supply_data(tmp_path, CORNERS)


def test_zero_load_spelled_twice_fails(tmp_path):
    supply_set(tmp_path)
    supply_dir(tmp_path, "ss_1v62_m40", "0", ATT[("ss_1v62_m40", "0")], VRES[("ss_1v62_m40", "0")])
    with pytest.raises(curves.CurveError, match="two run folders for ss_1v62_m40"):
        curves.supply_data(tmp_path, CORNERS)


def test_supply_limit_and_corners_from_the_configuration():
    assert curves.row_min(ROOT / "signoff" / "arupump.toml", "supply_rejection") == 20.0
    assert curves.limit_corners(ROOT / "signoff" / "arupump.limits.toml") == CORNERS
    with pytest.raises(curves.CurveError, match="need one"):
        curves.row_min(ROOT / "signoff" / "arupump.toml", "no_such_row")


def test_signoff_source(tmp_path):
    supply_set(tmp_path)
    folders = [r.folder for r in curves.supply_data(tmp_path, CORNERS)]
    assert "(no report.json: not a whole sign-off)" in curves.signoff_source(tmp_path, folders)
    (tmp_path / "report.json").write_text('{"verdict": "SIGNOFF PASS", "inputs": {}}')
    text = curves.signoff_source(tmp_path, folders)
    assert text.startswith("`signoff run signoff/arupump.toml` in ") and "(verdict SIGNOFF PASS)" in text


def test_check_without_signoff_runs_fails(tmp_path):
    out = tmp_path / "doc"
    out.mkdir()
    r = subprocess.run([sys.executable, "-m", "arupump.curves", "--check", "--signoff", str(tmp_path / "none"),
                        "--corner", "tt_1v80_27"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert r.returncode == 1
    assert "signoff run signoff/arupump.toml" in r.stderr
    # the supply runs present, the loop record of the loop-gain curve absent
    supply_set(tmp_path)
    r = subprocess.run([sys.executable, "-m", "arupump.curves", "--check", "--signoff", str(tmp_path),
                        "--corner", "tt_1v80_27"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert r.returncode == 1
    assert "no run folder of tt_1v80_27 at 10 uA" in r.stderr
    for c in CORNERS:
        supply_dir(tmp_path, c, "10u", ATT[(c, "0")], VRES[(c, "0")])
    r = subprocess.run([sys.executable, "-m", "arupump.curves", "--check", "--signoff", str(tmp_path),
                        "--corner", "tt_1v80_27"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert r.returncode == 1
    assert "loop.dat: no such file" in r.stderr
    assert list(out.iterdir()) == []


def test_main_writes_supply_curve_and_digests(tmp_path, monkeypatch):
    """main with the waveform curves left out: the PNG, its caption (run folder, date, netlists,
    limit) and the sha256 of each post.log it plotted in curves.json."""
    import hashlib
    import json
    supply_set(tmp_path / "signoff")
    out = tmp_path / "doc"
    out.mkdir()
    monkeypatch.setattr(curves, "CURVES", ())
    code = curves.main(["--whole", str(tmp_path / "none"), "--pump", str(tmp_path / "none"),
                        "--signoff", str(tmp_path / "signoff"), "--corner", "tt_1v80_27", "--out", str(out),
                        "--limits", str(ROOT / "signoff" / "arupump.limits.toml"),
                        "--config", str(ROOT / "signoff" / "arupump.toml"), "--root", str(ROOT)])
    assert code == 0
    png = out / "supply_rejection.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    (entry,) = json.loads((out / "curves.json").read_text())["curves"]
    assert entry["png"] == str(png)
    cap = entry["caption"]
    assert f"`signoff sim` runs in {tmp_path / 'signoff'} of " in cap
    assert "extracted regulator (Magic), the rest schematic" in cap
    assert "at least 20 dB (project row, signoff/arupump.toml)" in cap
    loop = tmp_path / "signoff" / "spec" / "loop"
    assert entry["post_logs"] == {d.name: hashlib.sha256((d / "post.log").read_bytes()).hexdigest()
                                  for d in loop.iterdir()}
    assert len(entry["post_logs"]) == 6
