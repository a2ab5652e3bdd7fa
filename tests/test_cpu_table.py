from pathlib import Path
import subprocess
import sys

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
from cpu_table import LogError, label, table, tally  # noqa: E402

HEADER = [
    "Linux 6.18 (vm) \t12/21/26 \t_x86_64_\t(8 CPU)",
    "",
    "# Time        UID       PID    %usr %system  %guest   %wait    %CPU   CPU  Command",
]


def sample(time, pid, cpu, command):
    return f"{time}        0      {pid}   {cpu:.2f}    0.00    0.00    0.00   {cpu:.2f}     3  {command}"


def deck(bench, where):
    return f"ngspice -b /work/project/build/signoff/inswing/spec/{bench}/{where}/run.sp"


def test_seconds_add_up_by_bench_and_run_folder():
    lines = HEADER + [
        sample("10:00:01", 11, 100.0, deck("pa", "tt")),
        sample("10:00:01", 12, 50.0, deck("pa", "ss_hot")),
        sample("10:00:02", 11, 100.0, deck("pa", "tt")),
        sample("10:00:02", 13, 90.0, deck("vdd_loss", "tt")),
    ]
    found = tally(lines)
    assert found["pa"] == (2.5, 2)
    assert found["vdd_loss"] == (0.9, 1)


def test_largest_first_whatever_the_order_of_the_log():
    small = sample("10:00:01", 11, 20.0, deck("band", "tt"))
    large = sample("10:00:01", 12, 80.0, deck("wakeup", "tt"))
    for lines in ([small, large], [large, small]):
        assert list(tally(HEADER + lines)) == ["wakeup", "band"]


def test_faults_model_and_tools_are_told_apart():
    assert label("ngspice -b /w/build/signoff/inswing/faults/clamp_bleed_to_vdrv/run/build/signoff/"
                 "inswing/spec/powerdown/tt/run.sp") == "fault clamp_bleed_to_vdrv"
    assert label("ngspice -b pa.sp") == "model"
    assert label("ngspice -b /w/build/signoff/inswing/spec/pa/tt/run.sp") == "pa"
    assert label("/usr/local/bin/openroad.bin -exit /opt/orfs/flow/scripts/cts.tcl") == (
        "sequencer flow (OpenROAD, Yosys, KLayout)")
    assert label("pidstat -u -h -l 1") is None


def test_a_command_line_with_line_breaks_stays_with_its_sample():
    lines = HEADER + [sample("10:00:01", 11, 40.0, "python3 -c"), "import runpy", "runpy.run_module('pip')",
                      sample("10:00:01", 12, 60.0, deck("pa", "tt"))]
    found = tally(lines)
    assert found["pa"] == (0.6, 1)
    assert found["set-up, build and pytest"][0] == pytest.approx(0.4)


def test_table_gives_minutes_and_the_total():
    lines = HEADER + [sample(f"10:{minute:02d}:00", 11, 100.0, deck("pa", "tt")) for minute in range(60)]
    lines += [sample(f"11:{minute:02d}:00", 12, 100.0, deck("band", "tt")) for minute in range(30)]
    text = table(tally(lines))
    assert "| pa | 1 | 1.0 | 67 % |" in text
    assert "| band | 1 | 0.5 | 33 % |" in text
    assert text.splitlines()[-1] == "| all | | 1.5 | |"


@pytest.mark.parametrize("garbled", [
    "10:00:01        0      11   12.00    0.00",
    "10:00:01        0      11   12.00    0.00    0.00    0.00   lots     3  ngspice -b run.sp",
])
def test_a_garbled_sample_fails(garbled):
    with pytest.raises(LogError):
        tally(HEADER + [garbled])


def test_a_stray_line_before_any_sample_fails():
    with pytest.raises(LogError):
        tally(HEADER + ["import runpy"])


def test_an_empty_log_fails():
    with pytest.raises(LogError):
        tally(HEADER)


def test_a_missing_log_fails(tmp_path):
    script = Path(__file__).resolve().parents[1] / "doc" / "cpu_table.py"
    result = subprocess.run([sys.executable, str(script), str(tmp_path / "absent.log")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "absent.log" in result.stderr
