import pytest

from taurx import characterisation
from taurx.characterisation import TableError

VALUES = """row,where,value,unit,netlist
pwd_10u,tt ipk=10u,0.3,ns,layout
pwd_10u,tt ipk=10u,-0.1,ns,layout
pwd_10u,ss_hot ipk=10u,1.9,ns,layout
threshold_yield,"ss_cold, mean of 100 samples",0.5,,schematic
logic_bench,function,0,,schematic
"""


def test_table_keeps_each_corner_apart(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    text = characterisation.markdown(characterisation.read(path))
    assert "| pwd_10u | ns | -0.1 to 0.3 |  | 1.9 |  | extracted core |" in text
    assert "| threshold_yield |  |  | 0.5 |  |  | schematic |" in text
    assert "function: 0" in text


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(TableError):
        characterisation.read(tmp_path / "none.csv")
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("1.9", "fast"))
    with pytest.raises(TableError):
        characterisation.read(path)
    path.write_text("a,b\n1,2\n")
    with pytest.raises(TableError):
        characterisation.read(path)
