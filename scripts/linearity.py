#!/usr/bin/env python3
# ============================================================================
# linearity.py   DNL, INL and SNDR of the model from block simulations
# ============================================================================
"""Command of the linearity bench, run once for each corner and sample.

The blocks are simulated at the run's corner and seed (model_params.py),
the model converts a slow ramp with and without the test offset and a
coherent sine near Nyquist in Icarus, and the analysis scripts turn the
codes into figures:
  code_density.py  DNL and INL of the ramp without the offset
  spectrum.py      SNDR, SFDR and ENOB of the sine, noise included
  user_smile.py    INL left after the MSB-segment correction estimated
                   from the offset code pairs
"""

import argparse
import os
import subprocess
import sys

import model_params
import model_run
from convert_codes import BenchDataError

SCRIPTS = os.path.dirname(os.path.abspath(__file__))

HITS = 16
SAMPLES = 4096
CYCLES = 2039
AMPLITUDE_DBFS = -1.0


def analyse(script, *args):
    """Runs one analysis script and returns its printed figures."""
    command = [sys.executable, os.path.join(SCRIPTS, script), *map(str, args)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchDataError(f"{script} exited with {result.returncode}: {result.stderr.strip()}")
    return model_params.printed(result.stdout, script)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    model_params.add_run_arguments(parser)
    args = parser.parse_args(argv)
    try:
        model_params.check_run_arguments(args)

        # Parameters
        folder = args.dir
        params = os.path.join(folder, "almsar_model.params")
        values, total = model_params.model_file(args, os.path.join(folder, "blocks"), params)

        # Model records
        ramp = os.path.join(folder, "ramp.txt")
        sine = os.path.join(folder, "sine.txt")
        model_run.run("ramp", params, ramp, vrefh=args.vrefh, hits=HITS)
        model_run.run("sine", params, sine, vrefh=args.vrefh, samples=SAMPLES, cycles=CYCLES,
                      amplitude_dbfs=AMPLITUDE_DBFS)

        # Figures
        density = analyse("code_density.py", ramp, "--csv", os.path.join(folder, "density.csv"))
        spectrum = analyse("spectrum.py", sine, "--cycles", CYCLES, "--csv", os.path.join(folder, "spectrum.csv"))
        smile = analyse("user_smile.py", ramp, "--csv", os.path.join(folder, "user_smile.csv"))
        figures = {
            "dnl_lsb": model_params.figure(density, "dnl_lsb", "code_density.py"),
            "inl_lsb": model_params.figure(density, "inl_lsb", "code_density.py"),
            "sndr_db": model_params.figure(spectrum, "sndr_db", "spectrum.py"),
            "sfdr_db": model_params.figure(spectrum, "sfdr_db", "spectrum.py"),
            "enob_bits": model_params.figure(spectrum, "enob_bits", "spectrum.py"),
            "inl_corrected_lsb": model_params.figure(smile, "inl_corrected_lsb", "user_smile.py"),
            "offset_estimate_lsb": model_params.figure(smile, "offset_lsb", "user_smile.py"),
        }
    except BenchDataError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    # one input LSB at the top plates, through the 32 sampling units
    lsb = args.vrefh / 1024 * (sum(values[f"weight_{k}"] for k in range(31)) + values["sample_weight"])
    print(f"top_plate_pf = {total * 1e12:.4f}")
    print(f"comparator_noise_lsb = {values['comparator_noise_v'] / lsb:.4f}")
    print(f"ktc_noise_lsb = {values['ktc_noise_v'] / lsb:.4f}")
    print(f"comparator_offset_lsb = {values['comparator_offset_v'] / lsb:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
