import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "runs" / "pattern_probe"))
import decode  # noqa: E402
import make_deck  # noqa: E402

VDD = 0.6
STEP = 1.0     # ns between synthetic samples


# SYNTHETIC WAVES

def flat_waves(plan, level=VDD, wordline=1.1):
    """Every net of the plan at a steady level, Q at the expected bit of the read in progress."""
    time = [STEP * index for index in range(int(plan.stop / STEP) + 2)]
    waves = {"time": time}
    for name in decode.columns(plan)[1:]:
        waves[name] = [level] * len(time)
    for row in range(16):
        waves[f"v(xdut.wwlb{row})"] = [wordline] * len(time)
    for column in range(16):
        waves[f"v(q{column})"] = [expected_q(plan, column, at) for at in time]
    for read in plan.reads:
        waves[f"v(rsel{read.row})"] = [VDD if any(item.row == read.row and item.rise <= at < item.fall
                                                  for item in plan.reads) else 0.0 for at in time]
    for write in plan.writes:
        waves[f"v(wsel{write.row})"] = [VDD if any(item.row == write.row and item.rise <= at < item.fall
                                                   for item in plan.writes) else 0.0 for at in time]
    for row in (0, 15):
        for column in (0, 15):
            bits = [stored_bit(plan, row, column, at) for at in time]
            waves[f"v(xdut.s{row}_{column})"] = [VDD * bit for bit in bits]
            waves[f"v(xdut.sb{row}_{column})"] = [VDD * (1 - bit) for bit in bits]
    return waves


def stored_bit(plan, row, column, at):
    """The cell holds the inverse of its row's first word and flips 10 ns after each WSEL."""
    writes = [write for write in plan.writes if write.row == row]
    bit = 1 - decode.word_bit(row, column, writes[0].word) if writes else decode.word_bit(row, column, 0)
    for write in writes:
        if at >= write.rise + 10:
            bit = decode.word_bit(row, column, write.word)
    return bit


def expected_q(plan, column, at):
    """Q holds the bit of the latest read that has started, switching 5 ns after its RSEL."""
    level = 0.0
    for read in plan.reads:
        if at >= read.rise + 5:
            level = VDD * decode.word_bit(read.row, column, read.word)
    return level


def set_q(waves, column, start, end, level):
    waves[f"v(q{column})"] = [level if start <= at <= end else value
                              for at, value in zip(waves["time"], waves[f"v(q{column})"])]


# READS

def test_healthy_pattern_has_no_errors():
    plan = make_deck.pattern_plan(hold_ns=200.0)
    lines = decode.pattern_report(flat_waves(plan), plan)
    assert "errors = 0" in lines and "standby_errors = 0" in lines
    assert "margin_mv = 300.0" in lines


@pytest.mark.parametrize("offset, wrong", [(0.001, 0), (-0.001, 1)])
def test_a_bit_just_past_the_threshold(offset, wrong):
    plan = make_deck.pattern_plan(hold_ns=200.0)
    waves = flat_waves(plan)
    read = plan.reads[1]
    column = next(column for column in range(16) if decode.word_bit(read.row, column, read.word))
    set_q(waves, column, read.fall - 20, read.fall, VDD / 2 + offset)
    bits = decode.strobe(waves, read)
    assert (bits[column]["bit"] != bits[column]["expected"]) == bool(wrong)
    assert bits[column]["margin_mv"] == pytest.approx(offset * 1e3, abs=1e-6)
    assert f"errors = {wrong}" in decode.pattern_report(waves, plan)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_margin_is_the_smallest_in_either_order(order):
    plan = make_deck.pattern_plan(hold_ns=200.0)
    waves = flat_waves(plan)
    for index, distance in zip(order, (0.05, 0.12)):
        read = plan.reads[index]
        column = next(column for column in range(16) if decode.word_bit(read.row, column, read.word))
        set_q(waves, column, read.fall - 20, read.fall, VDD / 2 + distance)
    assert "margin_mv = 50.0" in decode.pattern_report(waves, plan)


def test_standby_reads_count_apart():
    plan = make_deck.pattern_plan(hold_ns=200.0)
    waves = flat_waves(plan)
    read = plan.reads[-1]
    assert read.phase == "standby"
    set_q(waves, 3, read.fall - 20, read.fall, VDD * (1 - decode.word_bit(read.row, 3, read.word)))
    lines = decode.pattern_report(waves, plan)
    assert "errors = 0" in lines and "standby_errors = 1" in lines


def test_strobe_with_vnon_retent_off_fails():
    plan = make_deck.pattern_plan(hold_ns=200.0)
    waves = flat_waves(plan)
    waves["v(vnon_retent)"] = [0.0] * len(waves["time"])
    with pytest.raises(decode.ProbeError, match="VNON_RETENT is off"):
        decode.strobe(waves, plan.reads[0])


def test_access_needs_the_opposite_bit_first():
    plan = make_deck.read_plan(read_ns=100.0, gap_ns=20.0)
    waves = flat_waves(plan)
    assert decode.access(waves, plan.reads[1], 0) == pytest.approx(5.0, abs=STEP)
    read = plan.reads[1]
    before = decode.word_bit(read.row, 0, read.word)
    set_q(waves, 0, plan.reads[0].rise, read.rise + 4, VDD * before)
    assert decode.access(waves, read, 0) is None
    assert "access_ns = 100.000" in decode.access_report(waves, plan)


# STANDBY

@pytest.mark.parametrize("rows", [(2, 9), (9, 2)])
def test_lowest_wordline_in_either_order(rows):
    plan = make_deck.pattern_plan(hold_ns=200.0)
    waves = flat_waves(plan, wordline=0.7)
    start, end = plan.standby
    for row, level in zip(rows, (0.66, 0.64)):
        waves[f"v(xdut.wwlb{row})"] = [level if start + 10 <= at <= start + 20 else value
                                      for at, value in zip(waves["time"], waves[f"v(xdut.wwlb{row})"])]
    low, row, _ = decode.lowest_wordline(waves, start, end)
    assert low == pytest.approx(640.0) and row == rows[1]


def test_a_wordline_dip_outside_standby_is_not_counted():
    plan = make_deck.pattern_plan(hold_ns=200.0)
    waves = flat_waves(plan, wordline=0.7)
    waves["v(xdut.wwlb0)"] = [0.0 if at < plan.standby[0] - 1 else 0.7 for at in waves["time"]]
    assert decode.lowest_wordline(waves, *plan.standby)[0] == pytest.approx(700.0)


# WRITES

def test_write_just_past_its_window_stalls():
    plan = make_deck.pattern_plan(hold_ns=200.0)
    waves = flat_waves(plan)
    write = plan.writes[0]
    window = write.fall - write.rise
    for delay, stalled in ((window - 2, False), (window + 2, True)):
        high = decode.word_bit(write.row, 0, write.word)
        rising, falling = (f"v(xdut.s0_0)", f"v(xdut.sb0_0)") if high else (f"v(xdut.sb0_0)", f"v(xdut.s0_0)")
        waves[rising] = [0.0 if at < write.rise + delay else VDD for at in waves["time"]]
        waves[falling] = [VDD if at < write.rise + delay else 0.0 for at in waves["time"]]
        assert (decode.write_time(waves, write, 0, window) is None) == stalled


# FILES

def test_missing_and_garbled_files_fail(tmp_path):
    plan = make_deck.read_plan(read_ns=100.0, gap_ns=20.0)
    with pytest.raises(decode.ProbeError, match="no such file"):
        decode.load(tmp_path / "none.txt", plan)
    names = decode.columns(plan)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" ".join(names) + "\n" + "\n".join(" ".join(["1e-9"] + ["x"] * (len(names) - 1))
                                                         for _ in range(30)) + "\n")
    with pytest.raises(decode.ProbeError, match="not a number"):
        decode.load(garbled, plan)


def test_a_run_that_ends_early_fails(tmp_path):
    plan = make_deck.read_plan(read_ns=100.0, gap_ns=20.0)
    names = decode.columns(plan)
    short = tmp_path / "short.txt"
    short.write_text(" ".join(names) + "\n" + "\n".join(" ".join([f"{index * 1e-9:g}"] + ["0"] * (len(names) - 1))
                                                        for index in range(30)) + "\n")
    with pytest.raises(decode.ProbeError, match="the run ends"):
        decode.load(short, plan)


# DECK

def test_committed_deck_is_up_to_date():
    result = subprocess.run([sys.executable, str(REPO / "runs" / "pattern_probe" / "make_deck.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_deck_names_no_machine_path():
    text = make_deck.deck(make_deck.pattern_plan())
    assert str(REPO) not in text
    assert not any(line.startswith(".include /") for line in text.splitlines())
    assert "$PDK_ROOT/sky130A" in text and f".include {make_deck.NETLIST}" in text
