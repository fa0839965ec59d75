import re
import sys
import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "scripts"))
sys.path.insert(0, str(REPO / "measure"))
import macro_schematic  # noqa: E402
import write  # noqa: E402


def config_ports(cell):
    config = tomllib.loads((REPO / "signoff" / "birlk.toml").read_text())
    return next(entry["ports"].split() for entry in config["cell"] if entry["name"] == cell)


def test_committed_outputs_match_the_script():
    assert macro_schematic.main(["--check"]) == 0


def test_check_fails_on_a_stale_or_missing_output(tmp_path, capsys):
    stale, missing = tmp_path / "stale.sch", tmp_path / "missing.sch"
    stale.write_text("old\n")
    outputs = {stale: "new\n", missing: "new\n"}
    assert macro_schematic.array.write_outputs(outputs, True, "macro_schematic.py") == 1
    assert "stale.sch differs" in capsys.readouterr().err and stale.read_text() == "old\n"
    assert macro_schematic.array.write_outputs(outputs, False, "macro_schematic.py") == 0
    assert macro_schematic.array.write_outputs(outputs, True, "macro_schematic.py") == 0


def test_ports_follow_the_port_table():
    names = [name for name, _ in macro_schematic.ports()]
    assert names[:16] == [f"WSEL{row}" for row in range(16)]
    assert names[32] == "WE" and names[65] == "SLEEP_B"
    assert names == config_ports("birlk16x16")


def test_every_keeper_and_driver_is_placed_once():
    text = macro_schematic.macro_schematic()
    keepers = re.findall(r"\{wlkeeper\.sym\} \S+ \S+ 0 0 \{name=(xk\d+)\}", text)
    drivers = re.findall(r"\{bldrv\.sym\} \S+ \S+ 0 0 \{name=(xw\d+)\}", text)
    assert sorted(keepers) == sorted(f"xk{row}" for row in range(16))
    assert sorted(drivers) == sorted(f"xw{column}" for column in range(16))
    assert "m=" not in "".join(line for line in text.splitlines() if ".sym}" in line and "capa" not in line)


def test_pulse_is_centred_on_its_half_points():
    points = macro_schematic.pulse_points([(60.0, 260.0)], edge=1.0)
    assert points == [(0.0, "0"), (59.5, "0"), (60.5, "{vdd}"), (259.5, "{vdd}"), (260.5, "0")]


def test_levels_change_only_where_the_bit_changes():
    points = macro_schematic.level_points([(20.0, 1), (420.0, 0), (820.0, 0), (1220.0, 1)], edge=1.0)
    assert points == [(0.0, "{vdd}"), (419.5, "{vdd}"), (420.5, "0"), (1219.5, "0"), (1220.5, "{vdd}")]


def test_write_bench_drives_only_the_written_rows():
    nets = dict(zip((name for name, _ in macro_schematic.ports()), macro_schematic.bench_nets(write.writes())))
    assert nets["WSEL0"] == "WSEL0" and nets["WSEL15"] == "WSEL15"
    assert all(nets[f"WSEL{row}"] == "0" for row in range(1, 15))
    assert all(nets[f"RSEL{row}"] == "0" for row in range(16))
    assert nets["D0"] == "DA" and nets["D15"] == "DB" and nets["VSS"] == "0"


def test_every_cell_starts_known_and_written_rows_start_inverted():
    lines = macro_schematic.ic_lines(write.writes())
    text = " ".join(lines)
    assert len(re.findall(r"v\(xdut\.s\d+_\d+\)", text)) == 256
    assert len(re.findall(r"v\(xdut\.sb\d+_\d+\)", text)) == 256
    # Pattern 0 writes 1 in column 0, so column 0 of rows 0 and 15 starts at 0.
    assert "v(xdut.s0_0)=0 " in text and "v(xdut.s15_0)=0 " in text
    assert "v(xdut.s0_15)={vdd}" in text and "v(xdut.sb0_15)=0" in text
