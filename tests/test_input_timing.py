import pathlib
import re

import pytest

import edge_search
import input_timing
import simulate

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.8


def case(name):
    return next(case for case in input_timing.all_cases() if case.name == name)


def test_setup_edge_found_from_below():
    edge = -4.567
    found = edge_search.bisect(lambda x: (x <= edge, x), -7.0, 0.5, 0.015, 14)
    assert edge - 0.015 <= found.good <= edge < found.bad <= edge + 0.015
    assert found.record == found.good
    assert found.runs == edge_search.runs_needed(7.5, 0.015)


def test_hold_edge_found_from_above():
    edge = -1.234
    found = edge_search.bisect(lambda x: (x >= edge, x), 2.5, -5.0, 0.015, 14)
    assert edge <= found.good <= edge + 0.015
    assert edge - 0.015 <= found.bad < edge


def test_unbracketed_edge_fails():
    with pytest.raises(edge_search.SearchError, match="every run passed"):
        edge_search.bisect(lambda x: (True, x), -7.0, 0.5, 0.015, 14)
    with pytest.raises(edge_search.SearchError, match="every run failed"):
        edge_search.bisect(lambda x: (False, x), -7.0, 0.5, 0.015, 14)
    with pytest.raises(edge_search.SearchError, match="after 3 runs"):
        edge_search.bisect(lambda x: (x < 0.1, x), -7.0, 0.5, 0.015, 3)


def synthetic_run(wordline_delay, wrong_peak):
    """A write cycle at 13 ns: WWL5 rises after wordline_delay and WWL6 reaches wrong_peak."""
    times = [0.0, 12.95, 13.05, 13.0 + wordline_delay - 0.05, 13.0 + wordline_delay + 0.05, 17.95, 18.05, 19.0]
    clock = [0, 0, VDD, VDD, VDD, VDD, 0, 0]
    wordline = [0, 0, 0, 0, VDD, VDD, 0, 0]
    wrong = [0, 0, 0, 0, wrong_peak, 0, 0, 0]
    values = {"clk": clock, "xdut.wwl5": wordline, "xdut.wwl6": wrong, "xdut.we_q": [VDD] * len(times)}
    return input_timing.Run("we_rise", 3.0, 13.0, 18.0, 3.4, input_timing.Waves(times, values))


def test_push_out_and_wrong_pulse_limits():
    expected = input_timing.Expected({"xdut.wwl5": 1.0, "xdut.wwl6": None}, {"xdut.we_q": (1, None)})
    assert not input_timing.judge(synthetic_run(1.05, 0.0), expected, VDD, hold=True)
    assert input_timing.judge(synthetic_run(1.15, 0.0), expected, VDD, hold=True)
    assert input_timing.judge(synthetic_run(1.0, 0.35 * VDD), expected, VDD, hold=False)
    assert not input_timing.judge(synthetic_run(1.0, 0.25 * VDD), expected, VDD, hold=False)


def test_garbled_waves_fail():
    text = (CASES / "input_timing_garbled.txt").read_text()
    with pytest.raises(simulate.SimulationError, match="garbled"):
        input_timing.read_run(case("we_rise"), 3.0, text, VDD)


def test_truncated_or_missing_waves_fail():
    text = (CASES / "input_timing_truncated.txt").read_text()
    with pytest.raises(simulate.SimulationError, match="stopped at 8.000 ns"):
        input_timing.read_run(case("we_rise"), 3.0, text, VDD)
    with pytest.raises(simulate.SimulationError, match="empty"):
        input_timing.read_run(case("we_rise"), 3.0, "", VDD)
    with pytest.raises(simulate.SimulationError, match="columns"):
        input_timing.read_run(case("re_rise"), 3.0, text, VDD)


def test_path_decks_have_no_floating_nets():
    for each in input_timing.all_cases(data_bits=range(16)):
        path = input_timing.path_netlist(each)
        held = [line for line in path.lines
                if "_hold" in line.split()[0] and f"{each.pin}_H" in input_timing.outputs(line.split())]
        assert len(held) == 1


def test_every_stage_of_a_hold_delay_is_kept():
    instances = input_timing.macro_instances()
    stages = [line.split()[0] for line in input_timing.path_netlist(case("we_rise"), instances).lines if "_hold" in line]
    assert stages == ["xwe_hold0"]

    stages = [line.split()[0] for line in input_timing.path_netlist(case("sleep_entry"), instances).lines if "_hold" in line]
    assert stages == ["xaon_sleep_hold0", "xaon_sleep_hold1"]

    shorter = dict(instances)
    del shorter["xaon_sleep_hold0"]
    shorter["xaon_sleep_hold1"] = [word.replace("SLEEP_D0", "SLEEP") for word in instances["xaon_sleep_hold1"]]
    stages = [line.split()[0] for line in input_timing.path_netlist(case("sleep_entry"), shorter).lines if "_hold" in line]
    assert stages == ["xaon_sleep_hold1"]

    del shorter["xaon_sleep_hold1"]
    with pytest.raises(simulate.SimulationError, match="undriven nets in the path deck: SLEEP_H"):
        input_timing.path_netlist(case("sleep_entry"), shorter)


def test_data_bit_deck_is_bit_zero_on_its_own_column():
    def swapped(text):
        names = r"(WDATA|wdata|WD_Q|xwd_latch|xcol|xdrv|WBLB|WBL|RBL|DOUT)(0|15)(?![0-9])"
        return re.sub(names, lambda match: match[1] + ("15" if match[2] == "0" else "0"), text)

    cases = {each.name: each for each in input_timing.all_cases(bits=[], data_bits=[0, 15])}
    zero = input_timing.path_netlist(cases["wdata0_rise"])
    fifteen = input_timing.path_netlist(cases["wdata15_rise"])
    assert fifteen.states == ["xdut.wd_q15", "xdut.xcol15.xcell5_q"]
    assert not any(line.startswith(("xcol0 ", "xdrv0 ", "xwdata0_hold")) for line in fifteen.lines)
    assert sorted(swapped(line) for line in fifteen.lines) == sorted(zero.lines)
    assert {swapped(key): level for key, level in fifteen.ics.items()} == zero.ics


def test_bits_out_of_range_or_garbled_fail():
    assert [each.name for each in input_timing.all_cases(bits=[], data_bits=[15])][:2] == ["wdata15_rise", "wdata15_fall"]
    with pytest.raises(simulate.SimulationError, match="no data bit 16"):
        input_timing.all_cases(data_bits=[16])
    with pytest.raises(simulate.SimulationError, match="no address bit 4"):
        input_timing.all_cases(bits=[4])
    with pytest.raises(simulate.SimulationError, match="bits must be numbers"):
        input_timing.bit_list("0,x")
    assert input_timing.bit_list("15,8") == [15, 8]
