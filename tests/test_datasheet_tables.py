import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATH = ROOT / "tools" / "datasheet_tables.py"
spec = importlib.util.spec_from_file_location("datasheet_tables", PATH)
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

CORNERS, ROWS, BENCHES = tables.configuration()

JITTER = """jitter by source in ps rms, model run alone and linear loop:
  bias path: 1.960, 1.905
  ring white: 2.098, 2.205
  ring flicker: 0.940, 0.438
  TDC quantization: 0.376, 0.178
  FINE DAC quantization: in the TDC's run, 0.356
  DTC: 0.361, 0.231
  reference: 0.373, 0.020
  all sources: {all}, 2.982
jitter_linear_ps = 2.982
"""

LOOP = """power_mw = {power}
start_error_ps = 25.10
settle_ns = 84.0
residual_ps = 3.65
count_errors = 0
start_extra_edges = 0
first_fine_step = -1.810
phase_step_ps = -29.86
locked = 1
agree_err_pct = 1.2
wall time of bench loop: 34.8 min
"""

# unequal figures at each corner, so a swapped column shows
POWER = {"tt": "1.704", "ss": "1.554", "ff": "1.914"}
JITTER_ALL = {"tt": "2.875", "ss": "2.485", "ff": "3.327"}


def run_folder(tmp_path):
    folder = tmp_path / "spec"
    for corner in CORNERS:
        for bench, text in (("model", JITTER.format(all=JITTER_ALL[corner])),
                            ("loop", LOOP.format(power=POWER[corner])),
                            ("dco", "power_mw = 0.8360\nphasebuf_power_mw = 0.7524\n")):
            (folder / bench / corner).mkdir(parents=True)
            (folder / bench / corner / "command.log").write_text(text)
    # every row of the benches that ran, at the corners where it is judged
    values = ["row,where,value,unit,netlist"]
    for row in ROWS:
        if row["bench"] not in ("model", "loop", "dco"):
            continue
        for corner in row.get("corners", CORNERS):
            value = {"power": POWER, "jitter": JITTER_ALL, "jitter_stretch": JITTER_ALL}.get(row["name"], {})
            values.append(f"{row['name']},{corner},{value.get(corner, '1.0')},,schematic")
    (folder / "values.csv").write_text("\n".join(values) + "\n")
    status = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
              "|---|---|---|---|---|---|---|---|"]
    for row in ROWS:
        judged = row["bench"] in ("model", "loop", "dco")
        status.append(f"| {row.get('about', row['name'])} | x |  |  |  |  |  | "
                      f"{'met on the schematic' if judged else 'not measured'} |")
    (folder / "table.md").write_text("\n".join(status) + "\n")
    report = {"verdict": "FAIL", "checks": {"spec": {"status": "fail", "seconds": 120.0, "items": [
        {"name": "power", "status": "pass"}, {"name": "setup_slack", "status": "fail"}]}}}
    (tmp_path / "report.json").write_text(json.dumps(report))
    return folder


def line_of(text, start):
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, start
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_known_answer(tmp_path):
    made = tables.tables(run_folder(tmp_path), "test run")

    # power is judged at tt alone, and the other corners come from the loop logs in parentheses
    power = line_of(made["specification"], "| Supply power")
    assert power[1:5] == ["at most 30 mW", "1.704", "(1.554)", "(1.914)"]
    assert power[-1] == "met on the schematic"

    # the stretch row folds into its row's limit
    jitter = line_of(made["specification"], "| Integrated rms jitter")
    assert jitter[1:5] == ["at most 5 ps (stretch 3.5)", "2.875", "2.485", "3.327"]
    assert "jitter_stretch" not in made["specification"]

    assert line_of(made["specification"], "| Worst setup slack")[2:5] == ["not yet run"] * 3
    assert line_of(made["jitter"], "| All sources")[1:] == ["2.875", "2.485", "3.327", "2.982", "2.982", "2.982"]
    assert line_of(made["loop"], "| Supply power")[1:] == ["1.704", "1.554", "1.914"]
    assert line_of(made["power"], "| Logic")[1:4] == ["not yet run"] * 3
    assert line_of(made["run"], "| spec")[1:4] == ["fail", "1 of 2", "setup_slack (fail)"]
    assert "Made by tools/datasheet_tables.py from the test run." in made["jitter"]

    document = "\n".join(f"{tables.BEGIN.format(name=name)}\nstale table\n{tables.END.format(name=name)}" for name in made)
    filled = tables.fill(document, made)
    assert "stale table" not in filled and made["loop"] in filled


@pytest.mark.parametrize("old, new", [
    ("row,where,value", "row,corner,value"),
    ("power,tt,1.704", "power,tt,fast"),
    ("power,tt,1.704", "power,tt,nan"),
    ("power,tt,1.704", "power,xx,1.704"),
    ("power,tt,1.704", "speed,tt,1.704"),
    ("power,tt,1.704,,schematic", "power,tt,1.704,,schematic\npower,tt,1.8,,schematic"),
    ("power,tt,1.704,,schematic", "power,tt,1.704,"),
])
def test_garbled_values_fail(tmp_path, old, new):
    folder = run_folder(tmp_path)
    path = folder / "values.csv"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(tables.TableError):
        tables.tables(folder, "test run")


def test_missing_input_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "model" / "ss" / "command.log").write_text(JITTER.format(all="2.485").replace(
        "  bias path: 1.960, 1.905\n", "  bias path: 1.960\n"))
    with pytest.raises(tables.TableError):
        tables.tables(folder, "test run")

    folder = run_folder(tmp_path / "second")
    (folder / "loop" / "ff" / "command.log").unlink()
    with pytest.raises(tables.TableError):
        tables.tables(folder, "test run")

    # a bench that ran must have its row in values.csv
    folder = run_folder(tmp_path / "third")
    (folder / "values.csv").write_text("row,where,value,unit,netlist\npower,tt,1.704,mW,schematic\n")
    # the dco bench ran, but its rows are gone
    with pytest.raises(tables.TableError):
        tables.tables(folder, "test run")

    folder = run_folder(tmp_path / "fourth")
    (folder / "values.csv").unlink()
    with pytest.raises(tables.TableError):
        tables.tables(folder, "test run")

    folder = run_folder(tmp_path / "fifth")
    (folder / "table.md").write_text((folder / "table.md").read_text() + "| unknown row | x | | | | | | met |\n")
    with pytest.raises(tables.TableError):
        tables.tables(folder, "test run")


def test_broken_markers_fail(tmp_path):
    made = tables.tables(run_folder(tmp_path), "test run")
    names = list(made)
    whole = "\n".join(f"{tables.BEGIN.format(name=name)}\n{tables.END.format(name=name)}" for name in names)
    with pytest.raises(tables.TableError):
        tables.fill(whole.replace(tables.END.format(name=names[0]), ""), made)
    with pytest.raises(tables.TableError):
        tables.fill(whole.replace(tables.BEGIN.format(name=names[-1]), tables.BEGIN.format(name="other")), made)
    with pytest.raises(tables.TableError):
        tables.fill("\n".join(whole.splitlines()[2:]), made)


def test_a_subset_of_tables_fills_a_document_of_its_own(tmp_path):
    folder = run_folder(tmp_path)
    document = tmp_path / "readme.md"
    document.write_text(f"head\n{tables.BEGIN.format(name='loop')}\nstale\n{tables.END.format(name='loop')}\ntail\n")
    assert tables.main([str(folder), "--run", "test run", "--document", str(document), "--tables", "loop"]) == 0
    text = document.read_text()
    assert "stale" not in text and "| Supply power of every analog block" in text and text.endswith("tail\n")

    # the whole set needs every marker, and an unknown name fails
    assert tables.main([str(folder), "--run", "test run", "--document", str(document)]) == 1
    assert tables.main([str(folder), "--run", "test run", "--document", str(document), "--tables", "loops"]) == 1


def without_relock(tmp_path, said):
    """A run whose relock row is out of values.csv, with relock_us printed at tt and ss only."""
    folder = run_folder(tmp_path)
    path = folder / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("relock,")))
    for corner, text in (("tt", "relock_us = 0.652\n"), ("ss", "relock_us = 1.428\n"), ("ff", said)):
        log = folder / "model" / corner / "command.log"
        log.write_text(log.read_text() + text)
    return folder


def test_a_row_with_no_value_at_one_corner_takes_the_logs(tmp_path):
    made = tables.tables(without_relock(tmp_path, "relock_us has no value: the RTL never settled in that run\n"),
                         "test run")
    assert line_of(made["specification"], "| Time to 5 ps")[2:5] == ["0.652", "1.428", "no value"]


def test_a_row_missing_without_a_reason_still_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.tables(without_relock(tmp_path, ""), "test run")
