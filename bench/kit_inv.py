#------------------------------------------------------------------------------
# kit_inv.py           sky130_fd_sc_hd__inv_1 at the reference load
#------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import benchlib
import configuration

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "char"))

import verilog                      # noqa: E402

KIT_CELL  = "sky130_fd_sc_hd__inv_1"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
LOADS     = 4
EDGE_AT_S = 0.1e-9
RAMP_S    = 0.1e-9
WINDOW_S  = 20e-9
STEP_S    = 1e-12


def reference_load(config_path, cell, corner_name):
    """Four inputs of the library cell, from the Liberty of the corner."""
    config = configuration.read(config_path)
    corner = configuration.corner(config, corner_name)
    if not corner.lib:
        raise benchlib.BenchError(f"corner {corner_name} has no Liberty")
    try:
        library = verilog.parse((configuration.ROOT / corner.lib[0]).read_text())
        pin = library.one("cell", cell).one("pin", "A")
    except (OSError, verilog.LibertyError) as error:
        raise benchlib.BenchError(f"{corner.lib[0]}: {error}") from None
    capacitance = max(float(pin.attributes.get(key, 0)) for key in ("rise_capacitance", "fall_capacitance"))
    if not capacitance > 0:
        raise benchlib.BenchError(f"{cell} A has no capacitance in {corner.lib[0]}")
    return LOADS * capacitance * 1e-12


def build_deck(environment, load):
    """Driver and device under test from the kit, each edge from its own operating point."""
    vdd = environment.vdd
    middle = vdd / 2
    lower, upper = 0.2 * vdd, 0.8 * vdd
    lines = [f"* kit_inv {environment.corner}",
             f".include {environment.header}",
             f".include {KIT_SPICE}",
             "",
             ".param start=0 end=0",
             f"VDRV vdd_drv 0 {vdd}",
             f"VDUT vdd_dut 0 {vdd}",
             f"VIN in 0 pwl(0 {{start}} {EDGE_AT_S:g} {{start}} {EDGE_AT_S + RAMP_S:g} {{end}})",
             f"XDRV in 0 0 vdd_drv vdd_drv a {KIT_CELL}",
             f"XDUT a 0 0 vdd_dut vdd_dut y {KIT_CELL}",
             f"CLOAD y 0 {load:.6g}",
             ".option method=gear reltol=1e-4",
             ""]
    control = []
    for name, start, end in (("low", vdd, vdd), ("high", 0, 0)):
        control += [f"alterparam start={start}", f"alterparam end={end}", "reset", "op",
                    f"let leakage_a_{name}_nw = -{vdd} * i(VDUT) * 1e9", f"print leakage_a_{name}_nw"]
    for edge, start, end, into, out in (("rise", 0, vdd, "fall", "rise"), ("fall", vdd, 0, "rise", "fall")):
        control += [f"alterparam start={start}", f"alterparam end={end}", "reset",
                    f"tran {STEP_S / 10:g} {WINDOW_S:g} 0 {STEP_S:g}",
                    f"meas tran {edge}_s trig v(a) val={middle:g} {into}=1 targ v(y) val={middle:g} {out}=1",
                    f"meas tran {edge}_slew_s trig v(y) val={lower if edge == 'rise' else upper:g} {out}=1 "
                    f"targ v(y) val={upper if edge == 'rise' else lower:g} {out}=1",
                    f"meas tran {edge}_end find i(VDUT) at={WINDOW_S:g}",
                    f"meas tran {edge}_charge integ i(VDUT) from=0 to={WINDOW_S:g}",
                    f"let {edge}_fj = -{vdd} * ({edge}_charge - {edge}_end * {WINDOW_S:g}) * 1e15",
                    f"print {edge}_fj"]
    lines += [benchlib.control_block(*control), ".end"]
    return "\n".join(lines) + "\n"


def run(config_path, cell):
    environment = benchlib.environment()
    load = reference_load(config_path, cell, environment.corner)
    output = benchlib.run_deck(build_deck(environment, load), "kit_inv", environment.directory)
    names = ["leakage_a_low_nw", "leakage_a_high_nw", "rise_s", "fall_s", "rise_slew_s", "fall_slew_s",
             "rise_fj", "fall_fj"]
    found = benchlib.parse_figures(output, names)
    benchlib.print_figures({
        "load_ff":           load * 1e15,
        "rise_ps":           found["rise_s"] * 1e12,
        "fall_ps":           found["fall_s"] * 1e12,
        "rise_slew_ps":      found["rise_slew_s"] * 1e12,
        "fall_slew_ps":      found["fall_slew_s"] * 1e12,
        "energy_fj":         found["rise_fj"] + found["fall_fj"],
        "load_cv2_fj":       load * environment.vdd ** 2 * 1e15,
        "leakage_a_low_nw":  found["leakage_a_low_nw"],
        "leakage_a_high_nw": found["leakage_a_high_nw"],
    })


def main(arguments=None):
    parser = argparse.ArgumentParser(description=f"{KIT_CELL} loaded with four inputs of a library cell")
    parser.add_argument("config")
    parser.add_argument("cell")
    options = parser.parse_args(arguments)
    return benchlib.command("kit_inv", lambda: run(options.config, options.cell))


if __name__ == "__main__":
    sys.exit(main())
