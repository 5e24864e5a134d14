# ============================================================================
# test_pathcheck_tools.py : Yosys mapping and OpenSTA sessions of the path check
# ============================================================================

import subprocess
from pathlib import Path

import pytest

from derate.cells.arcs import Function
from derate.cells.kit import Kit
from derate.pathcheck.check import PathCheckError, path_check, read_config
from derate.pathcheck.mapping import MappingError, _genlib_expression, cell_counts, map_design
from derate.pathcheck.timing import TimingError, timed_paths
from derate.sta import run_sta
from derate.cells.sweep import Runner

DESIGN = "designs/adder_multiplier.v"
SDC    = "designs/adder_multiplier.sdc"
SIX    = "lib/sg13g2_derate_tt.lib"
SAMPLE = "lib/sg13g2_derate_sample_tt.lib"


class PathSpiceError(RuntimeError):
    pass


@pytest.fixture(scope="module")
def mapped_six(tmp_path_factory):
    return map_design(DESIGN, "adder_multiplier", SIX, tmp_path_factory.mktemp("six"))


def test_the_six_cell_library_maps_through_its_liberty(mapped_six):
    assert mapped_six.route == "liberty"
    assert mapped_six.cells == {"sg13g2_a21oi_1": 12, "sg13g2_a221oi_1": 1, "sg13g2_inv_8": 33,
                                "sg13g2_nand2_1": 62, "sg13g2_xor2_1": 36}


def test_the_two_cell_sample_maps_through_a_genlib(tmp_path):
    mapped = map_design(DESIGN, "adder_multiplier", SAMPLE, tmp_path)
    assert mapped.route == "genlib"
    assert set(mapped.cells) == {"sg13g2_inv_8", "sg13g2_nand2_1"}
    assert "GATE sg13g2_nand2_1 7.2576 Y=!(((A)*(B)));" in (tmp_path / "sg13g2_derate_sample_tt.genlib").read_text()


def test_a_genlib_xor_keeps_its_truth_table():
    text = _genlib_expression(Function("(A^B)").tree)
    python = text.replace("!", " not ").replace("*", " and ").replace("+", " or ")
    for a in (0, 1):
        for b in (0, 1):
            assert bool(eval(python, {"A": a, "B": b})) == bool(a ^ b)


def test_an_unmapped_foreign_or_empty_netlist_fails():
    design = {"modules": {"top": {"cells": {"g1": {"type": "sg13g2_nand2_1"}, "g2": {"type": "$_AND_"}}}}}
    with pytest.raises(MappingError, match=r"left internal cells unmapped: \$_AND_"):
        cell_counts(design, "top", {"sg13g2_nand2_1"}, SIX)
    design["modules"]["top"]["cells"]["g2"]["type"] = "sg13g2_nor2_1"
    with pytest.raises(MappingError, match=f"mapping onto {SIX} used cells that it does not define: sg13g2_nor2_1"):
        cell_counts(design, "top", {"sg13g2_nand2_1"}, SIX)
    with pytest.raises(MappingError, match="gave no cells"):
        cell_counts({"modules": {"top": {"cells": {}}}}, "top", {"sg13g2_nand2_1"}, SIX)
    with pytest.raises(MappingError, match="no module top"):
        cell_counts({"modules": {}}, "top", {"sg13g2_nand2_1"}, SIX)


def test_a_yosys_error_names_the_library(tmp_path):
    design = tmp_path / "broken.v"
    design.write_text("module adder_multiplier(input a, output y);\n  assign y = a +;\nendmodule\n")
    with pytest.raises(MappingError, match=f"mapping onto {SIX} failed"):
        map_design(design, "adder_multiplier", SIX, tmp_path / "out")


def test_a_missing_yosys_fails(tmp_path):
    with pytest.raises(MappingError, match="no-such-yosys is not on the PATH"):
        map_design(DESIGN, "adder_multiplier", SIX, tmp_path, yosys="no-such-yosys")


def test_a_missing_sta_fails(mapped_six):
    with pytest.raises(TimingError, match="no-such-sta is not on the PATH"):
        timed_paths(SIX, mapped_six.verilog, "adder_multiplier", SDC, set(mapped_six.cells), sta="no-such-sta")


def test_opensta_times_every_endpoint(mapped_six):
    paths = timed_paths(SIX, mapped_six.verilog, "adder_multiplier", SDC, set(mapped_six.cells))
    assert len({path.endpoint for path in paths}) == 17


def test_a_fixed_path_of_more_than_eight_stages_fails(tmp_path):
    text = Path("designs/path_check.toml").read_text().replace('endpoint = "sum[3]"', 'endpoint = "product[3]"')
    text = text.replace('"build/lib/sg13g2_derate_sample_tt.lib", ', "")
    config_path = tmp_path / "deep.toml"
    config_path.write_text(text.replace('library  = "build/lib/sg13g2_derate_sample_tt.lib"', f'library  = "{SAMPLE}"'))
    config = read_config(config_path)
    kit = Kit()
    runner = Runner(kit, cache_dir=tmp_path / "cache", run_root=tmp_path / "run", workers=1)
    with pytest.raises(PathCheckError, match=r"product\[3\] on lib/sg13g2_derate_tt.lib has 9 stages, more than 8"):
        path_check(kit, config, runner, tmp_path / "out", progress=lambda text: None)
    assert runner.simulated == 1


# OpenSTA 3.1 takes the kit's last token of a transistor line (m=1) for a subcircuit name.
# The kit writes its own path decks for that, and this test fails loudly once it is fixed.
@pytest.mark.xfail(strict=True, raises=PathSpiceError)
def test_opensta_writes_path_spice_of_the_kits_cells(kit, mapped_six, tmp_path):
    script = tmp_path / "spice.tcl"
    script.write_text("\n".join([
        f"read_liberty {{{Path(SIX).resolve()}}}", f"read_verilog {{{mapped_six.verilog.resolve()}}}",
        "link_design adder_multiplier", f"read_sdc {{{Path(SDC).resolve()}}}",
        f"write_path_spice -path_args {{-to sum[3]}} -spice_file {tmp_path / 'path.sp'} "
        f"-lib_subckt_file {kit.cell_netlist} -model_file {kit.corner_lib} -power VDD -ground VSS "
        "-simulator ngspice", "exit"]) + "\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            timeout=300)
    if "Error: 1605" in result.stdout + result.stderr:
        raise PathSpiceError(result.stdout + result.stderr)
    assert result.returncode == 0


def test_a_session_with_an_error_line_fails(tmp_path):
    with pytest.raises(TimingError, match="probe: OpenSTA did not run clean: Error"):
        run_sta([f"read_liberty {{{tmp_path / 'none.lib'}}}"], "probe", TimingError)
