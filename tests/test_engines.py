from pathlib import Path

import pytest

from ligret import bench, datasheet, engine, pool

ROOT = Path(__file__).resolve().parent.parent
SHEET = ROOT / "blocks" / "cell6t" / "cace" / "cell6t.yaml"


def drv_bench():
    return datasheet.parse(SHEET, "cell6t").bench("drv")


def wm_bench():
    return datasheet.parse(SHEET, "cell6t").bench("wm")


WM_OUTPUT = "wm_flips_20mv_below = 1\nwm_holds_20mv_above = 1\nwrite_margin_v = 0.5123\n"


# PARSING
def test_printed_figures_are_read_by_name():
    figures = engine.judge_run(wm_bench(), 0, "Circuit: x\n" + WM_OUTPUT, "", None, {})
    assert figures == {"write_margin_v": 0.5123, "wm_flips_20mv_below": 1.0, "wm_holds_20mv_above": 1.0}


def test_a_missing_figure_fails_the_run():
    with pytest.raises(engine.EngineError, match="no figure write_margin_v"):
        engine.judge_run(wm_bench(), 0, WM_OUTPUT.replace("write_margin_v = 0.5123\n", ""), "", None, {})


def test_an_unparsed_figure_line_fails_the_run():
    output = "leak_q0_pa = 12.5\nleak_pa = lost\n"
    figures, unparsed, _ = engine.printed_figures(output)
    assert figures == {"leak_q0_pa": 12.5} and unparsed == ["leak_pa = lost"]
    with pytest.raises(engine.EngineError, match="unparsed figure line: write_margin_v = none"):
        engine.judge_run(wm_bench(), 0, WM_OUTPUT.replace("0.5123", "none"), "", None, {})


def test_a_measured_name_printed_once_per_state_is_kept_but_a_figure_printed_twice_fails():
    twice = "bl_read = 1.8\nbl_read = 2e-05\n" + WM_OUTPUT
    assert engine.judge_run(wm_bench(), 0, twice, "", None, {})["write_margin_v"] == 0.5123
    with pytest.raises(engine.EngineError, match="write_margin_v printed with unequal values: 0.5123, 0.6"):
        engine.judge_run(wm_bench(), 0, WM_OUTPUT + "write_margin_v = 0.6\n", "", None, {})


@pytest.mark.parametrize("stream", ["stdout", "stderr"])
@pytest.mark.parametrize("line", ["Error: no such vector v(q)", "stop: no such command available in ngspice",
                                  "doAnalyses: TRAN:  Timestep too small; trouble with node q\ntran simulation(s) aborted\n"
                                  "Error: measure  t_flip  (WHEN) : out of interval"])
def test_an_ngspice_error_fails_the_run(stream, line):
    out, err = (WM_OUTPUT + line, "") if stream == "stdout" else (WM_OUTPUT, line)
    with pytest.raises(engine.EngineError, match="ngspice error"):
        engine.judge_run(wm_bench(), 0, out, err, None, {})


def test_a_non_zero_exit_fails_the_run():
    with pytest.raises(engine.EngineError, match="ngspice exited with 1"):
        engine.judge_run(wm_bench(), 1, WM_OUTPUT, "", None, {})


def test_a_data_file_gives_the_variables_in_order():
    figures = engine.judge_run(wm_bench(), 0, "", "", "0.5123 1 0\n", {})
    assert figures == {"write_margin_v": 0.5123, "wm_flips_20mv_below": 1.0, "wm_holds_20mv_above": 0.0}


@pytest.mark.parametrize("text, message", [
    ("0.5123 1\n", "2 values for 3 variables"),
    ("0.5123 1 0 4\n", "4 values for 3 variables"),
    ("none 1 0\n", "gives write_margin_v as 'none'"),
    ("0.5 1 0\n0.6 1 0\n", "2 rows"),
    ("", "0 values for 3 variables"),
])
def test_a_garbled_data_file_fails_the_run(text, message):
    with pytest.raises(engine.EngineError, match=message):
        engine.judge_run(wm_bench(), 0, "", "", text, {})


# SEEDS AND POOL
def test_sample_i_of_seed_s_always_gets_the_same_distinct_ngspice_seed():
    seeds = {(s, i): engine.ngspice_seed(s, i) for s in (1, 2, 7) for i in (1, 2, 40, engine.MAX_SAMPLES)}
    assert len(set(seeds.values())) == len(seeds)
    assert engine.ngspice_seed(1, 1) == 1 and engine.ngspice_seed(1, 40) == 40
    assert engine.ngspice_seed(7, 3) == engine.ngspice_seed(7, 3) == 600003
    for bad in ((0, 1), (1, 0), (1, engine.MAX_SAMPLES + 1)):
        with pytest.raises(ValueError):
            engine.ngspice_seed(*bad)


def test_jobs_over_corners_and_samples():
    jobs = engine.make_jobs(("fs", "tt"), 1.8, 27, 3, 2)
    assert [(job.corner, job.sample, job.seed, job.section) for job in jobs] == [
        ("fs", 1, 100001, "fs_mm"), ("fs", 2, 100002, "fs_mm"), ("fs", 3, 100003, "fs_mm"),
        ("tt", 1, 100001, "tt_mm"), ("tt", 2, 100002, "tt_mm"), ("tt", 3, 100003, "tt_mm")]
    nominal = engine.make_jobs(("ss",), 1.62, -40, None, 1)
    assert [(job.section, job.sample) for job in nominal] == [("ss", None)]


@pytest.mark.parametrize("count, workers, sizes", [(5, 2, [3, 2]), (2, 8, [1, 1]), (1, 1, [1]), (9, 3, [3, 3, 3])])
def test_chunks_use_at_most_the_workers_and_none_empty(count, workers, sizes):
    dealt = pool.chunks(list(range(count)), workers)
    assert [len(chunk) for chunk in dealt] == sizes
    assert sorted(item for chunk in dealt for item in chunk) == list(range(count))


# SUBSTITUTION AND MODELS
def test_substitution_fills_each_condition_and_refuses_an_unknown_one():
    text = ".lib CACE{PDK_ROOT}/x.lib CACE{corner}\n.option seed=CACE{seed}\n.temp CACE{temperature=27}"
    assert engine.substitute(text, {"PDK_ROOT": "/k", "corner": "fs_mm", "seed": "4", "temperature": "-40"}) == (
        ".lib /k/x.lib fs_mm\n.option seed=4\n.temp -40")
    with pytest.raises(engine.EngineError, match="nothing sets: vdd_standby"):
        engine.substitute(".param v=CACE{vdd_standby}", {"vdd": "1.8"})


def test_a_lib_line_becomes_the_includes_of_its_section(tmp_path):
    (tmp_path / "models").mkdir()
    library = tmp_path / "models" / "all.lib"
    library.write_text(".lib tt\n.include 'a.spice'\n.param x=1\n.endl tt\n"
                       ".lib fs_mm\n.include \"b.spice\"\n.include c.spice\n.endl fs_mm\n")
    text, notes = engine.expand_libraries(f"* deck\n.lib {library} fs_mm\n.end\n")
    assert text == f"* deck\n.include {tmp_path}/models/b.spice\n.include {tmp_path}/models/c.spice\n.end\n"
    assert notes == [f".lib {library} fs_mm expanded into its 2 .include lines"]
    with pytest.raises(engine.EngineError, match="has no section nokit"):
        engine.expand_libraries(f".lib {library} nokit\n")
    with pytest.raises(engine.EngineError, match="model library .*none.lib"):
        engine.expand_libraries(f".lib {tmp_path}/none.lib tt\n")


def test_the_kit_section_expands_to_the_same_includes_the_kit_names():
    # The include lines of the combined library's fs_mm section, as this test reads them, against the expansion.
    import os
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    text, _ = engine.expand_libraries(f".lib {library} fs_mm\n")
    lines = library.read_text().splitlines()
    start, end = lines.index(".lib fs_mm"), lines.index(".endl fs_mm")
    expected = [line for line in lines[start + 1:end] if line.startswith(".include")]
    got = [line for line in text.splitlines() if line.startswith(".include")]
    assert len(got) == len(expected) > 5
    assert all(Path(line.split()[1]).is_file() for line in got)


# ROW VERDICTS
ROW_MIN = datasheet.Row("read_snm", "snm.read_snm_v", "V", min=0.120)
ROW_MAX = datasheet.Row("leakage", "leak.leak_pa", "pA", max=100.0)
ROW_3SIGMA = datasheet.Row("drv", "drv.drv_v", "V", max=0.5, samples=40, statistic="3sigma")


@pytest.mark.parametrize("values", [[0.2, 0.119], [0.119, 0.2]])
def test_a_min_row_takes_the_least_run_in_either_order(values):
    verdict = bench.judge(ROW_MIN, values, False)
    assert verdict["figure"] == 0.119 and verdict["verdict"] == "unmet"
    assert bench.judge(ROW_MIN, [0.2, 0.120], False)["verdict"] == "met"


@pytest.mark.parametrize("values", [[50.0, 100.5], [100.5, 50.0]])
def test_a_max_row_takes_the_greatest_run_in_either_order(values):
    verdict = bench.judge(ROW_MAX, values, False)
    assert verdict["figure"] == 100.5 and verdict["verdict"] == "unmet"
    assert bench.judge(ROW_MAX, [50.0, 100.0], False)["verdict"] == "met"


def test_a_3sigma_row_takes_the_mean_plus_three_sample_sigmas():
    # mean 0.4, sample sigma 0.0346410 (n - 1): 0.4 + 3 * 0.034641 = 0.503923
    verdict = bench.judge(ROW_3SIGMA, [0.36, 0.42, 0.42], True)
    assert verdict["figure"] == pytest.approx(0.503923, abs=1e-6) and verdict["verdict"] == "unmet"
    assert "where the row asks 40" in verdict["how"]
    just_under = bench.judge(ROW_3SIGMA, [0.38, 0.42], True)
    # mean 0.4, sigma 0.0282843: 0.484853
    assert just_under["figure"] == pytest.approx(0.484853, abs=1e-6) and just_under["verdict"] == "met"
    assert bench.judge(ROW_3SIGMA, [0.3], False)["verdict"] == "not judged"


# R2: ONE MISMATCH DRAW A SAMPLE
def mismatch_twice(tmp_path, seed_line):
    """Drain current of one fs_mm nfet before and after a reset, in one ngspice run."""
    import os
    import re
    import subprocess
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    text, _ = engine.expand_libraries(
        f"* one mismatch sample\n.lib {library} fs_mm\n{seed_line}\nvd d 0 1.8\nvg g 0 0.9\n"
        "xm d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3\n.control\nop\n"
        "echo \"first = $&@m.xm.msky130_fd_pr__nfet_01v8[id]\"\nreset\nop\n"
        "echo \"second = $&@m.xm.msky130_fd_pr__nfet_01v8[id]\"\n.endc\n.end\n")
    (tmp_path / "deck.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures, _, _ = engine.printed_figures(result.stdout)
    assert {"first", "second"} <= figures.keys(), result.stdout + result.stderr
    return figures["first"], figures["second"]


def test_a_seed_option_keeps_the_mismatch_draw_across_reset(tmp_path):
    # The drv bench resets once per stored state. With `.option seed`, as in
    # each testbench's CACE block, ngspice draws the same sample again; without
    # it each reset draws anew, which is the failure R2 describes.
    first, second = mismatch_twice(tmp_path, ".option seed=3")
    assert first == second
    other, _ = mismatch_twice(tmp_path, ".option seed=4")
    assert abs(other - first) > 0.01 * first
    unseeded = mismatch_twice(tmp_path, "")
    assert unseeded[0] != unseeded[1]


@pytest.mark.parametrize("name", ["snm", "ncurve", "hold", "wm", "leak", "drv"])
def test_each_testbench_sets_the_seed_of_its_sample(name):
    text = (ROOT / "blocks" / "cell6t" / "cace" / "templates" / f"tb_{name}.sch").read_text()
    assert ".option seed=CACE\\{seed\\}" in text or ".option seed=CACE{seed}" in text
