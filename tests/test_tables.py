import pytest

from redvane import tables
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases/tables"


def test_a_table_names_each_figure_and_where_it_comes_from():
    text = tables.table("redvane", CASES / "values.csv")
    assert "     - 10.004 mA\n     - 9.5 to 10.5\n     - schematic" in text
    assert "     - 0.0626 %FS\n     - <= 0.5\n     - model" in text
    assert "     - 0.074 ns\n     - <= 5\n     - extracted" in text


def test_many_runs_of_a_row_give_their_range_in_either_order(tmp_path):
    for values in ([0.3, 1.25, 0.1, 0.7, 0.9], [0.9, 0.7, 0.1, 1.25, 0.3]):
        path = tmp_path / "values.csv"
        path.write_text("row,where,value,unit,netlist\n" + "".join(
            f"delay_mismatch_mc,typical sample {index},{value},ns,layout\n" for index, value in enumerate(values)))
        assert "     - 0.1 to 1.25 ns" in tables.table("redvane", path)


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.table("redvane", tmp_path / "none.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row;where;value\nipk_trimmed;typical;10\n")
    with pytest.raises(tables.TableError):
        tables.table("redvane", garbled)
    unknown = tmp_path / "unknown.csv"
    unknown.write_text("row,where,value,unit,netlist\nno_such_row,typical,1,mA,schematic\n")
    with pytest.raises(tables.TableError):
        tables.table("redvane", unknown)
    odd = tmp_path / "odd.csv"
    odd.write_text("row,where,value,unit,netlist\nipk_trimmed,typical,10,mA,guessed\n")
    with pytest.raises(tables.TableError):
        tables.table("redvane", odd)
