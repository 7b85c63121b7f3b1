#!/usr/bin/env python3
# ============================================================================
# linearity.py   DNL, INL and SNDR of the model from block simulations
# ============================================================================
"""Command of the linearity bench, run once for each corner and sample.

The blocks are simulated at the run's corner and seed (model_params.py),
and the model converts in Icarus a slow ramp with and without the test
offset, the same ramp without the offset and with both noise terms at zero,
and a coherent sine near Nyquist. The analysis scripts turn the codes into
figures:
  code_density.py  DNL and INL of the noiseless ramp
  spectrum.py      SNDR, SFDR and ENOB of the sine, noise included
  user_smile.py    INL of the noiseless ramp left after the MSB-segment
                   correction estimated from the noisy offset code pairs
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


def ramp_figures(params, folder, vrefh, image=model_run.IMAGE):
    """DNL and INL of the noiseless model, and the corrected INL and the
    offset estimate from the code pairs of the model with its noise."""
    quiet = model_run.noiseless(params, os.path.join(folder, "almsar_model_noiseless.params"))
    pairs = os.path.join(folder, "ramp.txt")
    plain = os.path.join(folder, "ramp_noiseless.txt")
    model_run.run("ramp", params, pairs, vrefh=vrefh, image=image, hits=HITS)
    model_run.run("ramp", quiet, plain, vrefh=vrefh, image=image, hits=HITS, pairs=0)

    density = analyse("code_density.py", plain, "--csv", os.path.join(folder, "density.csv"))
    smile = analyse("user_smile.py", pairs, "--inl", plain, "--csv", os.path.join(folder, "user_smile.csv"))
    return {
        "dnl_lsb": model_params.figure(density, "dnl_lsb", "code_density.py"),
        "inl_lsb": model_params.figure(density, "inl_lsb", "code_density.py"),
        "inl_corrected_lsb": model_params.figure(smile, "inl_corrected_lsb", "user_smile.py"),
        "offset_estimate_lsb": model_params.figure(smile, "offset_lsb", "user_smile.py"),
    }


def sine_figures(params, folder, vrefh):
    sine = os.path.join(folder, "sine.txt")
    model_run.run("sine", params, sine, vrefh=vrefh, samples=SAMPLES, cycles=CYCLES,
                  amplitude_dbfs=AMPLITUDE_DBFS)
    spectrum = analyse("spectrum.py", sine, "--cycles", CYCLES, "--csv", os.path.join(folder, "spectrum.csv"))
    return {name: model_params.figure(spectrum, name, "spectrum.py") for name in ("sndr_db", "sfdr_db", "enob_bits")}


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

        # Model records and figures
        figures = ramp_figures(params, folder, args.vrefh)
        figures.update(sine_figures(params, folder, args.vrefh))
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
