import pytest

from tools import results_table


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_by_row_and_corner(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           "gain,tt,80,dB,schematic\ngain,ff,75.5,dB,schematic\n"
                           "error,tt vin=1.4,-3,LSB,schematic\nerror,tt vin=1.8,2,LSB,schematic\n")
    figures, kinds = results_table.read_values(path)
    assert figures == {"gain": {"tt": [80.0], "ff": [75.5]}, "error": {"tt": [-3.0, 2.0]}}
    text = results_table.table(figures, kinds, {"gain": ("Gain", "at least 72", "dB"), "error": ("Error", "at most 12", "LSB")})
    assert "| Gain | at least 72 | dB | 80 | – | 75.5 | schematic |" in text
    assert results_table.cell([1.79958]) == "1.7996"
    assert "| Error | at most 12 | LSB | -3 to 2 | – | – | schematic |" in text


@pytest.mark.parametrize("text", [
    "row,where,value\ngain,tt,80\n",
    "row,where,value,unit,netlist\ngain,xx,80,dB,schematic\n",
    "row,where,value,unit,netlist\ngain,tt,high,dB,schematic\n",
    "",
])
def test_garbled_values_are_refused(tmp_path, text):
    with pytest.raises(results_table.TableError):
        results_table.read_values(write(tmp_path, text))


def test_area_is_one_figure_for_every_corner(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\narea,the bounding box of boucla_capdac,2453,um2,layout\n")
    figures, kinds = results_table.read_values(path)
    text = results_table.table(figures, kinds, {"area": ("Area", "reported", "um2")})
    assert "| Area | reported | um2 | 2453 | 2453 | 2453 | layout |" in text


def test_rows_on_a_drawn_cell_are_marked_extracted(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "top.spice").write_text("xdac a b boucla_capdac\n")
    (tmp_path / "with.sp").write_text("title\n.include top.spice\n")
    (tmp_path / "without.sp").write_text("title\n* loads as in boucla_capdac\nxamp a b boucla_amp w=1\n")
    (tmp_path / "config.toml").write_text(
        '[[cell]]\nname = "boucla_capdac"\nlayout = "x.gds"\n'
        '[[bench]]\nname = "with"\ndeck = "with.sp"\n[[bench]]\nname = "without"\ndeck = "without.sp"\n'
        '[[bench]]\nname = "agree"\ncell = ["boucla_amp", "boucla_capdac"]\ncommand = "python3 -m tools.agree"\n'
        '[[bench]]\nname = "other"\ncell = "boucla_amp"\ncommand = "python3 -m tools.other"\n'
        '[[spec]]\nname = "a"\nfigure = "with.x"\n[[spec]]\nname = "b"\nfigure = "without.y"\n'
        '[[spec]]\nname = "c"\nfigure = "agree.error_lsb"\n[[spec]]\nname = "d"\nfigure = "other.z"\n')
    assert results_table.drawn_rows(["config.toml"]) == {"a", "c"}
    figures = {"a": {"tt": [1.0]}, "b": {"tt": [2.0]}}
    kinds = {"a": "schematic", "b": "schematic"}
    text = results_table.table(figures, kinds, {"a": ("A", "reported", ""), "b": ("B", "reported", "")}, {"a"})
    assert "| A | reported |  | 1 | – | – | extracted |" in text
    assert "| B | reported |  | 2 | – | – | schematic |" in text


@pytest.mark.parametrize("values, low, high, expected", [
    ([0.1, -0.3], -0.5, 0.5, 0.2),
    ([-0.3, 0.1], -0.5, 0.5, 0.2),
    ([0.45, -0.1], -0.5, 0.5, 0.05),
    ([78.8, 76.8], 60, None, 16.8),
    ([5.7, 5.9], None, 20, 14.1),
    ([0.6], None, 0.5, -0.1),
    ([2453.0], None, None, None),
    ([], -1, 1, None),
])
def test_margin_is_taken_at_the_worst_value_and_nearer_limit(values, low, high, expected):
    found = results_table.margin(values, low, high)
    assert found == (None if expected is None else pytest.approx(expected))


def test_datasheet_table_has_margins_model_rows_and_rows_not_run(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "config.toml").write_text(
        '[[bench]]\nname = "amp_dc"\ndeck = "amp_dc.sp"\n'
        '[[spec]]\nname = "gain"\nfigure = "amp_dc.gain_db"\nmin = 72\nunit = "dB"\nabout = "Gain"\n'
        '[[spec]]\nname = "dnl"\nfigure = "model_dnl.dnl_max_lsb"\nmax = 0.5\nunit = "LSB"\nabout = "DNL"\n'
        '[[spec]]\nname = "agree"\nfigure = "agree.code_diff_lsb"\nmin = -1\nmax = 1\nunit = "LSB"\nabout = "Agree"\n'
        '[[spec]]\nname = "convert_all"\nfigure = "agree.error_lsb"\nmin = -12\nmax = 12\nunit = "LSB"\n'
        '[[spec]]\nname = "slack"\nfigure = "ctrl_flow.setup_slack_ns"\nmin = 0\nunit = "ns"\nabout = "Slack"\n')
    (tmp_path / "amp_dc.sp").write_text("title\nxamp a b boucla_amp\n")
    configs = ["config.toml"]
    assert results_table.model_rows(configs) == {"dnl", "agree"}
    assert results_table.bounds(configs)["agree"] == (-1, 1)

    figures = {"gain": {"tt": [80.0], "ss": [75.5]}, "dnl": {"tt": [0.21], "ff": [0.34]}, "agree": {"tt": [-1.0, 0.0]}}
    kinds = {"gain": "schematic", "dnl": "configured", "agree": "configured"}
    text = results_table.table(figures, kinds, results_table.limits(configs), set(), results_table.model_rows(configs),
                               results_table.bounds(configs), every_row=True)
    assert "| Row | Limit | Unit | tt | ss | ff | Margin | From |" in text
    assert "| Gain | at least 72 | dB | 80 | 75.5 | – | 3.5 | schematic |" in text
    assert "| DNL | at most 0.5 | LSB | 0.21 | – | 0.34 | 0.16 | model |" in text
    assert "| Agree | at least -1, at most 1 | LSB | -1 to 0 | – | – | 0 | model |" in text
    assert "| Slack | at least 0 | ns | – | – | – | – | not run |" in text

    plain = results_table.table(figures, kinds, results_table.limits(configs))
    assert "Margin" not in plain and "Slack" not in plain


def test_datasheet_flag_on_the_command_line(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "config.toml").write_text('[[spec]]\nname = "gain"\nfigure = "amp_dc.gain_db"\nmin = 72\nabout = "Gain"\n'
                                          '[[spec]]\nname = "slack"\nfigure = "ctrl_flow.slack_ns"\nmin = 0\nabout = "Slack"\n')
    write(tmp_path, "row,where,value,unit,netlist\ngain,tt,80,dB,schematic\n")
    results_table.main(["results_table.py", "--datasheet", "values.csv", "config.toml"])
    text = capsys.readouterr().out
    assert "| Gain | at least 72 |  | 80 | – | – | 8 | schematic |" in text
    assert "| Slack | at least 0 |  | – | – | – | – | not run |" in text
    results_table.main(["results_table.py", "values.csv", "config.toml"])
    assert "Slack" not in capsys.readouterr().out
    with pytest.raises(results_table.TableError):
        results_table.main(["results_table.py", "--datasheet", "values.csv"])


def test_a_bar_in_the_row_text_does_not_split_the_cell():
    text = results_table.table({"dnl": {"tt": [0.2]}}, {"dnl": "configured"}, {"dnl": ("Largest |DNL|", "at most 0.5", "LSB")},
                               model={"dnl"})
    assert "| Largest \\|DNL\\| | at most 0.5 | LSB | 0.2 | – | – | model |" in text
