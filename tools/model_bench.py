#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
STAGES = 4
FREQUENCY = 25e6
MINUTES = 20

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                           r"no such command|Unable to open|^Undefined parameter|Too (few|many) parameters")


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def figures(text, names, source):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"{source}: {match[1]} is '{match[2]}', not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no value for {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} is {value}")
    return found


# ngspice runs, one folder each

class Run:
    def __init__(self, name, header, netlist, folder):
        self.name = name
        self.folder = Path(folder) / name
        self.folder.mkdir(parents=True, exist_ok=True)
        text = (ROOT / "model" / f"{name}.sp").read_text()
        text = text.replace("$SIGNOFF_HEADER", f'"{header}"').replace("$SIGNOFF_NETLIST", f'"{netlist}"')
        (self.folder / f"{name}.sp").write_text(text)
        self.log = self.folder / f"{name}.log"
        self.process = None
        self.seconds = 0.0

    def start(self):
        self.began = time.monotonic()
        with open(self.log, "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", f"{self.name}.sp"], cwd=self.folder, stdout=log,
                                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)

    def finish(self, names):
        try:
            code = self.process.wait(timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            self.process.kill()
            raise BenchError(f"ngspice {self.name} ran past {MINUTES} minutes") from None
        self.seconds = time.monotonic() - self.began
        text = self.log.read_text(errors="replace")
        errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
        if errors:
            raise BenchError(f"ngspice {self.name}: {errors[0]} (see {self.log})")
        if code != 0:
            raise BenchError(f"ngspice {self.name} exited with {code} (see {self.log})")
        return figures(text, names, f"ngspice {self.name}")

    def stop(self):
        if self.process and self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def run_model(folder, parameters, supply):
    folder = Path(folder) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"localparam real SUPPLY = {supply!r};"]
    lines += [f"localparam real {name} = {value!r};" for name, value in parameters.items()]
    (folder / "model_parameters.svh").write_text("\n".join(lines) + "\n")

    sources = [ROOT / "rtl" / "fujel_seq.sv", ROOT / "model" / "fujel_model.sv", ROOT / "model" / "fujel_model_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "fujel_model_tb.vvp"),
                            *map(str, sources)], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or build.stderr.strip():
        raise BenchError(f"iverilog: {(build.stderr or build.stdout).strip()[:300]}")

    done = subprocess.run(["vvp", "-n", "fujel_model_tb.vvp"], cwd=folder, capture_output=True, text=True,
                          timeout=MINUTES * 60)
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^(error|fatal)|\berror:", done.stdout + done.stderr):
        raise BenchError(f"vvp: exit {done.returncode}, {(done.stdout + done.stderr).strip()[-300:]}")
    return figures(done.stdout, ["t_wake_us", "vout_mean_v"], "vvp")


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = Path(setting("SIGNOFF_DIR"))
    supply = float(setting("SIGNOFF_VDD"))

    blocks = Run("blocks", header, netlist, folder)
    pump = Run("pump_line", header, netlist, folder)
    wake = Run("wake", header, netlist, folder)
    for name in ("fujel_glue.spice", "fujel.spice"):
        macro = (ROOT / "spice" / name).read_text().replace("$ROOT", str(ROOT))
        (wake.folder / name).write_text(macro)

    # the blocks take a second; the pump line and the macro wake-up run side by side
    try:
        blocks.start()
        block = blocks.finish(["comp_enable", "comp_rise", "comp_fall", "trip_rise", "trip_fall", "div_ratio",
                               "div_resistance", "dis_current", "dis_conductance"])
        pump.start()
        wake.start()
        line = pump.finish(["vout_low", "vout_high", "iout_low", "iout_high", "precharge"])
        transistor = wake.finish(["t_wake"])
    finally:
        pump.stop()
        wake.stop()

    # open-loop line, Equation (1): Vout = (N+1)VDD - N*Iout/(f*Cp) - N*(Vohm + Vstry)
    span = line["vout_high"] - line["vout_low"]
    drop = line["iout_low"] - line["iout_high"]
    if span <= 0 or drop <= 0 or line["iout_high"] <= 0:
        raise BenchError(f"pump line: {line['iout_low']:.4g} A at {line['vout_low']} V and {line['iout_high']:.4g} A at "
                         f"{line['vout_high']} V give no falling line")
    resistance = span / drop
    open_voltage = line["vout_high"] + line["iout_high"] * resistance

    parameters = {
        "PUMP_CAPACITANCE": STAGES / (FREQUENCY * resistance),
        "STAGE_LOSS": ((STAGES + 1) * supply - open_voltage) / STAGES,
        "PRECHARGE_DROP": supply - line["precharge"],
        "DIVIDER_RATIO": block["div_ratio"],
        "DIVIDER_RESISTANCE": block["div_resistance"],
        "TRIP_RISE": block["trip_rise"],
        "TRIP_FALL": block["trip_fall"],
        "DELAY_RISE": block["comp_rise"],
        "DELAY_FALL": block["comp_fall"],
        "ENABLE_DELAY": block["comp_enable"],
        "DISCHARGE_CURRENT": block["dis_current"],
        "DISCHARGE_CONDUCTANCE": block["dis_conductance"],
    }
    started = time.monotonic()
    model = run_model(folder, parameters, supply)
    model_seconds = time.monotonic() - started

    t_model = model["t_wake_us"]
    t_transistor = transistor["t_wake"] * 1e6
    if t_transistor <= 0:
        raise BenchError(f"transistor wake-up time {t_transistor} us")

    shown = {
        "wake_err_pct": abs(t_model - t_transistor) / t_transistor * 100,
        "t_wake_model_us": t_model,
        "t_wake_transistor_us": t_transistor,
        "vout_mean_model_v": model["vout_mean_v"],
        "pump_iout_low_ua": line["iout_low"] * 1e6,
        "pump_iout_high_ua": line["iout_high"] * 1e6,
        "pump_open_v": open_voltage,
        "pump_rout_kohm": resistance * 1e-3,
        "pump_cp_pf": parameters["PUMP_CAPACITANCE"] * 1e12,
        "stage_loss_v": parameters["STAGE_LOSS"],
        "precharge_v": line["precharge"],
        "div_ratio": block["div_ratio"],
        "div_mohm": block["div_resistance"] * 1e-6,
        "trip_rise_mv": block["trip_rise"] * 1e3,
        "trip_fall_mv": block["trip_fall"] * 1e3,
        "delay_rise_ns": block["comp_rise"] * 1e9,
        "delay_fall_ns": block["comp_fall"] * 1e9,
        "enable_ns": block["comp_enable"] * 1e9,
        "dis_isat_ua": block["dis_current"] * 1e6,
        "dis_gon_ms": block["dis_conductance"] * 1e3,
    }
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")
    print(f"run times: blocks {blocks.seconds:.0f} s, pump line {pump.seconds:.0f} s, wake-up {wake.seconds:.0f} s, "
          f"model {model_seconds:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
