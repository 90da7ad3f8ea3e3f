import pytest

import model_bench
from waveform import DataError


@pytest.fixture
def project(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells" / "top.spice").write_text(
        ".include core.spice\n"
        ".subckt top a b\n"
        "XCORE a b core\n"
        "C1 a b 1p\n"
        ".ends\n")
    (tmp_path / "cells" / "core.spice").write_text(".subckt core a b\nR1 a b 1k\n.ends\n")
    (tmp_path / "benches" / "check.inc").write_text("echo checked\n")
    (tmp_path / "benches" / "case.sp").write_text(
        "case title\n"
        ".include ../cells/top.spice\n"
        ".param vdd=1.8 vcm=0.8 vout_pp=0.8 cload=4p\n"
        "XDUT in 0 top\n"
        ".control\n"
        ".include check.inc\n"
        ".endc\n"
        ".end\n")
    (tmp_path / "header.spice").write_text(".option gmin=1e-15\n.param vdd=1.62\n.param vcm=0.8\n")
    (tmp_path / "netlist.spice").write_text(".subckt core a b\nR1 a b 2k\n.ends\n")
    return tmp_path


def test_expand_reads_includes_and_drops_given_cells(project):
    lines = model_bench.expand(project / "benches" / "case.sp", {"core"})
    text = "\n".join(lines)
    assert ".subckt top a b" in text and "echo checked" in text
    assert ".subckt core" not in text and "R1 a b 1k" not in text
    assert not any(line.lower().startswith(".include") for line in lines)


def test_expand_refuses_a_missing_include(project):
    (project / "cells" / "core.spice").unlink()
    with pytest.raises(DataError, match="does not exist"):
        model_bench.expand(project / "benches" / "case.sp", set())


def test_params_leave_the_header_its_own_and_take_the_given_values():
    lines = model_bench.params([".param vdd=1.8 vcm=0.8 vout_pp=0.8 cload=4p", "R1 a b 1k"],
                               {"vout_pp": 1.2, "tone": "2k"}, {"vdd", "vcm"})
    assert lines[0] == ".param vout_pp=1.2 cload=4p"
    assert lines[1] == "R1 a b 1k"
    assert lines[2] == ".param tone=2k"


def test_compose_swaps_the_core(project):
    text = model_bench.compose(project / "benches" / "case.sp", project / "header.spice", project / "netlist.spice",
                               {"vout_pp": 0.4}, cells=[project / "cells" / "core.spice"], swap=("core", "core_model"))
    lines = text.splitlines()
    assert lines[0] == "case title"
    assert lines[1] == f'.include "{project / "header.spice"}"'
    assert "XCORE a b core_model" in lines
    assert "XDUT in 0 top" in lines
    assert ".param vout_pp=0.4 cload=4p" in lines
    assert not any(line.startswith(".param vdd") for line in lines)
    control = lines.index(".control")
    assert lines[control + 1].startswith("pre_osdi ")
    assert not any(line.startswith("option gmin") for line in lines)
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_compose_without_model_keeps_the_transistors(project):
    text = model_bench.compose(project / "benches" / "case.sp", project / "header.spice", project / "netlist.spice", {})
    assert "XCORE a b core" in text.splitlines()
    assert "pre_osdi" not in text and "option gmin" not in text
