#------------------------------------------------------------------------------
# test_figures.py      Liberty figures against a second simulation or hand
#------------------------------------------------------------------------------

import json
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import benchlib
import configuration
import verilog

ROOT   = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "aqs.toml"
CELL   = "aqs_inv_1"
LOADS  = 4

# Each bound is far tighter than a factor of 2. The energy slope leaves out the
# change of standing current during the edge, which is 5% at ss.
DELAY_TOLERANCE = 0.10
TIGHT_TOLERANCE = 0.01
SLOPE_TOLERANCE = 0.10

NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
RESULTS = ROOT / "build" / "char"

def corners():
    return configuration.corners(configuration.read(CONFIG))


def run_bench(script, corner, folder, *options):
    header = configuration.prepare(folder, configuration.read(CONFIG), corner)
    environment = configuration.bench_variables(folder, header, NETLIST, corner)
    result = subprocess.run(["python3", f"bench/{script}.py", CELL, "--stated", str(CONFIG), *options], cwd=ROOT,
                            env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(f"{script} at {corner.name} failed: {result.stderr.strip()}")
    return benchlib.printed_figures(result.stdout)


# balance from rest, balance from the stated levels with and without the
# wire of a routed net, and transfer, at each corner
WIRE_F = 5e-15
RUNS = {"balance": [], "stated": ["--from-stated"], "wire": ["--from-stated", "--wire", f"{WIRE_F:g}"], "transfer": []}


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("figures")
    jobs = [(name, corner) for name in RUNS for corner in corners()]

    def run(job):
        name, corner = job
        script = "transfer" if name == "transfer" else "balance"
        return run_bench(script, corner, folder / f"{name}.{corner.name}", *RUNS[name])

    with ThreadPoolExecutor(max_workers=2) as pool:
        return {(name, corner.name): figures for (name, corner), figures in zip(jobs, pool.map(run, jobs))}


def library(corner):
    return verilog.parse((ROOT / corner.lib[0]).read_text())


def result(corner):
    return json.loads((RESULTS / f"{CELL}.{corner.name}.json").read_text())


def relative(measured, reference):
    return abs(measured - reference) / abs(reference)


#------------------------------------------------------------------------------
# Delay and balance
#------------------------------------------------------------------------------

def table_delays(corner, figures, wire=0.0):
    """Liberty delays at the input slews that the balance bench measured and four loads, with wire (F) beside them."""
    lib = library(corner)
    cell = lib.one("cell", CELL)
    load = LOADS * max(float(cell.one("pin", "A").attributes[key]) for key in ("rise_capacitance", "fall_capacitance"))
    load += wire * 1e12
    timing = cell.one("pin", "Y").one("timing")
    delays = {}
    for edge, slew in (("rise", figures["input_fall_slew_ps"]), ("fall", figures["input_rise_slew_ps"])):
        slews, loads, rows = verilog.lookup(lib, timing.one(f"cell_{edge}"))
        delays[edge] = verilog.interpolate(slews, loads, rows, slew * 1e-3, load) * 1e3
    return delays


@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner.name)
def test_balance_bench_against_the_table(benches, corner):
    """The balance bench with the input under test starting at the stated levels,
    as every Liberty arc starts, looked up in the Liberty."""
    figures = benches[("stated", corner.name)]
    table = table_delays(corner, figures)
    assert relative(table["rise"], figures["rise_ps"]) < DELAY_TOLERANCE, (table, figures)
    assert relative(table["fall"], figures["fall_ps"]) < DELAY_TOLERANCE, (table, figures)

    # The mismatch of the bench, as the tables give it
    mismatch = 100 * abs(table["rise"] - table["fall"]) / ((table["rise"] + table["fall"]) / 2)
    assert abs(mismatch - figures["mismatch_pct"]) < 100 * DELAY_TOLERANCE


@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner.name)
def test_wired_balance_bench_against_the_table(benches, corner):
    """The balance bench with 5 fF of wire on each output, started at the stated levels,
    against the Liberty at four loads and the wire."""
    figures = benches[("wire", corner.name)]
    plain = benches[("stated", corner.name)]
    table = table_delays(corner, figures, WIRE_F)
    assert relative(table["rise"], figures["rise_ps"]) < DELAY_TOLERANCE, (table, figures)
    assert relative(table["fall"], figures["fall_ps"]) < DELAY_TOLERANCE, (table, figures)
    assert figures["rise_ps"] > plain["rise_ps"] and figures["fall_ps"] > plain["fall_ps"]


@pytest.mark.xfail(strict=True, reason="listed miss plan:miss:rested_delay: a cell whose input has rested at "
                                       "the DC level of a driver held at a rail starts further from the middle "
                                       "and takes 1.6 to 2.2 times as long as the Liberty arcs, which start at the stated levels")
@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner.name)
def test_rested_balance_bench_against_the_table(benches, corner):
    """The reference point of the balance rows, whose driver steps between the rails from rest."""
    figures = benches[("balance", corner.name)]
    table = table_delays(corner, figures)
    assert relative(table["rise"], figures["rise_ps"]) < DELAY_TOLERANCE, (table, figures)
    assert relative(table["fall"], figures["fall_ps"]) < DELAY_TOLERANCE, (table, figures)


#------------------------------------------------------------------------------
# Leakage and levels
#------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner.name)
def test_leakage_against_the_dc_sweep(benches, corner):
    """Liberty leakage in each state is VDD times the static ACLKP current of the DC curve."""
    figures = benches[("transfer", corner.name)]
    cell = library(corner).one("cell", CELL)
    stated = {}
    for group in cell.all("leakage_power"):
        when = group.attributes["when"]
        stated[when] = stated.get(when, 0.0) + float(group.attributes["value"]) * 1e-9
    swept = {"!A": corner.vdd * figures["aclkp_static_at_stated_low_na"] * 1e-9,
             "A":  corner.vdd * figures["aclkp_static_at_stated_high_na"] * 1e-9}
    for when in ("A", "!A"):
        assert relative(stated[when], swept[when]) < TIGHT_TOLERANCE, (when, stated, swept)


@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner.name)
def test_levels_against_a_chain(benches, corner):
    """The output levels of the characteriser's operating points, the DC curve and a
    stepped chain at the moment the logic check judges it."""
    figures = benches[("transfer", corner.name)]
    levels = result(corner)["state_levels"]
    assert relative(levels["!A"], figures["y_at_stated_low_v"]) < TIGHT_TOLERANCE
    assert relative(levels["A"], figures["y_at_stated_high_v"]) < TIGHT_TOLERANCE
    assert relative(figures["stage1_high_judged_share"] * corner.vdd, figures["y_at_stated_low_v"]) < TIGHT_TOLERANCE
    assert relative(figures["stage1_low_judged_share"] * corner.vdd, figures["y_at_stated_high_v"]) < TIGHT_TOLERANCE


#------------------------------------------------------------------------------
# Energy
#------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner.name)
def test_energy_grows_by_the_load_charge(corner):
    """On a rising output ACLKP charges the load from the low to the high level at VDD,
    so its energy grows by VDD (V_high - V_low) per farad; on a falling one, hardly."""
    found = result(corner)
    loads = found["index"]["load"]
    count = len(loads)
    swing = found["state_levels"]["!A"] - found["state_levels"]["A"]
    expected = corner.vdd * swing
    for output, sense in (("rise", 1), ("fall", 0)):
        drawn = [point["ACLKP"] for point in found["drawn"][output][:count]]
        slope = (drawn[-1] - drawn[0]) / (loads[-1] - loads[0])
        if sense:
            assert relative(slope, expected) < SLOPE_TOLERANCE, (slope, expected)
        else:
            assert abs(slope) < 0.1 * expected, (slope, expected)


@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner.name)
def test_liberty_energy_is_drawn_less_half_cv2(corner):
    """One entry of the Liberty against the drawn energy less the load's C VDD^2 / 2."""
    found = result(corner)
    cell = library(corner).one("cell", CELL)
    groups = {group.attributes["related_pg_pin"]: group for group in cell.one("pin", "Y").all("internal_power")}
    load = found["index"]["load"][-1]
    column = len(found["index"]["load"]) - 1
    stated = verilog.numbers(groups["ACLKP"].one("rise_power").complex["values"][0][0])[column] * 1e-12
    drawn = found["drawn"]["rise"][column]["ACLKP"]
    assert relative(stated, drawn - load * corner.vdd ** 2 / 2) < TIGHT_TOLERANCE
