#------------------------------------------------------------------------------
# test_gmin.py         Bench figures with one more decade of gmin
#------------------------------------------------------------------------------

import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))

import benchlib                                     # noqa: E402
import configuration                                # noqa: E402

CONFIGS   = [ROOT / "signoff" / "aqs.toml", ROOT / "signoff" / "pd2nw.toml"]
CORNER    = "tt_025C_1v80"
MOST_GMIN = 1e-15
MOVE      = 0.01
GMIN      = re.compile(r"(?:^|\s)gmin\s*=\s*(\S+)", re.IGNORECASE)


#------------------------------------------------------------------------------
# Configuration
#------------------------------------------------------------------------------

def read_config(path):
    return tomllib.loads(Path(path).read_text())


def gmin_of(config):
    """The one gmin that the configuration's [spice] options set."""
    options = config.get("spice", {}).get("options", "")
    found = GMIN.findall(options)
    if len(found) != 1:
        raise ValueError(f"[spice] options set gmin {len(found)} times: '{options}'")
    return benchlib.parse_number(found[0], "gmin")


def expand(config, text):
    """text with the configuration's [vars] put in, as signoff does."""
    for name, value in sorted(config.get("vars", {}).items(), key=lambda item: -len(item[0])):
        text = text.replace(f"${name}", value)
    return text


def signed_netlist(config, cell):
    """The netlist that signoff simulates for cell: `extracted`, else signoff extract's."""
    path = expand(config, config.get("library", {}).get("extracted", "build/extracted/{cell}.spice"))
    return ROOT / path.replace("{cell}", cell)


# Listed misses (signoff/pending, plan:miss:gmin_small_mismatch)
MISSES = {
    "balance_wire_aqs_xor2_1": "a_b0_mismatch_pct of 0.0523% moves to 0.0538% at gmin / 10, 3% of a figure "
                               "that is itself near zero",
}


def benches():
    found = []
    for path in CONFIGS:
        config = read_config(path)
        for bench in config.get("bench", []):
            marks = [pytest.mark.xfail(strict=True, reason=MISSES[bench["name"]])] if bench["name"] in MISSES else []
            found.append(pytest.param(config, bench, id=bench["name"], marks=marks))
    return found


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def environment(folder, netlist, gmin):
    corner = configuration.corner(configuration.read(CONFIGS[0]), CORNER)
    header = configuration.prepare(folder, {"spice": {"options": f"gmin={gmin:g}"}}, corner)
    return configuration.bench_variables(folder, header, netlist, corner)


def run_bench(command, folder, netlist, gmin):
    result = subprocess.run(shlex.split(command), cwd=ROOT, env=environment(folder, netlist, gmin),
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(f"'{command}' at gmin {gmin:g} failed: {result.stderr.strip()}")
    figures = benchlib.printed_figures(result.stdout)
    if not figures:
        raise AssertionError(f"'{command}' printed no figure")
    return figures


def moved(first, second):
    """Names of the figures that differ by MOVE or more of the first value, or that only one run printed."""
    names = sorted(set(first) | set(second))
    return [name for name in names
            if name not in first or name not in second
            or (second[name] != first[name] and abs(second[name] - first[name]) >= MOVE * abs(first[name]))]


#------------------------------------------------------------------------------
# Tests
#------------------------------------------------------------------------------

@pytest.mark.parametrize("path", CONFIGS, ids=lambda path: path.name)
def test_configuration_sets_gmin_once(path):
    assert gmin_of(read_config(path)) <= MOST_GMIN


@pytest.mark.parametrize("options, message", [
    ("reltol=1e-4", "0 times"),
    ("gmin=1e-15 gmin=1e-16", "2 times"),
    ("gmin=small", "not a number"),
])
def test_unreadable_gmin_is_an_error(options, message):
    with pytest.raises((ValueError, benchlib.BenchError), match=message):
        gmin_of({"spice": {"options": options}})


def test_vars_are_put_in_longest_first():
    config = {"vars": {"gds": "a.gds", "gds_dir": "build"}}
    assert expand(config, "x --islands $gds_dir/$gds") == "x --islands build/a.gds"


def test_a_figure_moved_by_one_percent_counts():
    assert moved({"a": 100.0, "b": -2.0}, {"a": 101.0, "b": -2.0199}) == ["a"]
    assert moved({"a": 100.0, "b": -2.0}, {"a": 99.0, "b": -1.98}) == ["a", "b"]
    assert moved({"a": 1.0}, {"a": 1.0, "c": 3.0}) == ["c"]
    assert moved({"flag": 0.0}, {"flag": 0.0}) == []
    assert moved({"flag": 0.0}, {"flag": 1.0}) == ["flag"]


@pytest.mark.parametrize("config, bench", benches())
def test_figures_hold_for_one_more_decade(config, bench, tmp_path):
    gmin = gmin_of(config)
    netlist = signed_netlist(config, bench["cell"])
    assert netlist.is_file(), f"no signed-off netlist {netlist}: run make first"
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(run_bench, expand(config, bench["command"]), tmp_path / f"gmin{k}", netlist, value)
                for k, value in enumerate((gmin, gmin / 10))]
        first, second = (run.result() for run in runs)
    assert moved(first, second) == [], {name: (first.get(name), second.get(name)) for name in moved(first, second)}
