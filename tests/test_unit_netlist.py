"""Which dfe_unit a bench simulates, and the names of its inner nets, schematic or extracted."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import setup  # noqa: E402

FLAT = ROOT / "tests" / "cases" / "dfe_unit_flat.spice"
UNIT = f".include {ROOT / setup.UNIT_FILE}"
BIAS = f".include {ROOT / 'spice' / 'bias.spice'}"


def leaves(folder):
    """The netlist that a bench writes outside signoff: the unit's blocks, no dfe_unit."""
    path = folder / "cells.spice"
    path.write_text("\n".join((ROOT / "spice" / f"{name}.spice").read_text()
                              for name in ("bias", *setup.UNIT_BLOCKS)))
    return path


def schematic(folder):
    """The netlist that signoff gives for the listed dfe_unit before it is drawn."""
    path = folder / "signoff.spice"
    path.write_text("\n".join((ROOT / "spice" / f"{name}.spice").read_text()
                              for name in (*setup.UNIT_BLOCKS, "dfe_unit")))
    return path


# own copies

def test_extracted_unit_is_not_included_twice():
    assert setup.own_copies(FLAT, [setup.UNIT_FILE, "spice/bias.spice"]) == [BIAS]


def test_schematic_copy_is_included_where_the_netlist_lacks_it(tmp_path):
    assert setup.own_copies(leaves(tmp_path), [setup.UNIT_FILE, "spice/bias.spice"]) == [UNIT]


def test_netlist_behind_an_include_counts(tmp_path):
    wrapper = tmp_path / "wrapper.spice"
    wrapper.write_text(f'* signoff\n.include "{FLAT}"\n')
    assert setup.own_copies(wrapper, [setup.UNIT_FILE]) == []


def test_file_defined_in_part_fails(tmp_path):
    pair = tmp_path / "pair.spice"
    pair.write_text(".subckt one a\nR1 a 0 1k\n.ends one\n.subckt two a\nR1 a 0 1k\n.ends two\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt one a\nR1 a 0 2k\n.ends one\n")
    with pytest.raises(setup.BenchError, match="two"):
        setup.own_copies(netlist, [pair])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(setup.BenchError):
        setup.own_copies(tmp_path / "absent.spice", [setup.UNIT_FILE])


def test_bench_netlist_holds_exactly_what_is_missing(tmp_path):
    path = setup.bench_netlist(FLAT, loop.OWN_PARTS, tmp_path / "loop_cells.spice")
    assert path.read_text().splitlines() == [f".include {FLAT}", BIAS]


# net names

def test_flat_names_join_the_instance():
    nets = setup.UnitNets(FLAT)
    assert nets.flat and nets.source.startswith("extracted")
    assert nets.net("xmux.hi_on") == "xmux_hi_on"
    assert nets.net("Xmux.ref_pg") == "xmux_ref_pg"
    assert nets.net("vth") == "vth" and nets.net("sump") == "sump"


@pytest.mark.parametrize("build", [leaves, schematic])
def test_schematic_names_go_through_the_instance(tmp_path, build):
    nets = setup.UnitNets(build(tmp_path))
    assert not nets.flat and nets.source == "schematic"
    assert nets.net("xmux.hi_on") == "xmux.hi_on"
    assert nets.net("xsum.dg") == "xsum.dg"
    assert nets.net("vth") == "vth"


def test_unknown_nets_fail(tmp_path):
    flat = setup.UnitNets(FLAT)
    hierarchical = setup.UnitNets(leaves(tmp_path))
    for nets in (flat, hierarchical):
        with pytest.raises(setup.BenchError):
            nets.net("xmux.hi_onn")
        with pytest.raises(setup.BenchError):
            nets.net("xmix.hi_on")
        with pytest.raises(setup.BenchError):
            nets.net("vthh")


def test_loop_probes_follow_the_netlist(tmp_path):
    flat = loop.vectors(setup.UnitNets(FLAT)).split()
    hierarchical = loop.vectors(setup.UnitNets(leaves(tmp_path))).split()
    assert len(flat) == len(hierarchical) == len(loop.WAVES)
    at = loop.WAVES.index("hi_pg")
    assert flat[at] == "v(xn.xmux_hi_pg)" and hierarchical[at] == "v(xn.xmux.hi_pg)"
    at = loop.WAVES.index("vth")
    assert flat[at] == hierarchical[at] == "v(xn.vth)"
    at = loop.WAVES.index("opk")
    assert flat[at] == hierarchical[at] == "v(opk)"


def test_loop_refuses_an_unprobed_net(tmp_path):
    cut = tmp_path / "cut.spice"
    cut.write_text(FLAT.read_text().replace("xmux_hi_pg", "net_17"))
    with pytest.raises(loop.LoopError, match="xmux_hi_pg"):
        loop.vectors(setup.UnitNets(cut))


# the bench set-up under signoff

def test_setup_leaves_the_schematic_copy_out(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(FLAT))
    bench = setup.Setup()
    lines = bench.includes([setup.UNIT_FILE, "spice/dq_rx.spice"]).splitlines()
    assert UNIT not in lines
    assert f".include {ROOT / 'spice' / 'dq_rx.spice'}" in lines
    assert bench.source.startswith("extracted")
