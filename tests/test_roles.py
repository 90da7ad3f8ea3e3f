import re
import subprocess
import sys

import pytest

import roles
from conftest import ROOT

ROLES = ["--role", "pair=g:inp|inn", "--role", "mirror=g:x2_d1",
         "--role", "second_stage=d:out", "--role", "second_stage=g:vbp,d:x2_tail"]


def run_roles(arguments):
    return subprocess.run([sys.executable, str(ROOT / "python" / "roles.py"), *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def groups_of(output):
    groups = {}
    for argument in re.findall(r"--group (\S+)", output):
        name, _, pattern = argument.partition("=")
        groups[name] = pattern
    return groups


def grouped(pattern, columns):
    return sorted(column for column in columns if re.search(pattern, column))


def columns_for(paths):
    return [f"onoise.m.xdut.xamp.{path}.msky130_fd_pr__nfet_01v8" for path in paths]


@pytest.mark.parametrize("case, expected, others", [
    ("roles_extracted.cir", {"pair": ["x0", "x1"], "mirror": ["x2", "x3"], "second_stage": ["x4", "x5", "x7"]},
     ["x6", "x8", "x20"]),
    ("roles_schematic.cir", {"pair": ["x2.xm1", "x2.xm2"], "mirror": ["x2.xm3", "x2.xm4"],
                             "second_stage": ["x2.xm5", "x2.xm6", "x2.xm7"]}, ["x2.xcc", "x2.xm30"]),
])
def test_groups_found_from_nets(cases, case, expected, others):
    outcome = run_roles([str(cases / case), "--cell", "amp", "--prefix", "xamp"] + ROLES)
    assert outcome.returncode == 0, outcome.stderr
    groups = groups_of(outcome.stdout)
    every = [path for paths in expected.values() for path in paths] + others
    for name, paths in expected.items():
        assert grouped(groups[name], columns_for(every)) == sorted(columns_for(paths))


def test_first_role_wins():
    devices = [roles.Device("x1", "sky130_fd_pr__nfet_01v8", ["out", "x2_d1", "vss", "vss"]),
               roles.Device("x2", "sky130_fd_pr__nfet_01v8", ["out", "x2_x", "vss", "vss"])]
    first = roles.assign(devices, [roles.parse_role("mirror=g:x2_d1"), roles.parse_role("second_stage=d:out")])
    assert first == {"mirror": ["x1"], "second_stage": ["x2"]}
    with pytest.raises(roles.RoleError, match="mirror"):
        roles.assign(devices, [roles.parse_role("second_stage=d:out"), roles.parse_role("mirror=g:x2_d1")])


def test_pins_of_a_capacitor_are_not_a_gate():
    capacitor = roles.Device("x8", "sky130_fd_pr__cap_mim_m3_1", ["x2_cc", "out"])
    assert not roles.parse_role("second_stage=d:x2_cc").matches(capacitor)
    assert roles.parse_role("second_stage=any:x2_cc").matches(capacitor)


@pytest.mark.parametrize("arguments, message", [
    (["--role", "pair=g:nowhere"], "matches no device"),
    (["--role", "pair=gate:inp"], "is not PIN:REGEX"),
    (["--role", "pair"], "is not NAME=PIN:REGEX"),
    (["--role", "pair=g:inp", "--cell", "missing"], "no subcircuit missing"),
])
def test_refuses_bad_roles(cases, arguments, message):
    base = [str(cases / "roles_extracted.cir"), "--cell", "amp", "--prefix", "xamp"]
    outcome = run_roles(base + arguments)
    assert outcome.returncode != 0
    assert message in outcome.stderr


def test_refuses_missing_netlist(tmp_path):
    outcome = run_roles([str(tmp_path / "absent.cir"), "--cell", "amp", "--prefix", "xamp"] + ROLES)
    assert outcome.returncode != 0
    assert "absent.cir" in outcome.stderr
