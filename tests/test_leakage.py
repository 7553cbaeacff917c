import pathlib

import pytest

import leakage

CASES = pathlib.Path(__file__).parent / "cases"


def netlist(cells):
    return {"modules": {"top": {"attributes": {"top": "00000000000000000000000000000001"}, "cells": cells}}}


def test_known_leakage():
    counts = leakage.cell_counts(
        netlist(
            {
                "a": {"type": "sky130_fd_sc_hd__inv_1"},
                "b": {"type": "sky130_fd_sc_hd__dfrtp_1"},
                "c": {"type": "sky130_fd_sc_hd__dfrtp_1"},
            }
        )
    )
    text = (CASES / "tiny.lib").read_text()
    # 0.002 + 2 * 0.010 nW at 2 V
    assert leakage.sequencer_na(counts, text, 2.0) == pytest.approx(0.011)


def test_cell_without_leakage_fails():
    counts = {"sky130_fd_sc_hd__nor2_1": 1}
    with pytest.raises(leakage.EstimateError):
        leakage.sequencer_na(counts, (CASES / "tiny.lib").read_text(), 1.8)


def test_missing_cell_fails():
    with pytest.raises(leakage.EstimateError):
        leakage.leakage_nw((CASES / "tiny.lib").read_text(), "sky130_fd_sc_hd__nand2_1")


def test_empty_netlist_fails():
    with pytest.raises(leakage.EstimateError):
        leakage.cell_counts(netlist({}))


def test_macro_current_sign():
    assert leakage.macro_na((CASES / "sleep_run.log").read_text()) == pytest.approx(20.5)


def test_missing_measure_fails():
    with pytest.raises(leakage.EstimateError):
        leakage.macro_na("sleep_vssp_v = 1.4\n")
