# ---------------------------------------------------------------------------
# test_datasheet.py  datasheet figures from command logs
# ---------------------------------------------------------------------------
from hohen_burst import datasheet


def logs(tmp_path):
    for bench, where, text in (("lane", "tt", "eye_mv = 214.974\nvth_error_pct = 0.818776\ncpu_s = 464.8\n"),
                               ("lane", "ss_wirefac_2", "vth_error_pct = -6.73731\n"),
                               ("model", "ff", "penalty_10g_db = inf\n")):
        folder = tmp_path / bench / where
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("codes: DAC 119\n" + text)
    return datasheet.bench_figures(tmp_path)


def test_fill_takes_each_figure_from_its_run(tmp_path):
    text, missing = datasheet.fill("Eye @lane:tt:eye_mv@ mV, @lane:ss+wirefac=2:vth_error_pct@ % with doubled loads,\n"
                                   "@lane:tt:cpu_min@ CPU minutes, penalty @model:ff:penalty_10g_db@.\n",
                                   logs(tmp_path), {})
    assert missing == []
    assert text == "Eye 215 mV, -6.74 % with doubled loads, 7.7 CPU minutes, penalty not reached.\n"


def test_fill_lists_a_figure_that_no_run_printed(tmp_path):
    text, missing = datasheet.fill("| @lane:ff:eye_mv@ |\n", logs(tmp_path), {})
    assert missing == ["lane:ff:eye_mv"]
    assert "@lane:ff:eye_mv@" in text
