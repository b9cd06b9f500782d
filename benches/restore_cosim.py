#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402  the deck filler and the ngspice runner of the model bench
import measure  # noqa: E402  the restore benches' own measurements

SOURCES = [ROOT / "rtl" / "kf_restore.sv", ROOT / "benches" / "restore_cosim.sv"]
VVP = "kf_restore.vvp"

# TIMING
# rst_n is released 2 ms after the supply and the clock starts 1 ms later still. The tone ends
# once the power-up restore has ended at every corner. Before each step a request restores
# the channel with no signal present, so that each step starts from a settled output: -0.3 V,
# then +0.3 V back
RAMP_S = 10e-6
RESET_S = 2e-3
CLOCK_S = 3e-3
TONE_OFF_S = 55e-3
REQUESTS_S = (56e-3, 95e-3)
STEPS_S = (70e-3, 110e-3)
STOP_S = 135e-3
STEP_WINDOW_S = 5e-3  # the step is measured from this long before it, up to the next request
RECOVER_RESET_S = 0.2e-3
RECOVER_STOP_S = 60e-3  # beyond the 50 ms limit, so that a start that never recovers reads past it

POWERUP_NAMES = ["v(vdd)", "v(sigp)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(sat)", "v(restore)",
                 "v(rst_n)", "v(request)", "v(busy)", "v(xcosim.xchannel.sump)", "v(xcosim.xchannel.sumn)"]
RECOVER_NAMES = ["v(vdd)", "v(sat)", "v(restore)", "v(xcosim.xchannel.sump)", "v(xcosim.xchannel.sumn)"]


def compile_logic(folder):
    log = folder / "iverilog.log"
    with open(log, "w") as output:
        status = subprocess.run(["iverilog", "-g2012", "-o", VVP, *map(str, SOURCES)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0 or not (folder / VVP).is_file():
        raise measure.MeasureError(f"iverilog failed, see {log}")


def renamed(columns, start, stop):
    """The record between two times, with the names of the restore benches' channel 'cosim'."""
    keep = (columns["time"] >= start) & (columns["time"] < stop)
    names = {"time": "time", "v(vdd)": "v(vdd_cosim)", "v(sigp)": "v(sigp_cosim)", "v(inp)": "v(inp_cosim)",
             "v(inn)": "v(inn_cosim)", "v(outp)": "v(outp_cosim)", "v(outn)": "v(outn_cosim)",
             "v(sat)": "v(sat_cosim)", "v(restore)": "v(restore_cosim)"}
    part = {new: columns[old][keep] for old, new in names.items()}
    part["v(vdd)"] = part["v(vdd_cosim)"]
    for node in ("sump", "sumn"):
        part[f"v(xcosim.xchannel.{node})"] = columns[f"v(xcosim.xchannel.{node})"][keep]
    return part


def distinct_times(columns):
    """wrdata prints 11 digits, and the solver's smallest steps near a bridge event print as
    the same time; the later of two such points is kept."""
    time = columns["time"]
    keep = np.append(time[1:] != time[:-1], True)
    return {name: values[keep] for name, values in columns.items()}


def logic_figures(columns):
    time, supply = columns["time"], columns["v(vdd)"]
    on = measure.crossings(time, supply, measure.SUPPLY_ON_V, 1)
    rising, _ = measure.logic_edges(time, columns["v(rst_n)"], supply)
    if on.size == 0 or rising.size == 0:
        raise measure.MeasureError("the supply or rst_n does not rise")
    # restore must be high from the moment the supply can carry it, before any clock edge
    early = (time > on[0]) & (time < CLOCK_S)
    held = bool(np.all(columns["v(restore)"][early] > 0.5 * supply[early]))
    figures = [("reset_release_ms", (rising[0] - on[0]) * 1e3), ("restore_held_before_clock", int(held))]

    asked, _ = measure.logic_edges(time, columns["v(request)"], supply)
    restored, _ = measure.logic_edges(time, columns["v(restore)"], supply)
    if asked.size == 0:
        raise measure.MeasureError("request does not rise")
    answered = restored[restored > asked[0]]
    if answered.size == 0:
        raise measure.MeasureError("the request brings no restore")
    return figures + [("request_delay_ms", (answered[0] - asked[0]) * 1e3)]


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    try:
        if missing:
            raise measure.MeasureError(f"{', '.join(missing)} not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        run = bench.Run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], decks=ROOT / "benches")
        compile_logic(folder)

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        run.ngspice("restore_cosim", vvp=VVP, ramp=f"{RAMP_S:g}", reset=f"{RESET_S:g}", clock=f"{CLOCK_S:g}",
                    tone_off=f"{TONE_OFF_S:g}", request=f"{REQUESTS_S[0]:g}", request2=f"{REQUESTS_S[1]:g}",
                    step=f"{STEPS_S[0]:g}", back=f"{STEPS_S[1]:g}", stop=f"{STOP_S:g}")
        run.ngspice("restore_cosim_recover", vvp=VVP, reset=f"{RECOVER_RESET_S:g}", stop=f"{RECOVER_STOP_S:g}")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)

        columns = distinct_times(measure.read_columns(folder / "restore_cosim.dat", ["time", *POWERUP_NAMES]))
        measure.check_increasing(columns["time"])
        figures = logic_figures(columns)
        powerup = measure.powerup_channel(renamed(columns, 0.0, TONE_OFF_S), "cosim")
        figures += [(f"powerup_{name}" if name.startswith("sat_") else name, value) for name, value in powerup]

        # the -0.3 V step, then the +0.3 V step back, each printed under the same names
        for start, stop in ((STEPS_S[0], REQUESTS_S[1]), (STEPS_S[1], STOP_S + 1.0)):
            figures += measure.step_channel(renamed(columns, start - STEP_WINDOW_S, stop), "cosim")

        recover = distinct_times(measure.read_columns(folder / "restore_cosim_recover.dat", ["time", *RECOVER_NAMES]))
        measure.check_increasing(recover["time"])
        common = (recover["v(xcosim.xchannel.sump)"] + recover["v(xcosim.xchannel.sumn)"]) / 2
        settled, recovered = measure.recover_time(recover["time"], common)
        _, released = measure.logic_edges(recover["time"], recover["v(restore)"], recover["v(vdd)"])
        if released.size == 0 or recover["v(restore)"][-1] > recover["v(vdd)"][-1] / 2:
            raise measure.MeasureError("restore is still high at the end of the recover record")
        figures += [("t_recover_ms", settled * 1e3), ("recovered", int(recovered)),
                    ("recover_t_release_ms", (released[-1] - recover["time"][0]) * 1e3),
                    ("cpu_s", after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime)]
        measure.finite(figures)
    except (measure.MeasureError, bench.fit.FitError) as error:
        print(f"restore_cosim.py: {error}", file=sys.stderr)
        return 1

    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
