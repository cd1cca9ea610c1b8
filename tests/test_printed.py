import pytest
from printed import read_values

CONFIG = '''kind = "analog"
kit = "sky130"

[[spec]]
name = "residual"
figure = "cal.residual_mv"
max = 1000

[[spec]]
name = "decision"
figure = "cal.tdec_ns"
max = 1000
'''
HEADER = "row,where,value,unit,netlist\n"


def read(tmp_path, lines, config=CONFIG):
    (tmp_path / "config.toml").write_text(config)
    (tmp_path / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    return read_values(tmp_path / "values.csv", tmp_path / "config.toml")


def test_values_are_read_by_figure(tmp_path):
    values = read(tmp_path, ["residual,tt,0.3828125,mV,schematic", "decision,tt,1.5e+00,ns,schematic"])
    assert values == {"residual_mv": 0.3828125, "tdec_ns": 1.5}


def test_one_figure_under_two_rows_is_read_once(tmp_path):
    config = CONFIG + '\n[[spec]]\nname = "residual_again"\nfigure = "cal.residual_mv"\nmax = 1000\n'
    lines = ["residual,tt,0.5,mV,schematic", "decision,tt,1.5,ns,schematic", "residual_again,tt,0.5,mV,schematic"]
    assert read(tmp_path, lines, config)["residual_mv"] == 0.5


@pytest.mark.parametrize("lines", [
    ["residual,tt,0.5,mV,schematic"],
    ["residual,tt,0.5,mV,schematic", "decision,tt,,ns,schematic"],
    ["residual,tt,0.5,mV,schematic", "decision,tt,garbage,ns,schematic"],
    ["residual,tt,nan,mV,schematic", "decision,tt,1.5,ns,schematic"],
    ["residual,tt,0.5,mV,schematic", "decision,tt,inf,ns,schematic"],
    ["residual,tt,0.5,mV,schematic", "decision,tt,1.5,ns,schematic", "span,tt,40,mV,schematic"],
    ["residual,tt,0.5,mV,schematic", "decision,tt,1.5,ns,schematic", "decision,tt,1.6,ns,schematic"],
    ["residual,tt,0.5,mV,schematic", "decision,tt,1.6,ns,schematic", "decision,tt,1.5,ns,schematic"],
    ["residual,tt,0.5"],
])
def test_missing_unknown_or_garbled_values_fail(tmp_path, lines):
    with pytest.raises(ValueError):
        read(tmp_path, lines)


def test_missing_table_fails(tmp_path):
    (tmp_path / "config.toml").write_text(CONFIG)
    with pytest.raises(FileNotFoundError):
        read_values(tmp_path / "values.csv", tmp_path / "config.toml")
