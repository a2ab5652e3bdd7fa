from pathlib import Path
import sys

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
from results_table import TableError, table, values  # noqa: E402

CONFIG = """
[[spec]]
name = "output_power"
figure = "pa.pout_dbm"
min = 13
unit = "dBm"

[[spec]]
name = "peak"
figure = "pa.vds_peak_v"
max = 5.0
unit = "V"
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def test_values_by_row_and_corner(tmp_path):
    path = write(tmp_path, "values.csv",
                 "row,where,value,unit,netlist\n"
                 "output_power,tt,15.62,dBm,layout\n"
                 "output_power,ss_hot,13.17,dBm,layout\n")
    found = values(path)
    assert found[("output_power", "tt")] == [15.62]
    assert found[("output_power", "ss_hot")] == [13.17]


def test_table_puts_each_figure_under_its_corner(tmp_path):
    config = write(tmp_path, "a.toml", CONFIG)
    path = write(tmp_path, "values.csv",
                 "row,where,value,unit,netlist\n"
                 "output_power,ss_hot,13.17,dBm,layout\n"
                 "output_power,tt,15.62,dBm,layout\n"
                 "peak,ff_cold,4.08,V,layout\n")
    lines = table([config], [path]).splitlines()
    power = lines.index("   * - ``output_power``")
    assert lines[power + 1] == "     - at least 13 dBm"
    assert lines[power + 2] == "     - 15.62"
    assert lines[power + 3] == "     - 13.17"
    peak = lines.index("   * - ``peak``")
    assert lines[peak + 1] == "     - at most 5 V"
    assert lines[peak + 6] == "     - 4.08"


def test_samples_give_their_range_in_either_order(tmp_path):
    config = write(tmp_path, "a.toml", CONFIG)
    for first, second in (("13.5", "14.5"), ("14.5", "13.5")):
        path = write(tmp_path, "values.csv",
                     "row,where,value,unit,netlist\n"
                     f"output_power,tt sample 1,{first},dBm,layout\n"
                     f"output_power,tt sample 2,{second},dBm,layout\n"
                     "peak,tt,4,V,layout\n")
        assert "     - 13.5 to 14.5" in table([config], [path]).splitlines()


def test_missing_or_garbled_values_fail(tmp_path):
    config = write(tmp_path, "a.toml", CONFIG)
    with pytest.raises(TableError):
        values(str(tmp_path / "absent.csv"))
    garbled = write(tmp_path, "garbled.csv", "row,where,value,unit,netlist\noutput_power,tt,n/a,dBm,layout\n")
    with pytest.raises(TableError):
        values(garbled)
    missing_row = write(tmp_path, "short.csv", "row,where,value,unit,netlist\noutput_power,tt,15,dBm,layout\n")
    with pytest.raises(TableError):
        table([config], [missing_row])
