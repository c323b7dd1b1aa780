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
        '[[spec]]\nname = "a"\nfigure = "with.x"\n[[spec]]\nname = "b"\nfigure = "without.y"\n')
    assert results_table.drawn_rows(["config.toml"]) == {"a"}
    figures = {"a": {"tt": [1.0]}, "b": {"tt": [2.0]}}
    kinds = {"a": "schematic", "b": "schematic"}
    text = results_table.table(figures, kinds, {"a": ("A", "reported", ""), "b": ("B", "reported", "")}, {"a"})
    assert "| A | reported |  | 1 | – | – | extracted |" in text
    assert "| B | reported |  | 2 | – | – | schematic |" in text
