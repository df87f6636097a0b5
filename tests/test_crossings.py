"""Crossings log parsing and verdicts"""
from scripts import crossings

LOG = """\
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
length(time) = 3.7466000000e+04
tpd_rise            =  3.135267e-11 targ=  1.762583e-07 trig=  1.762270e-07
stop_p1_min         =  2.700000e+00 at=  1.437785e-06
Error: measure  t_trip  when(WHEN) : out of interval
 meas tran t_trip when v(trip_h)=1.5 rise=1 failed!
pm_deg = 5.9570300000e+01
Total elapsed time (seconds) = 1.094
Number of lines in the deck = 29180
"""


def test_figures_are_read_with_their_first_value():
    figures, failures = crossings.parse_log(LOG, may_fail=("t_trip",))
    assert figures == {"tpd_rise": 3.135267e-11, "stop_p1_min": 2.7, "pm_deg": 59.5703}
    assert failures == []


def test_failed_measure_is_a_failure_unless_allowed():
    _, failures = crossings.parse_log(LOG)
    assert failures == ["measure t_trip failed"]


def test_failed_measure_drops_its_old_value():
    log = "t_trip = 1e-6\n meas tran t_trip when v(a)=1 rise=1 failed!\n"
    figures, _ = crossings.parse_log(log, may_fail=("t_trip",))
    assert "t_trip" not in figures


def test_stopped_run_is_a_failure():
    log = "pm_deg = 60\ndoAnalyses: TRAN:  Timestep too small; time = 1.3e-05\n"
    _, failures = crossings.parse_log(log)
    assert len(failures) == 1 and failures[0].startswith("stopped")


def test_row_limits_come_from_the_specification():
    check = crossings.row("phase_margin_ramp", "pm_deg")
    assert check.test({"pm_deg": 55.0}, {})
    assert not check.test({"pm_deg": 54.9}, {})


def test_missing_figure_fails_the_check():
    result = crossings.judge({"points": 321.0}, [], [crossings.row("phase_margin_ramp", "pm_deg")], {})
    assert not result.passed
    assert "not printed" in result.checks[0][1]


def test_empty_run_never_passes():
    result = crossings.judge({}, [], [], {})
    assert not result.passed
    assert "the run printed no figures" in result.failures


def test_run_with_a_failure_fails_though_checks_are_met():
    result = crossings.judge({"pm_deg": 70.0}, ["exit status 1"], [crossings.row("phase_margin_ramp", "pm_deg")], {})
    assert result.checks[0][0]
    assert not result.passed


def test_rail_fraction_follows_the_crossing():
    check = crossings.fraction_of_rail("stop_p1_min", "vdd", 0.9, None, "test")
    assert check.test({"stop_p1_min": 2.5}, {"vdd": 2.7})
    assert not check.test({"stop_p1_min": 2.5}, {"vdd": 3.6})


def test_clock_burst_takes_the_latest_edge():
    edges = {f"rise_p{index}_ns": 3.0 for index in range(8)}
    edges.update({f"fall_p{index}_ns": 3.5 for index in range(8)})
    edges["fall_time_p1_ns"] = 9.0
    check = crossings.clock_burst()
    assert check.test(edges, {})
    edges["fall_lat_fall_ns"] = 4.2
    assert not check.test(edges, {})


def test_every_case_has_checks():
    for bench in crossings.benches():
        assert bench.checks(), bench.name
        assert set(bench.crossings) <= set(crossings.CROSSINGS)
