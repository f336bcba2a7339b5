"""PRBS7 checker, serial frame, mask-scan figures and the logic bench's own parsing."""

import shutil
import subprocess

import pytest

from ulurx import logic, scan
from ulurx.scan import ROOT, ScanError

TABLES = ROOT / "tests" / "cases" / "logic_typed"
CHECK_BITS = 256


def prbs7(count, seed=(1, 1, 1, 1, 1, 1, 1)):
    """x^7 + x^6 + 1, each bit the sum of the bits six and seven before it."""
    bits = list(seed)
    while len(bits) < count + len(seed):
        bits.append(bits[-6] ^ bits[-7])
    return bits[len(seed):]


def run_checker(tmp_path, bits):
    stream = tmp_path / "stream.txt"
    stream.write_text("".join(str(bit) for bit in bits) + "\n")
    program = tmp_path / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "tb/prbs7_check_tb.sv"),
                    str(ROOT / "rtl/prbs7_check.sv")], check=True)
    completed = subprocess.run(["vvp", "-n", str(program), f"+stream={stream}"],
                               capture_output=True, text=True, check=True)
    print(completed.stdout)
    figures = {}
    for line in completed.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = int(value)
    return figures


# Checker

def test_prbs_stream_gives_no_error(tmp_path):
    figures = run_checker(tmp_path, prbs7(400))
    assert figures["locked"] == 1
    assert figures["errors"] == 0
    assert figures["done_cycle"] - figures["lock_cycle"] == CHECK_BITS // 2


@pytest.mark.parametrize("index", [100, 101])
def test_flipped_bit_counts_once(tmp_path, index):
    bits = prbs7(400)
    bits[index] ^= 1
    figures = run_checker(tmp_path, bits)
    assert figures["errors"] == 1


def test_bits_after_the_count_are_not_checked(tmp_path):
    bits = prbs7(400)
    bits[8 + CHECK_BITS + 10] ^= 1
    assert run_checker(tmp_path, bits)["errors"] == 0


def test_swapped_pairs_fail(tmp_path):
    bits = prbs7(400)
    swapped = [bits[index ^ 1] for index in range(len(bits))]
    assert run_checker(tmp_path, swapped)["errors"] > 0


def test_all_zero_stream_never_locks(tmp_path):
    figures = run_checker(tmp_path, [0] * 400)
    assert figures["locked"] == 0
    assert figures["lock_cycle"] == -1
    assert figures["done_cycle"] == -1


def test_stuck_high_stream_fails(tmp_path):
    # Seeded with all ones, the checker expects the PRBS7 sequence that follows them
    expected = prbs7(CHECK_BITS)
    figures = run_checker(tmp_path, [1] * 400)
    assert figures["locked"] == 1
    assert figures["errors"] == expected.count(0)


# Serial frame

def encode(height, code, closed=None, closed_half=None, opened=None, opened_half=None,
           passes=()):
    bits = ["0"] * scan.FRAME_BITS

    def put(start, width, value):
        for index in range(width):
            bits[start + index] = str((value >> index) & 1)

    bits[0] = "1" if height else "0"
    put(1, 5, code)
    if closed:
        bits[6] = bits[7] = "1"
        put(8, 5, closed[0])
        put(13, 5, closed[1])
    if closed_half is not None:
        bits[6] = "1"
        put(8, 5, closed_half)
    if opened:
        bits[18] = bits[19] = "1"
        put(20, 5, opened[0])
        put(25, 5, opened[1])
    if opened_half is not None:
        bits[18] = "1"
        put(20, 5, opened_half)
    for code_index, passed in enumerate(passes):
        bits[30 + code_index] = "1" if passed else "0"
    return "".join(bits)


def test_frame_fields_decode():
    passes = [True] * 4 + [False] + [True] * 6 + [False] * 2 + [True] * 3
    frame = scan.decode_frame(encode(False, 16, closed=(4, 4), opened=(5, 10), passes=passes))
    assert not frame.height
    assert frame.code == 16
    assert frame.closed == (4, 4)
    assert frame.open == (5, 10)
    assert frame.map_text() == "PPPPFPPPPPPFFPPP"


def test_half_found_run_is_not_reported():
    frame = scan.decode_frame(encode(True, 7, opened_half=6, passes=[False] * 6 + [True] * 26))
    assert frame.height and frame.code == 7
    assert frame.open is None
    assert scan.frame_runs(frame)["open_low"] == 6
    assert scan.frame_runs(frame)["open_high"] is None


@pytest.mark.parametrize("bits", [
    "0" * 61,
    "0" * 61 + "2",
    encode(False, 16, passes=[True] * 17),
])
def test_garbled_frame_fails(bits):
    with pytest.raises(ScanError):
        scan.decode_frame(bits)


@pytest.mark.parametrize("text, runs", [
    ("PPFFP", {"closed_low": 2, "closed_high": 3, "open_low": 4, "open_high": None}),
    ("FPPPF", {"closed_low": 4, "closed_high": None, "open_low": 1, "open_high": 3}),
    ("FPPPPPPPPPPFPPPP", {"closed_low": 11, "closed_high": 11, "open_low": 1, "open_high": 10}),
    ("PPPPPPPPPPPPPPPF", {"closed_low": 15, "closed_high": None, "open_low": None, "open_high": None}),
    ("PPPP", {"closed_low": None, "closed_high": None, "open_low": None, "open_high": None}),
    ("FFFF", {"closed_low": None, "closed_high": None, "open_low": None, "open_high": None}),
])
def test_expected_runs(text, runs):
    assert scan.expected_runs([mark == "P" for mark in text]) == runs


# Closed region and height

def test_closed_region_edges_lie_midway():
    points = [(0.0, True), (10.0, False), (20.0, False), (40.0, True), (600.0, True)]
    start, stop, width, resolution = scan.closed_region(points)
    assert (start, stop, width, resolution) == pytest.approx((5.0, 30.0, 25.0, 15.0))
    assert scan.closed_region(list(reversed(points))) == pytest.approx((5.0, 30.0, 25.0, 15.0))


def test_closed_region_across_the_fold():
    points = [(-15.0, True), (-5.0, False), (5.0, False), (15.0, True), (500.0, True)]
    start, stop, width, resolution = scan.closed_region(points)
    assert width == pytest.approx(20.0)
    assert resolution == pytest.approx(10.0)
    assert stop - start == pytest.approx(20.0)


def test_closed_region_without_failure_is_none():
    assert scan.closed_region([(0.0, True), (100.0, True)]) is None


@pytest.mark.parametrize("points", [
    [(0.0, False), (10.0, True), (20.0, False), (600.0, True)],
    [(0.0, False), (100.0, False)],
])
def test_closed_region_that_is_not_one_run_fails(points):
    with pytest.raises(ScanError):
        scan.closed_region(points)


def test_height_range_from_code_midpoints():
    tables = scan.read_tables(TABLES)
    frame = scan.decode_frame(encode(True, 8, opened=(6, 22),
                                     passes=[False] * 6 + [True] * 17 + [False] * 9))
    span, resolution = scan.height_range(tables, frame)
    assert span == pytest.approx(281.25 - 68.75)
    assert resolution == pytest.approx(12.5)


def test_best_code_is_farthest_from_the_region():
    tables = scan.read_tables(TABLES)
    # At phase 0 code 8 sits 579 ps before a crossing and code 13 sits 11 ps after one
    assert scan.best_code(tables, 0.0, 0.0) == 8
    assert scan.best_code(tables, 0.0, -600.0) == 13


# Expected answers of the bench

def test_zone_from_offsets():
    reference = logic.Reference(TABLES)
    # New bit up to 14 ps of skew from the usual state, up to 16 ps once q holds the new level
    assert reference.zone((0.0, 0.0)) == pytest.approx((-16.0, -14.0))
    assert reference.zone((24.0, -24.0)) == pytest.approx((-22.0, -8.0))
    assert reference.zone((-24.0, 24.0)) == pytest.approx((-22.0, -8.0))
    assert reference.zone((24.0, 0.0)) == pytest.approx((-22.0, -8.0))


def test_zone_follows_the_skew_between_flip_flops(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(TABLES, folder)
    timing = folder / "timing.tab"
    timing.write_text(timing.read_text().replace("skew_ps 0.0", "skew_ps 10.0"))
    assert logic.Reference(folder).zone((0.0, 0.0)) == pytest.approx((-26.0, -14.0))


def test_zone_follows_each_column(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(TABLES, folder)
    table = folder / "c2q_skew.tab"
    lines = []
    for line in table.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "16":
            fields[2] = "458"
        lines.append(" ".join(fields))
    table.write_text("\n".join(lines) + "\n")
    reference = logic.Reference(folder)
    assert reference.bounds["q1_fall"] == pytest.approx((16.0, 18.0))
    assert reference.bounds["q1_rise"] == pytest.approx((14.0, 16.0))
    assert reference.zone((0.0, 0.0)) == pytest.approx((-18.0, -14.0))


def test_width_map_of_a_narrow_region():
    reference = logic.Reference(TABLES)
    # Code 5 at 1567 ps lands on the region's middle, 15 ps before a crossing
    assert reference.width_map(332.0, (24.0, -24.0)) == "PPPPPFPPPPPPPPPP"


def test_height_maps_with_opposite_offsets():
    reference = logic.Reference(TABLES)
    both = reference.height_map((8.0, -8.0))
    assert both == "F" * 6 + "P" * 17 + "F" * 9
    assert reference.height_map((8.0, 8.0)) == "F" * 4 + "P" * 19 + "F" * 9
    assert reference.height_map((0.0, 0.0)) == "F" * 5 + "P" * 19 + "F" * 8


def test_garbled_table_fails(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(TABLES, folder)
    (folder / "c2q_skew.tab").write_text("-10 300 300 300\n")
    with pytest.raises(ScanError):
        logic.Reference(folder)
    (folder / "delay.tab").write_text("0 977.0\n1 oops\n")
    with pytest.raises(ScanError):
        scan.read_tables(folder)


# Output parsing

GOOD_RUN = "\n".join([
    "logic_tb: 1 scans, phase 0.00 ps, pattern prbs",
    "scan 0 mode=w code=16 dcode=15 frame=" + encode(False, 16, passes=[True] * 16),
    "steps = 15",
    "locks = 17",
    "cycles = 2794",
    "bench_errors = 0",
])


def test_run_output_parses():
    frames, figures, errors = scan.parse_run(GOOD_RUN, 1)
    assert frames[0].map_text() == "P" * 16
    assert frames[0].dcode == 15
    assert figures == {"steps": 15, "locks": 17, "cycles": 2794, "bench_errors": 0}
    assert errors == []


@pytest.mark.parametrize("output, scans", [
    (GOOD_RUN.replace("locks = 17\n", ""), 1),
    (GOOD_RUN.replace("bench_errors = 0", "bench_errors = x"), 1),
    (GOOD_RUN.replace("frame=0", "frame=", 1), 1),
    (GOOD_RUN, 2),
])
def test_missing_or_garbled_run_output_fails(output, scans):
    with pytest.raises(ScanError):
        scan.parse_run(output, scans)


def test_reset_summary_parses():
    assert logic.parse_reset("reset_tb: 3000 cycles\nunknown_outputs = 3\n") == 3


@pytest.mark.parametrize("output", [
    "reset_tb: 3000 cycles\n",
    "unknown_outputs = 0\nunknown_outputs = 0\n",
    "unknown_outputs = none\n",
])
def test_missing_or_garbled_reset_summary_fails(output):
    with pytest.raises(ScanError):
        logic.parse_reset(output)


# Compile and reset

def copy_tree(tmp_path):
    root = tmp_path / "root"
    for folder in ("rtl", "tb", "model"):
        if (ROOT / folder).is_dir():
            shutil.copytree(ROOT / folder, root / folder)
    return root


def test_compile_error_fails(tmp_path):
    root = copy_tree(tmp_path)
    source = root / "rtl" / "mask_scan.sv"
    source.write_text(source.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(ScanError):
        scan.compile_bench(tmp_path / "bench", standin=True, root=root)
    with pytest.raises(ScanError):
        logic.compile_reset(tmp_path / "reset", root=root)


def test_missing_model_fails(tmp_path):
    with pytest.raises(ScanError):
        scan.compile_bench(tmp_path, model="model/nothing.sv")


def test_reset_test_passes_on_the_logic(tmp_path):
    assert logic.reset_test(tmp_path) == 0


def test_reset_test_counts_an_unreset_output(tmp_path):
    root = copy_tree(tmp_path)
    source = root / "rtl" / "mask_scan.sv"
    text = source.read_text()
    line = "      busy              <= 1'b0;\n      done              <= 1'b0;\n    end else begin"
    assert line in text
    source.write_text(text.replace(line, "      done              <= 1'b0;\n    end else begin"))
    assert logic.reset_test(tmp_path / "reset", root=root) > 0


# Whole bench on the stand-in

def test_scan_finds_a_narrow_region_on_the_standin(tmp_path):
    program = scan.compile_bench(tmp_path, standin=True)
    run = scan.simulate(program, TABLES, tmp_path, "narrow", [("w", 16)], phase_ps=332.0,
                        offsets=(24.0, -24.0))
    frame = run.frames[0]
    assert run.figures["bench_errors"] == 0
    assert frame.map_text() == "PPPPPFPPPPPPPPPP"
    assert frame.closed == (5, 5)
    assert frame.open is None


def test_all_zero_stream_fails_every_code_on_the_standin(tmp_path):
    program = scan.compile_bench(tmp_path, standin=True)
    run = scan.simulate(program, TABLES, tmp_path, "zero", [("w", 16)], pattern="zero")
    assert run.figures["locks"] == 0
    assert run.frames[0].map_text() == "F" * 16
    assert run.frames[0].closed is None and run.frames[0].open is None


def test_scan_command_fails_without_tables(tmp_path):
    assert scan.main(["--tables", str(tmp_path / "nokit"), "--out", str(tmp_path / "out"),
                      "--standin"]) == 1


def test_scan_that_never_ends_times_out(tmp_path):
    root = copy_tree(tmp_path)
    source = root / "rtl" / "mask_scan.sv"
    text = source.read_text()
    assert "end else if (check_done) begin" in text
    source.write_text(text.replace("end else if (check_done) begin", "end else if (1'b0) begin"))
    program = scan.compile_bench(tmp_path / "bench", standin=True, root=root)
    with pytest.raises(ScanError, match="vvp exits"):
        scan.simulate(program, TABLES, tmp_path / "bench", "hang", [("w", 16)])


def test_logic_command_fails_without_the_model(tmp_path):
    assert logic.main(["--model", "model/nothing.sv", "--out", str(tmp_path),
                       "--case", "stuck"]) == 1
