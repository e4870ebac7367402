"""Access bench: the transistor critical path, block parameters and the model in Icarus at one corner"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sets  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BENCH_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"]
SPICEINIT = "set ngbehavior=hs\nset num_threads=1\n"
AC_HZ = 1e9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

REPLICA_DC = ["i_hold", "v_trip", "z_real", "z_imag"]
# the critical path's two reads, each timed from the clock pin to RD, the replica wordline, the detector
# trip, SAE_REQ and the slowest Q bit
READS = ["fall", "rise"]
NODES = ["rd", "rwl", "trip", "req", "q"]
ACCESS = ["t_access_ns"] + [f"t_{read}_{node}" for read in READS for node in NODES]
CONSTRAINTS = ["setup", "hold", "cycle"]


class BenchError(RuntimeError):
    pass


def measures(log, names):
    """Values of the named .meas results in an ngspice log; any missing or failed one is an error."""
    found = {}
    for line in log.splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise BenchError(f"value of {', '.join(bad)} is not finite")
    return found


def subckts(text, names):
    """The .subckt blocks of the named cells, as the kit's netlist holds them."""
    blocks = []
    for name in names:
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"cell {name} is not in the kit's netlist")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def without_includes(text):
    return "".join(line for line in text.splitlines(True) if not line.lower().startswith(".include"))


def header_params(header):
    return set(re.findall(r"^\.param\s+(\w+)\s*=", header, re.M | re.I))


def without_params(text, names):
    """The bench without its own defaults of the header's parameters, which would otherwise win."""
    pattern = re.compile(r"^\.param\s+(\w+)\s*=", re.I)
    dropped = {name.lower() for name in names}
    kept = []
    for line in text.splitlines(True):
        match = pattern.match(line)
        if match and match.group(1).lower() in dropped:
            continue
        kept.append(line)
    return "".join(kept)


def compose(header, netlist, kit_cells, body):
    """A runnable deck: the corner's header, the blocks, the bench cells, then the bench without its title."""
    title, _, rest = body.partition("\n")
    params = header_params(header)
    for name in ("vdd", "mode"):
        if name not in params:
            raise BenchError(f"the corner's header sets no {name}")
    rest = without_params(without_includes(rest), params)
    return f"{title}\n{header}\n{netlist}\n{kit_cells}\n{rest}"


def access_body():
    """The access testbench with the critical path level typed in, its blocks coming from the netlist."""
    deck = (ROOT / "benches/access.sp").read_text()
    level = without_includes((ROOT / "cells/critical_path.spice").read_text())
    include = ".include ../cells/critical_path.spice"
    if include not in deck:
        raise BenchError("the access testbench no longer includes the critical path level")
    return deck.replace(include, level)


def with_trip(deck, v_trip):
    """The access testbench with the detector trip measured at this corner."""
    default = ".param v_trip={vdd/2}"
    if default not in deck:
        raise BenchError("the access testbench has no detector trip parameter")
    return deck.replace(default, f".param v_trip={v_trip:.6g}")


def run_ngspice(deck_text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode})")
    if re.search(r"^\s*(error|fatal)", log, re.M | re.I) or "simulation(s) aborted" in log:
        raise BenchError(f"ngspice reported an error on {name}")
    return log


def segments(access):
    """The model's delay terms in ns, from the slower of the critical path's two reads."""
    read = max(READS, key=lambda name: access[f"t_{name}_q"])
    times = [access[f"t_{read}_{node}"] * 1e9 for node in NODES]
    steps = [later - earlier for earlier, later in zip(times, times[1:])]
    if times[0] <= 0 or min(steps) <= 0:
        raise BenchError(f"the {read}ing read's path is out of order: {', '.join(f'{t:.4g}' for t in times)} ns")
    return {"T_LAUNCH_NS": times[0], "T_WORDLINE_NS": steps[0], "BITLINE_TRANSIENT_NS": steps[1],
            "T_TAP_NS": steps[2], "T_SAE_Q_NS": steps[3]}


def parameters(access, replica, vdd):
    """Model terms at one condition, in ns, fF, uA and V, from the access and replica testbenches."""
    admittance = complex(replica["z_real"], replica["z_imag"]) ** -1
    capacitance_ff = admittance.imag / (2 * math.pi * AC_HZ) * 1e15
    current_ua = -replica["i_hold"] * 1e6
    if capacitance_ff <= 0 or current_ua <= 0:
        raise BenchError(f"replica bitline of {capacitance_ff:.3g} fF and {current_ua:.3g} uA is not physical")
    if not 0 < replica["v_trip"] < vdd:
        raise BenchError(f"detector trip of {replica['v_trip']:.3g} V is outside the supply")
    terms = segments(access)
    terms.update({"C_RBL_FF": capacitance_ff, "V_TRIP": replica["v_trip"], "I_READ_UA": current_ua})
    return terms


def bitline_ns(params, vdd):
    return params["C_RBL_FF"] * (vdd - params["V_TRIP"]) / params["I_READ_UA"]


def constraints(table, mode):
    """Setup, hold and shortest cycle of one mode from the input timing table (pin 'all' rows)."""
    name = "fast" if mode else "low"
    values = {}
    lines = [line for line in table.splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise BenchError("the input timing table is empty")
    columns = lines[0].split(",")
    for line in lines[1:]:
        row = dict(zip(columns, line.split(",")))
        if row.get("pin") == "all" and row.get("mode") == name:
            try:
                values[row["figure"]] = float(row["value_ns"])
            except (KeyError, ValueError) as error:
                raise BenchError(f"unreadable input timing row: {line}") from error
    missing = [figure for figure in CONSTRAINTS if figure not in values]
    if missing:
        raise BenchError(f"the input timing table has no {', '.join(missing)} for {name} mode")
    upper = name.upper()
    return {f"T_SETUP_{upper}_NS": values["setup"], f"T_HOLD_{upper}_NS": values["hold"],
            f"T_CYCLE_{upper}_NS": values["cycle"]}


def testbench(params, vdd, mode, temp, period_ns):
    """A read of a written word through the model; prints the clock-to-Q time."""
    overrides = ",\n        ".join(f".{name}({value:.6g})" for name, value in sorted(dict(params, TEMP_C=temp).items()))
    half = period_ns / 2
    return f"""`timescale 1ns / 1ps
module model_access;
    logic clk = 0, en = 0, we = 0, mode = {int(mode)};
    logic [3:0] address = 4'd15;
    logic [15:0] data = 16'h5a5a;
    wire [15:0] q;
    real vdd = {vdd};
    real edge_time;

    sram16x16 #(
        {overrides}
    ) u_macro (.CLK(clk), .EN(en), .WE(we), .MODE(mode), .A(address), .D(data), .Q(q), .VDD(vdd));

    always #({half}) clk = ~clk;

    // idle, write, read, then time Q from the read's edge
    initial begin
        @(negedge clk);
        en = 1; we = 1;
        @(negedge clk);
        we = 0;
        @(posedge clk);
        edge_time = $realtime;
        @(q);
        if (q !== 16'h5a5a)
            $fatal(1, "model read %h", q);
        $display("model_access_ns = %0.4f", $realtime - edge_time);
        $finish;
    end

    initial begin
        #({20 * period_ns});
        $fatal(1, "model gave no read data");
    end
endmodule
"""


def run_model(params, vdd, mode, temp, period_ns, folder):
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "model_access.sv"
    bench.write_text(testbench(params, vdd, mode, temp, period_ns))
    binary = folder / "model_access.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench),
                               str(ROOT / "model/sram16x16.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / "model_access.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stdout.lower() or "fatal" in done.stdout.lower():
        raise BenchError(f"the model run failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return measures(done.stdout, ["model_access_ns"])["model_access_ns"]


def error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0:
        raise BenchError(f"transistor access of {transistor_ns} ns")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    mode = int(round(float(os.environ.get("SIGNOFF_MODE", "1"))))
    kit_cells = subckts(KIT_CELLS.read_text(), BENCH_CELLS)

    # the replica's DC point first, because the critical path times the detector trip that it finds
    print("access: replica testbench", flush=True)
    replica = measures(run_ngspice(compose(header, netlist, kit_cells, (ROOT / "model/replica_dc.sp").read_text()),
                                   folder, "replica_dc"), REPLICA_DC)
    print("access: critical path", flush=True)
    deck = with_trip(access_body(), replica["v_trip"])
    access = measures(run_ngspice(compose(header, netlist, kit_cells, deck), folder, "access"), ACCESS)
    terms = parameters(access, replica, vdd)
    for name, value in terms.items():
        print(f"{name.lower()} = {value:.5g}")
    print(f"bitline_ns = {bitline_ns(terms, vdd):.5g}")

    print(f"t_access_ns = {access['t_access_ns']:.4f}")
    report_model(access["t_access_ns"], vdd, mode, folder)


def report_model(transistor_ns, vdd, mode, folder):
    """The model as shipped, with the set that its page directs for the run's corner, against the transistors."""
    name, shipped = sets.directed(os.environ["SIGNOFF_CORNER"])
    print(f"access: model in Icarus with {name}", flush=True)
    model_ns = run_model(shipped, vdd, mode, float(os.environ["SIGNOFF_TEMP"]), 5.0 if mode else 10.0, folder)
    print(f"model_access_ns = {model_ns:.4f}")
    print(f"model_error_pct = {error_pct(model_ns, transistor_ns):.3f}")


def macro():
    """After the whole macro's access deck: the model's error against its access."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = folder / "run.log"
    if not log.is_file():
        raise BenchError(f"{log}: no log of the whole macro's access")
    access_ns = measures(log.read_text(), ["t_access_ns"])["t_access_ns"]
    report_model(access_ns, float(os.environ["SIGNOFF_VDD"]), int(round(float(os.environ["SIGNOFF_MODE"]))), folder)


if __name__ == "__main__":
    try:
        macro() if sys.argv[1:] == ["--macro"] else main()
    except (BenchError, sets.SetError, KeyError, OSError) as error:
        print(f"access: {error}", file=sys.stderr)
        sys.exit(1)
