#!/usr/bin/env python3
# Model IF spectrum and compression curve

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import extract  # noqa: E402
import run_model  # noqa: E402
from waves import progress, run_script  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="IF spectrum and compression curve of the model from one model bench run.")
    parser.add_argument("rundir", help="the model bench's folder at one corner")
    parser.add_argument("--build", default="build/model", metavar="DIR")
    parser.add_argument("--output", default="build/model/curves", metavar="DIR")
    options = parser.parse_args(argv)
    rundir = Path(options.rundir)
    output = Path(options.output)
    output.mkdir(parents=True, exist_ok=True)

    # parameters and source transfer of that run
    parameters = run_model.read_parameters(rundir / "model.params")
    source = extract.read_source(rundir / "source_ac.txt", 3 * run_model.GAIN_LO)
    h_mag = abs(source.transfer)
    h_deg = math.degrees(math.atan2(source.transfer.imag, source.transfer.real))
    binary = run_model.build(options.build)

    # 25 MHz IF record and its spectrum
    progress(f"model spectrum from {rundir}")
    spectrum = run_model.measure_spectrum(binary, parameters, output, output / "model_spectrum.csv",
                                          h_mag=h_mag, h_deg=h_deg)
    for name, value in spectrum.items():
        progress(f"spectrum {name} = {value:.6g}")

    # gain against level and the input compression point
    progress(f"model compression from {rundir}")
    curve = run_model.measure_compression(binary, parameters, output,
                                          output / "model_compression.csv", h_mag=h_mag,
                                          h_deg=h_deg)
    return {**{f"spectrum_{name}": value for name, value in spectrum.items()},
            **{f"compression_{name}": value for name, value in curve.items()}}


if __name__ == "__main__":
    raise SystemExit(run_script(main))
