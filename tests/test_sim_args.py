import pathlib
import subprocess

import pytest

import sim_args

ROOT = pathlib.Path(__file__).resolve().parent.parent


def make_corner(*assignments):
    return subprocess.run(
        ["make", "-s", "--no-print-directory", "corner", *assignments],
        cwd=ROOT,
        capture_output=True,
        text=True,
        check=False,
    )


@pytest.mark.parametrize(
    "name, corner",
    [("tt", "tt"), ("ss", "ss_cold"), ("ff", "ff_hot"), ("sf", "sf_cold"), ("fs", "fs_hot"),
     ("ss_cold", "ss_cold"), ("ff_hot", "ff_hot"), ("sf_cold", "sf_cold"), ("fs_hot", "fs_hot")],
)
def test_make_corner_accepts_process_and_locked_names(name, corner):
    completed = make_corner(f"CORNER={name}")
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.split() == ["--corner", corner]


def test_make_corner_refuses_a_wrong_name_and_lists_the_right_ones():
    completed = make_corner("CORNER=nokit")
    assert completed.returncode != 0
    assert "unknown corner 'nokit'" in completed.stderr
    for name in ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot", "ss", "ff", "sf", "fs"):
        assert name in completed.stderr


def test_supply_and_temperature_pass_through():
    completed = make_corner("CORNER=ss", "VDD=1.98", "TEMP=100")
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.split() == ["--corner", "ss_cold", "--at", "vdd=1.98", "--at", "temp=100"]


@pytest.mark.parametrize(
    "vdd, temp, message",
    [("1.5", "", "outside the range"), ("2.0", "", "outside the range"), ("", "-41", "outside the range"),
     ("", "101", "outside the range"), ("1,8", "", "not a number"), ("", "hot", "not a number")],
)
def test_out_of_range_or_garbled_supply_and_temperature_fail(vdd, temp, message):
    with pytest.raises(sim_args.UsageError, match=message):
        sim_args.arguments("tt", vdd, temp)
