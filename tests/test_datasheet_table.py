import subprocess
import sys

from conftest import ROOT

SCRIPT = ROOT / "doc" / "datasheet_table.py"
CONFIG = ROOT / "signoff" / "asalna.toml"
LIMITS = ROOT / "signoff" / "asalna.limits.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
ROWS = {
    "s21_min": 16.0, "s11_max": -12.0, "nf_max": 3.0, "mu_min": 1.1, "tone_gain": 18.0, "vce_max": 1.3,
    "loop_phase_margin": 80.0, "startup_settle": 0.2, "model_gain_error": 0.05, "iip3": -20.0, "gain_flatness": 6.0,
    "group_delay_variation": 120.0,
}


def write_run(folder, drop=None):
    lines = ["row,where,value,unit,netlist"]
    for row, value in ROWS.items():
        if row != drop:
            lines += [f"{row},{corner},{value + index * 0.01},dB,configured" for index, corner in enumerate(CORNERS)]
    lines.append("supply_current,tt,8.9,mA,configured")
    for row, value in (("ic_untrimmed_spread", 5.0), ("ic_trim_error", 1.0)):
        lines += [f"{row},{corner} sample {sample},{value + sample * 0.1},%,configured" for corner in CORNERS for sample in range(1, 4)]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    (folder / "datasheet.md").write_text(
        "# sheet\n\n<!-- table: written by doc/datasheet_table.py -->\nold\n<!-- end of table -->\n\ntail\n"
    )


def run(folder, config=CONFIG):
    return subprocess.run(
        [sys.executable, SCRIPT, folder / "values.csv", "--run", "run X", "--config", config, "--datasheet", folder / "datasheet.md"],
        capture_output=True, text=True, timeout=60,
    )


def test_table_written_between_markers(tmp_path):
    write_run(tmp_path)
    assert run(tmp_path).returncode == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert "old" not in text and text.endswith("<!-- end of table -->\n\ntail\n")
    assert "| Input IP3, 6.5 GHz, model | -20.0 | -20.0 | -20.0 | dBm | at least -12 | missed (stretch) |" in text
    assert "| S21, 3.1 to 10.6 GHz, least in band | 16.00 | 16.00 | 16.04 | dB | at least 12 | met |" in text
    assert "Figures from run X" in text
    assert "| S21 group delay variation, 3.1 to 10.6 GHz | 120.0 | 120.0 | 120.0 | ps | at most 100 | missed (stretch) |" in text


def test_missing_row_fails(tmp_path):
    write_run(tmp_path, drop="nf_max")
    done = run(tmp_path)
    assert done.returncode == 1 and "row nf_max has no value" in done.stderr
    assert "old" in (tmp_path / "datasheet.md").read_text()


def test_own_rows_need_the_configuration(tmp_path):
    # the locked limits file alone lacks the configuration's own group delay row
    write_run(tmp_path)
    done = run(tmp_path, config=LIMITS)
    assert done.returncode == 1 and "row group_delay_variation is not in the configuration" in done.stderr
    assert "old" in (tmp_path / "datasheet.md").read_text()
