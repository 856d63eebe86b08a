import argparse
import math
import os
import re
import subprocess
import sys

from honbit.curves import MeasureError, text_lines
from honbit.march import deck_measures, judge, log_results

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
PARAM = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

PATH_MEASURES = ["t_register", "t_driver", "t_line", "t_replica", "t_detector", "v_trip",
                 "q_test", "vr_before", "vr_after", "drwl_peak",
                 "t_write_end", "t_read_end", "q_write", "q_read", "i_idle", "i_idle_logic", "supply"]
LOAD_MEASURES = ["q_test", "v_before", "v_after", "t_trip", "i_cell", "supply"]
SENSE_MEASURES = ["t_discharge", "v_start", "v_sense", "t_sense0", "t_sense1", "supply"]
OFFSET_MEASURE = re.compile(r"^flip(\d+)$")

def subckt_names(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def assemble(deck, header, netlist, root=ROOT, params=None, kit_root=None):
    """A deck ready for ngspice: its title, the corner's header, the circuit netlist and the
    kit's standard cells, then its own lines with project paths made absolute.

    An include whose subcircuits the netlist already holds (a listed cell, perhaps
    extracted) is left out, as signoff leaves out a deck's own copies of cells.
    """
    lines = text_lines(deck, "deck")
    header_lines = text_lines(header, "header")
    netlist_text = "\n".join(text_lines(netlist, "netlist"))
    known = subckt_names(netlist_text)
    kit_root = kit_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    params = dict(params or {})

    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if match:
            path = match.group(1).replace("$ROOT", root)
            if not os.path.isabs(path):
                path = os.path.join(root, path)
            included = "\n".join(text_lines(path, "include"))
            names = subckt_names(included)
            if names and names <= known:
                continue
            body.append(f".include {path}")
            continue
        setting = PARAM.match(line.strip())
        if setting and setting.group(1).lower() in params:
            name = setting.group(1).lower()
            body.append(f".param {name}={params.pop(name)}")
            continue
        body.append(line.replace("$ROOT", root))
    if params:
        raise MeasureError(f"{deck}: no .param for {', '.join(sorted(params))}")

    return "\n".join([lines[0]] + header_lines + [f".include {os.path.abspath(netlist)}",
                     f".include {os.path.join(kit_root, KIT_CELLS)}"] + body) + "\n"


def spiceinit(kit_root=None):
    kit_root = kit_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = [f"osdi {kit_root}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}" for name in OSDI]
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + osdi
                     + ["set xtrtol=7"]) + "\n"


def run_ngspice(folder, name, text):
    """Run one deck in folder; any ngspice error or a nonzero exit voids it."""
    folder = os.path.abspath(folder)
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    with open(log, "w") as handle:
        code = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    lines = text_lines(log, "log")
    if code != 0:
        raise MeasureError(f"{name}: ngspice exited with {code}")
    for line in lines:
        if re.search(r"\berror\b|timestep too small|simulation\(s\) aborted", line, re.IGNORECASE):
            raise MeasureError(f"{name}: {line.strip()}")
    return log


def measured(log, names):
    results = log_results(log)
    missing = [name for name in names if name not in results]
    if missing:
        raise MeasureError(f"{log}: {len(missing)} measures failed, first {missing[0]}")
    return {name: results[name] for name in names}


def path_parameters(values):
    """Delays, replica trip, energies and idle current of the path run, in model units."""
    supply = values["supply"]
    if supply <= 0:
        raise MeasureError(f"supply of {supply} V")
    for name in ("t_register", "t_driver", "t_line", "t_replica", "t_detector", "t_write_end", "t_read_end"):
        if values[name] <= 0:
            raise MeasureError(f"{name} of {values[name]} s")
    trip = supply - values["v_trip"]
    if not 0 < trip < supply:
        raise MeasureError(f"replica trip at {values['v_trip']} V of {supply} V")

    # the replica's charge step counts only while its ports are off
    if values["drwl_peak"] > 0.1 * supply:
        raise MeasureError(f"replica ports on in the write: dummy read wordline at {values['drwl_peak']} V")
    step = values["vr_before"] - values["vr_after"]
    if values["q_test"] <= 0 or step <= 0:
        raise MeasureError(f"replica step of {step} V for {values['q_test']} C")
    return {
        "t_register_ns": values["t_register"] * 1e9,
        "t_driver_ns": values["t_driver"] * 1e9,
        "t_line_ns": values["t_line"] * 1e9,
        "t_detector_ns": values["t_detector"] * 1e9,
        "t_write_ns": values["t_write_end"] * 1e9,
        "t_read_end_ns": values["t_read_end"] * 1e9,
        "v_trip_v": trip,
        "c_replica_ff": values["q_test"] / step * 1e15,
        # the precharge returns the test charge from vdd within the write's period
        "e_write_pj": -(values["q_write"] + values["q_test"]) * supply * 1e12,
        "e_read_path_pj": -values["q_read"] * supply * 1e12,
        "i_leak_periphery_na": -(values["i_idle"] + values["i_idle_logic"]) * 1e9,
    }


def load_parameters(values, trip):
    """Bitline capacitance from a known charge, the port current averaged over the replica's
    trip fall, and the leakage of a cell in hold, from the column run with a late sense."""
    step = values["v_before"] - values["v_after"]
    if values["q_test"] <= 0 or step <= 0:
        raise MeasureError(f"bitline step of {step} V for {values['q_test']} C")
    if values["t_trip"] <= 0 or trip <= 0:
        raise MeasureError(f"replica trip fall of {trip} V in {values['t_trip']} s")
    if values["i_cell"] <= 0:
        raise MeasureError(f"cell leakage of {values['i_cell']} A")
    capacitance = values["q_test"] / step
    return {
        "c_bitline_ff": capacitance * 1e15,
        "i_trip_ua": capacitance * trip / values["t_trip"] * 1e6,
        "i_leak_cell_na": values["i_cell"] * 1e9,
    }


def sense_parameters(values, capacitance_ff):
    """Port current up to the sense point and the sense amplifier's delays, from the column
    run that senses at the model's own sense point."""
    fall = values["v_start"] - values["v_sense"]
    if fall <= 0 or values["t_discharge"] <= 0:
        raise MeasureError(f"bitline fall of {fall} V in {values['t_discharge']} s")
    for name in ("t_sense0", "t_sense1"):
        if values[name] <= 0:
            raise MeasureError(f"{name} of {values[name]} s")
    return {
        "i_read_ua": capacitance_ff * 1e-15 * fall / values["t_discharge"] * 1e6,
        "t_sense0_ns": values["t_sense0"] * 1e9,
        "t_sense1_ns": values["t_sense1"] * 1e9,
    }


def sense_point_s(params):
    """Time from RGND falling to the sense amplifiers firing, by the model's equation."""
    bitline_ns = params["c_replica_ff"] * params["v_trip_v"] / (params["replica_ports"] * params["i_trip_ua"])
    return (bitline_ns + params["t_detector_ns"]) * 1e-9


def offset_parameter(results, count):
    """Offset of the sense amplifier from the differential at which each sampled amplifier
    first decides 1: the systematic part as |mean| and the spread as the sample sigma."""
    flips = []
    for index in range(count):
        name = f"flip{index}"
        if name not in results:
            raise MeasureError(f"{name} missing: an amplifier never decided 1 within the ramp")
        flips.append(results[name])
    if count < 3:
        raise MeasureError(f"{count} sampled amplifiers, at least 3 needed")
    mean = sum(flips) / count
    sigma = math.sqrt(sum((flip - mean) ** 2 for flip in flips) / (count - 1))
    return {"offset_mv": abs(mean) * 1e3, "offset_sigma_mv": sigma * 1e3}


def replica_ports(netlist, cell="honbit_timer", bitline="rbl", gate="drwl"):
    """Read ports on the replica bitline: devices of the timer with a terminal on the
    replica bitline and their gate on the dummy read wordline."""
    text = "\n".join(text_lines(netlist, "netlist"))
    body = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise MeasureError(f"{netlist}: no subcircuit {cell}")
    ports = 0
    for line in body.group(1).splitlines():
        fields = line.split()
        if len(fields) < 5 or fields[0][0].lower() not in "xm":
            continue
        drain, gate_node, source = (field.lower() for field in fields[1:4])
        if gate_node == gate and bitline in (drain, source):
            ports += 1
    if ports == 0:
        raise MeasureError(f"{netlist}: no replica port on {bitline} gated by {gate} in {cell}")
    return ports


def write_parameters(path, params):
    with open(path, "w") as handle:
        for name in sorted(params):
            value = params[name]
            if not math.isfinite(value):
                raise MeasureError(f"parameter {name} is {value}")
            handle.write(f"{name} {value:.6g}\n")


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_model(folder, params_path, vdd, temp, vectors="tests/cases/read.vec"):
    binary = os.path.join(folder, "model_read.vvp")
    sources = [os.path.join(ROOT, name) for name in
               ("benches/model_read.sv", "benches/honbit_tester.sv", "model/honbit_macro.sv", "rtl/honbit_seq.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "honbit_model_read", "-o", binary] + sources, check=True)
    run = subprocess.run(["vvp", "-n", binary, f"+params={params_path}", f"+vdd={vdd}", f"+temp={temp}",
                          f"+vectors:{os.path.join(ROOT, vectors)}"],
                         capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or "ERROR" in run.stdout + run.stderr or "FATAL" in run.stdout + run.stderr:
        raise MeasureError(f"model run failed, see {folder}/model.log")
    figures = read_figures(run.stdout)
    if "model_read_ns" not in figures:
        raise MeasureError("model printed no read access")
    return figures


def error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0 or model_ns <= 0:
        raise MeasureError(f"read access of {model_ns} ns (model) against {transistor_ns} ns")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


def characterise(folder, header, netlist, offset_samples=8):
    """Simulate the blocks and return the model's parameters."""
    path_log = run_ngspice(folder, "path", assemble(os.path.join(ROOT, "benches/model_path.sp"), header, netlist))
    path = measured(path_log, PATH_MEASURES)
    params = path_parameters(path)

    # bitline load and trip current with a late sense, then the sense at the model's own
    # sense point, so that a read port out of step with the replica still gives its delays
    params["replica_ports"] = replica_ports(netlist)
    column = os.path.join(ROOT, "benches/model_column.sp")
    trip = {"vtrip": f"{params['v_trip_v']:.6g}"}
    load = measured(run_ngspice(folder, "column_load", assemble(column, header, netlist, params=trip)),
                    LOAD_MEASURES)
    params.update(load_parameters(load, params["v_trip_v"]))
    sense_deck = assemble(column, header, netlist, params=dict(trip, tfire=f"{sense_point_s(params):.6g}"))
    sense = measured(run_ngspice(folder, "column_sense", sense_deck), SENSE_MEASURES)
    params.update(sense_parameters(sense, params["c_bitline_ff"]))

    offset_deck = assemble(os.path.join(ROOT, "benches/model_offset.sp"), mismatch_header(folder, header), netlist)
    params.update(offset_parameter(log_results(run_ngspice(folder, "offset", offset_deck)), offset_samples))

    params["vdd_v"] = path["supply"]
    return params, path


def mismatch_header(folder, header):
    """The corner's header with the kit's mismatch sections of its MOS libraries."""
    text = "\n".join(text_lines(header, "header"))
    changed, count = re.subn(r"(cornerMOS(?:lv|hv)\.lib\s+mos_(?:tt|ss|ff|sf|fs))\s*$", r"\1_mismatch",
                             text, flags=re.MULTILINE)
    if count != 2:
        raise MeasureError(f"{header}: expected the lv and hv MOS libraries, found {count}")
    path = os.path.join(folder, "header_mismatch.spice")
    with open(path, "w") as handle:
        handle.write(changed + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-transistors", action="store_true", help="characterise and run the model only")
    arguments = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"signoff environment: {error}") from None

    params, _ = characterise(folder, header, netlist)
    params["temp_c"] = temp
    if abs(params["vdd_v"] - vdd) > 1e-3:
        raise MeasureError(f"path run at {params['vdd_v']} V, corner at {vdd} V")
    params_path = os.path.join(folder, "model_params.txt")
    write_parameters(params_path, params)
    model = run_model(folder, params_path, vdd, temp)

    for name in sorted(params):
        print(f"{name} = {params[name]:.4g}")
    for name in ("model_read_ns", "model_wrong_bits", "model_swing_mv", "model_read_energy_pj",
                 "model_standby_na"):
        if name in model:
            print(f"{name} = {model[name]:.4g}")
    if arguments.no_transistors:
        return

    read_deck = assemble(os.path.join(ROOT, "benches/read.sp"), header, netlist)
    read_log = run_ngspice(folder, "read", read_deck)
    names = deck_measures(os.path.join(folder, "read.sp"))
    figures = judge(names, log_results(read_log))
    if "read_ns" not in figures:
        raise MeasureError("the transistor read gave no read access")
    print(f"transistor_read_ns = {figures['read_ns']:.4g}")
    print(f"transistor_errors = {figures['errors']}")
    print(f"read_error_pct = {error_pct(model['model_read_ns'], figures['read_ns']):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.CalledProcessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
