"""arupump/datasheet.py on small hand-written inputs (tests/cases/datasheet/).

project/ is a stand-in project root (top level, limits, pending, README with a crossings
block, design notes, a curves list); runs/ the spec folders and report.json of two signoff
runs (values.csv in several variants: exact, reversed order with ss and ff exchanged, a
corner missing, a garbled value, a short row; post.log and cells.spice of some runs);
make/ stands in for the outputs of make budget and make mc.  Each test copies the project
into tmp_path and makes it a git repository, since the datasheet names the commit whose
files the run's report.json hashed.
"""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path[:0] = [str(ROOT)]
from arupump import datasheet  # noqa: E402


def project(tmp_path):
    """A git repository holding the stand-in project, its runs beside it."""
    root = tmp_path / "project"
    shutil.copytree(CASES / "project", root)
    shutil.copytree(CASES / "runs", tmp_path / "runs")
    git = ["git", "-C", str(root), "-c", "user.name=test", "-c", "user.email=test@localhost"]
    subprocess.run([*git, "init", "-q"], check=True)
    subprocess.run([*git, "add", "-A"], check=True)
    subprocess.run([*git, "commit", "-q", "-m", "stand-in"], check=True)
    return root, git


def run(tmp_path, values="values.csv", budget=None, root=None, extra=()):
    if root is None:
        root, _ = project(tmp_path)
    runs = tmp_path / "runs"
    out = tmp_path / "datasheet.md"
    args = [sys.executable, "-m", "arupump.datasheet", "--root", str(root),
            "--values", str(runs / "arupump" / "spec" / values),
            "--table", str(runs / "arupump" / "spec" / "table.md"),
            "--limits", str(root / "signoff" / "arupump.limits.toml"),
            "--config", str(root / "signoff" / "arupump.toml"),
            "--core-config", str(root / "signoff" / "regulator.toml"),
            "--core-values", str(runs / "regulator" / "spec" / "values.csv"),
            "--core-table", str(runs / "regulator" / "spec" / "table.md"),
            "--core-limits", str(root / "signoff" / "regulator.limits.toml"),
            "--budget", str(budget or CASES / "make" / "budget.json"), "--mc", str(CASES / "make" / "mc.txt"),
            "--readme", str(root / "README.md"), "--notes", str(root / "doc" / "design_notes.md"),
            "--curves", str(root / "doc" / "curves.json"), "--top", str(root / "cells" / "arupump.spice"),
            "--pending", str(root / "signoff" / "pending"), "--out", str(out), *extra]
    r = subprocess.run(args, cwd=ROOT, capture_output=True, text=True, timeout=60)
    return r.returncode, (out.read_text() if out.is_file() else None), r.stderr


def rows_of(text, run="A"):
    """{(row, conditions): (min, typ, max, status)} of one run's table in the datasheet."""
    lines = text.splitlines()
    start = next(i for i, ln in enumerate(lines) if ln.startswith(f"**Run {run}**"))
    out = {}
    for ln in lines[start + 2:]:
        if not ln.startswith("|"):
            break
        c = [x.strip() for x in ln.strip("|").split("|")]
        if c[0] in ("row",) or set(c[0]) <= {"-"}:
            continue
        out[(c[0], c[2])] = (c[3], c[4], c[5], c[8])
    return out


# --- min / typ / max on known values -----------------------------------------------------

@pytest.mark.parametrize("values", ["values.csv", "values_reversed.csv"])
def test_min_typ_max(tmp_path, values):
    code, text, err = run(tmp_path, values)
    assert code == 0, err
    r = rows_of(text)
    # 0 uA: tt 4.0; 3.1 and 5.3 at ss and ff (exchanged in the reversed file)
    assert r[("output_accuracy", "0 uA")][:3] == ("3.1", "4", "5.3")
    assert r[("output_accuracy", "100 uA")][:3] == ("3.9", "4.2", "4.8")
    # typical is the tt value, neither end: 80 and 90 at ss and ff
    assert r[("phase_margin", "0 uA")][:3] == ("80", "85", "90")
    assert r[("ripple_stretch (stretch)", "100 uA")][:3] == ("1.1", "1.6", "2.3")
    # a row set at the typical corner alone; a row set only at ss has no typical
    assert r[("supply_current", "100 uA")][:3] == ("0.389", "0.389", "0.389")
    assert r[("pump_headroom", "175 uA")][:3] == ("2.945", "-", "2.945")
    assert r[("mismatch_yield", "100 uA; mean of 40 samples")][:3] == ("1", "-", "1")
    # the status is signoff's; the open row is printed with its pending reason
    assert r[("output_accuracy", "0 uA")][3] == "met"
    assert r[("model_agreement", "-")][:3] == ("-", "-", "-")
    assert r[("model_agreement", "-")][3].startswith("open: not built yet")
    # a command bench's row: no netlist of its own, its bench named
    assert r[("logic_bench", "-")] == ("0", "0", "0", "met")
    assert "ctrl_bench: ctrl's self-checking bench, RTL in Icarus (a command bench)" in text
    core = rows_of(text, "B")
    assert core[("output_accuracy", "0 uA")][:3] == ("3.11", "4.06", "5.31")


def test_document_sections(tmp_path):
    code, text, err = run(tmp_path)
    assert code == 0, err
    first = text.splitlines()[0]
    assert first.startswith("Generated by `make datasheet` (arupump/datasheet.py)")
    for head in ("## Pins", "## Operating conditions", "## Electrical characteristics",
                 "## Error budget (model)", "## Output noise (estimate)", "## Mismatch", "## Curves",
                 "## Corners at the crossings", "## Open items", "## Design notes"):
        assert head in text
    # the noise is labelled an estimate from .noise
    assert "an estimate from .noise" in text
    # the budget's total and worst, term by term
    assert "| total | +3.100 | 13.800 |" in text
    assert "16.900 mV against the specification's +-50 mV" in text
    # one sigma in the total, the terms' root sum of squares beside it with the reason
    assert ("three times VOUT's sigma over the model's 40-sample block mismatch set (4.600 mV); "
            "the two terms' root sum of squares, 12.900 mV, leaves out their correlation over the set "
            "(r = +0.179;") in text
    # the netlists are read from each bench's runs: pump schematic, rail with the extracted core
    assert "pump: schematic" in text
    assert "rail: extracted: regulator (Magic); the rest schematic" in text
    # the design notes, one level down
    assert "### Regulator" in text
    assert "| VDD | supply |" in text


# --- inputs that must fail ----------------------------------------------------------------

def others_of(text, run="A"):
    """{(bench, figure, load): (min, typ, max, unit)} of the figures judged by no row."""
    out = {}
    for ln in text.splitlines():
        c = [x.strip() for x in ln.strip("|").split("|")]
        if ln.startswith("|") and len(c) == 8 and c[7] != f"corners (run {run})" and not set(c[0]) <= {"-"}:
            out[(c[0], c[1], c[2])] = tuple(c[3:7])
    return out


def test_figures_judged_by_no_row(tmp_path):
    code, text, err = run(tmp_path)
    assert code == 0, err
    o = others_of(text)
    # 2.503 at ss, 2.504 at tt (typical), 2.505 at ff (its folder named iload_0.0, as signoff does)
    assert o[("rail", "vout_v", "0 uA")] == ("2.503", "2.504", "2.505", "V")
    assert o[("loop", "ugf_khz", "0 uA")] == ("60.2", "60.2", "60.2", "kHz")
    assert o[("pump", "rp_kohm", "0 uA")] == ("1.08", "1.08", "1.08", "kohm")
    assert o[("reg", "vout_v", "0 uA")] == ("2.504", "2.504", "2.504", "V")
    # the rows' own figures are in the main table, not here; a mismatch sample is not read
    assert not any(k[1] in ("error_mv", "idd_ma", "pm_deg", "vout_min_v") for k in o)


def test_garbled_post_log_fails(tmp_path):
    root, _ = project(tmp_path)
    post = tmp_path / "runs" / "arupump" / "spec" / "loop" / "tt_1v80_27_iload_0" / "post.log"
    post.write_text("pm_deg = 85.0\nugf_khz = sixty\n")
    code, text, err = run(tmp_path, root=root)
    assert code == 1 and "post.log:2" in err


def test_missing_corner_fails(tmp_path):
    code, text, err = run(tmp_path, "values_missing_ff.csv")
    assert code == 1 and text is None
    assert "output_accuracy" in err and "ff_1v98_85" in err and "100 uA" in err


def test_garbled_value_fails(tmp_path):
    code, text, err = run(tmp_path, "values_garbled.csv")
    assert code == 1 and text is None
    assert "values_garbled.csv:9" in err and "8O.0" in err


def test_short_row_fails(tmp_path):
    code, text, err = run(tmp_path, "values_short.csv")
    assert code == 1 and text is None
    assert "values_short.csv:11" in err


def test_missing_budget_fails(tmp_path):
    code, text, err = run(tmp_path, budget=tmp_path / "nowhere" / "budget.json")
    assert code == 1 and text is None
    assert "nowhere/budget.json: no such file" in err


@pytest.mark.parametrize("damage", ["drop worst_mv", "drop rss_3sigma_mv", "text noise_uvrms",
                                    "term without sigma3_mv", "no terms"])
def test_bad_budget_fails(tmp_path, damage):
    b = json.loads((CASES / "make" / "budget.json").read_text())
    if damage.startswith("drop "):
        del b[damage.split()[1]]
    elif damage == "text noise_uvrms":
        b["noise_uvrms"] = "120 uV"
    elif damage == "term without sigma3_mv":
        del b["terms"][1]["sigma3_mv"]
    else:
        b["terms"] = []
    path = tmp_path / "budget.json"
    path.write_text(json.dumps(b))
    code, text, err = run(tmp_path, budget=path)
    assert code == 1 and text is None, damage
    assert "budget.json" in err


def test_changed_input_fails(tmp_path):
    """A run whose hashed input differs from the commit's copy can't be named by that commit."""
    root, git = project(tmp_path)
    (root / "cells" / "regulator.spice").write_text("* changed after the run\n")
    subprocess.run([*git, "commit", "-q", "-am", "change"], check=True)
    code, text, err = run(tmp_path, root=root)
    assert code == 1 and text is None
    assert "cells/regulator.spice differs" in err


def test_ports_must_match_pins(tmp_path):
    root, git = project(tmp_path)
    top = root / "cells" / "arupump.spice"
    top.write_text(top.read_text().replace(" FBD FB", " FB FBD"))
    code, text, err = run(tmp_path, root=root)
    assert code == 1 and "ports" in err


def test_unknown_row_fails(tmp_path):
    root, _ = project(tmp_path)
    values = tmp_path / "runs" / "arupump" / "spec" / "values.csv"
    values.write_text(values.read_text() + "no_such_row,tt_1v80_27,1.0,mV,layout\n")
    code, text, err = run(tmp_path, root=root)
    assert code == 1 and "no_such_row" in err


def test_missing_mc_and_crossings_fail(tmp_path):
    code, text, err = run(tmp_path, extra=["--mc", str(tmp_path / "mc.txt")])
    assert code == 1 and "mc.txt: no such file" in err
    root, _ = project(tmp_path / "b")
    readme = root / "README.md"
    readme.write_text(readme.read_text().replace("<!-- crossings:end -->", ""))
    code, text, err = run(tmp_path / "b", root=root)
    assert code == 1 and "crossings" in err


def test_fmt_at_and_where():
    assert datasheet.fmt_at((("iload", "100u"),)) == "100 uA"
    assert datasheet.fmt_at((("iload", "0"),)) == "0 uA"
    assert datasheet.parse_where("ss_1v62_m40 iload=100u, mean of 40 samples", "x") == \
        ("ss_1v62_m40", (("iload", "100u"),), "mean of 40 samples")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_where("tt_1v80_27 iload", "x")


def test_histogram_of_another_run_fails(tmp_path):
    root, _ = project(tmp_path)
    (root / "doc" / "mc_histogram.png").write_text("the plot of an earlier run\n")
    code, text, err = run(tmp_path, root=root)
    assert code == 1 and "make mc-png" in err


def test_project_row_without_a_value_fails(tmp_path):
    """A [[spec]] row of the configuration (a project row) is held to the run like a locked one."""
    root, _ = project(tmp_path)
    with open(root / "signoff" / "arupump.toml", "a") as f:
        f.write('[[spec]]\nname = "model_error"\nfigure = "model.predicted_error_mv"\nmax = 50\n'
                'unit = "mV"\ncorners = ["ss_1v62_m40"]\nreason = "test"\n')
    rc, text, err = run(tmp_path, root=root)
    assert rc != 0 and text is None
    assert "model_error" in err and "no value" in err


def test_table_cell_with_escaped_pipes(tmp_path):
    """signoff escapes a pipe inside a row's about text as \\|: one cell, the pipe kept."""
    from arupump.datasheet import read_table
    t = tmp_path / "table.md"
    t.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                 "|---|---|---|---|---|---|---|---|\n"
                 "| Error: \\|systematic\\| + 3 sigma | at most 50 | 23.7 | mV | ss | 23.7 | 23.7 | met |\n"
                 "| Ripple | at most 15 | 2.3 | mV | ss | 1.1 | 2.3 | missed |\n")
    assert read_table(t) == {"Error: |systematic| + 3 sigma": "met", "Ripple": "missed"}


# --- supply rejection ---------------------------------------------------------------------
# runs/arupump/spec/loop/: the loop bench's supply figures at three corners, 0 and 100 uA (the
# ss zero load in a folder named iload_0.0, as signoff names a load given by --at), 5 tones of
# psr.par (20, 100, 200, 800, 2800 kHz); runs/regulator/spec/psr/: the psr bench at 100 uA.

def section(text, head="## Supply rejection"):
    i = text.index(head)
    return text[i:text.index("\n## ", i + 1)]


def table_rows(text, first_head):
    """The rows of the Markdown table whose header starts with `first_head`."""
    lines = text.splitlines()
    start = next(i for i, ln in enumerate(lines) if ln.startswith(f"| {first_head} |"))
    out = []
    for ln in lines[start + 2:]:
        if not ln.startswith("|"):
            break
        out.append([x.strip() for x in ln.strip("|").split("|")])
    return out


def test_supply_rejection_section(tmp_path):
    code, text, err = run(tmp_path)
    assert code == 0, err
    s = section(text)
    assert "5 tones from 20 to 2800 kHz" in s
    assert "Limit: supply_rejection (project row of signoff/arupump.toml, not locked)" in s
    assert ">= 20 dB at every corner and load; signoff's status in run A: met." in s
    a, b = s.split("The drawn regulator alone")
    # the worst tone per corner and load, in the row's order (corners, then loads)
    assert [r[:4] for r in table_rows(a, "corner")] == [
        ["tt_1v80_27", "0 uA", "22", "200"], ["tt_1v80_27", "100 uA", "23", "200"],
        ["ss_1v62_m40", "0 uA", "20.5", "200"], ["ss_1v62_m40", "100 uA", "21", "200"],
        ["ff_1v98_85", "0 uA", "24.5", "800"], ["ff_1v98_85", "100 uA", "25.5", "800"]]
    assert table_rows(a, "corner")[2][4] == "ss_1v62_m40_iload_0.0"
    # per tone, ascending: the least attenuation and the greatest VRES gain, and where
    assert table_rows(a, "tone (kHz)") == [
        ["20", "28", "ss_1v62_m40, 0 uA", "11.1", "ff_1v98_85, 100 uA"],
        ["100", "21.5", "ss_1v62_m40, 0 uA", "10.2", "ff_1v98_85, 100 uA"],
        ["200", "20.5", "ss_1v62_m40, 0 uA", "8.3", "ff_1v98_85, 100 uA"],
        ["800", "24.5", "ff_1v98_85, 0 uA", "2.6", "ff_1v98_85, 100 uA"],
        ["2800", "33", "ss_1v62_m40, 100 uA", "-3.5", "ff_1v98_85, 100 uA"]]
    # the figure and its caption here, not again under Curves
    assert "![supply rejection](supply_rejection.png)\n\nSupply rejection (test caption)." in a
    assert "supply_rejection.png" not in section(text, "## Curves")
    # the drawn regulator alone, its own row
    assert "row supply_rejection of signoff/regulator.toml (>= 20 dB, project row), signoff's status: met" in b
    assert [r[:4] for r in table_rows(b, "corner")] == [
        ["tt_1v80_27", "100 uA", "28", "800"], ["ss_1v62_m40", "100 uA", "27.5", "800"],
        ["ff_1v98_85", "100 uA", "27", "800"]]
    assert table_rows(b, "tone (kHz)")[3] == ["800", "27", "ff_1v98_85, 100 uA", "5.5", "ff_1v98_85, 100 uA"]
    # the project row in the characteristics, both configurations
    r = rows_of(text)
    assert r[("supply_rejection (project row)", "0 uA")] == ("20.5", "22", "24.5", "met")
    assert r[("supply_rejection (project row)", "100 uA")] == ("21", "23", "25.5", "met")
    assert rows_of(text, "B")[("supply_rejection (project row)", "100 uA")] == ("27", "28", "28", "met")
    # the per-tone figures and the worst tone's frequency are not repeated among the others
    assert not any(k[0] in ("loop", "psr") and k[1].startswith(("psr_", "vres_")) for k in others_of(text))
    assert not any(k[0] == "psr" for k in others_of(text, "B"))


def test_supply_missing_run_fails(tmp_path):
    root, _ = project(tmp_path)
    shutil.rmtree(tmp_path / "runs" / "arupump" / "spec" / "loop" / "ff_1v98_85_iload_100u")
    code, text, err = run(tmp_path, root=root)
    assert code == 1 and text is None
    assert "no run folder of ff_1v98_85 at 100 uA" in err and "signoff run signoff/arupump.toml" in err


def test_supply_missing_run_of_a_pending_row_is_open(tmp_path):
    root, git = project(tmp_path)
    shutil.rmtree(tmp_path / "runs" / "arupump" / "spec" / "loop" / "ff_1v98_85_iload_100u")
    with open(root / "signoff" / "pending", "a") as f:
        f.write("arupump:spec:supply_rejection  the test's stand-in for an open row\n")
    subprocess.run([*git, "commit", "-q", "-am", "pending"], check=True)
    code, text, err = run(tmp_path, root=root)
    assert code == 0, err
    rows = table_rows(section(text), "corner")
    assert rows[5] == ["ff_1v98_85", "100 uA", "-", "-", "open: the test's stand-in for an open row"]
    assert rows[4][:3] == ["ff_1v98_85", "0 uA", "24.5"]


@pytest.mark.parametrize("drop", ["vres_800k_db", "psr_2800k_db", "psr_worst_khz"])
def test_supply_missing_figure_fails(tmp_path, drop):
    root, _ = project(tmp_path)
    post = tmp_path / "runs" / "arupump" / "spec" / "loop" / "ss_1v62_m40_iload_100u" / "post.log"
    post.write_text("".join(ln for ln in post.read_text().splitlines(True) if not ln.startswith(drop + " ")))
    code, text, err = run(tmp_path, root=root)
    assert code == 1 and text is None
    assert f"ss_1v62_m40_iload_100u/post.log: no {drop}" in err


def test_supply_garbled_post_log_fails(tmp_path):
    root, _ = project(tmp_path)
    post = tmp_path / "runs" / "regulator" / "spec" / "psr" / "tt_1v80_27_iload_100u" / "post.log"
    post.write_text(post.read_text().replace("psr_200k_db = 30.5", "psr_200k_db = 30.5 dB"))
    code, text, err = run(tmp_path, root=root)
    assert code == 1 and text is None
    assert "tt_1v80_27_iload_100u/post.log:5" in err


def test_supply_curve_of_other_runs_fails(tmp_path):
    """doc/supply_rejection.png must be the plot of the runs the datasheet reads."""
    root, _ = project(tmp_path)
    post = tmp_path / "runs" / "arupump" / "spec" / "loop" / "tt_1v80_27_iload_100u" / "post.log"
    post.write_text(post.read_text().replace("vres_20k_db = 7.1", "vres_20k_db = 7.2"))
    code, text, err = run(tmp_path, root=root)
    assert code == 1 and text is None
    assert "supply_rejection.png was not plotted from" in err and "run make curves" in err


def test_supply_curve_absent_fails(tmp_path):
    root, git = project(tmp_path)
    listing = json.loads((root / "doc" / "curves.json").read_text())
    listing["curves"] = [c for c in listing["curves"] if "supply" not in c["png"]]
    (root / "doc" / "curves.json").write_text(json.dumps(listing))
    code, text, err = run(tmp_path, root=root)
    assert code == 1 and "0 entries for supply_rejection.png" in err


def test_supply_row_absent_or_without_value_fails(tmp_path):
    root, _ = project(tmp_path)
    values = tmp_path / "runs" / "arupump" / "spec" / "values.csv"
    values.write_text("".join(ln for ln in values.read_text().splitlines(True)
                              if not ln.startswith("supply_rejection,tt_1v80_27 iload=100u")))
    code, text, err = run(tmp_path, root=root)
    assert code == 1 and text is None
    assert "row supply_rejection has no value at tt_1v80_27 100 uA" in err
    # a configuration without the row: the section has nothing to read
    root, _ = project(tmp_path / "b")
    config = root / "signoff" / "arupump.toml"
    config.write_text(config.read_text().split("# A project row")[0])
    values = tmp_path / "b" / "runs" / "arupump" / "spec" / "values.csv"
    values.write_text("".join(ln for ln in values.read_text().splitlines(True) if not ln.startswith("supply_rejection")))
    code, text, err = run(tmp_path / "b", root=root)
    assert code == 1 and "no [[spec]] row supply_rejection" in err
