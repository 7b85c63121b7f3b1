#!/usr/bin/env python3
# ============================================================================
# model_run.py   runs the real-number model's stimulus in Icarus
# ============================================================================
"""Runs build/model/almsar_stimulus.vvp (make model) in one of its modes and
returns the lines that it wrote."""

import os
import subprocess

from convert_codes import BenchDataError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IMAGE = os.path.join(ROOT, "build", "model", "almsar_stimulus.vvp")


def run(mode, params, output, vrefh=1.0, image=IMAGE, **plusargs):
    """Runs one mode and returns the data rows of its output, each a list of
    fields, without comment lines."""
    if not os.path.exists(image):
        raise BenchDataError(f"{image} is missing: run make model")
    command = ["vvp", "-N", image, f"+almsar_params={params}", f"+mode={mode}",
               f"+out={output}", f"+vrefh={vrefh!r}"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(output + ".log", "w") as log:
        log.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchDataError(f"model run {mode} exited with {result.returncode}, see {output}.log")
    try:
        lines = open(output).read().splitlines()
    except OSError as error:
        raise BenchDataError(f"model run {mode} wrote no output: {error}")
    rows = [line.split() for line in lines if line.strip() and not line.startswith("#")]
    if not rows:
        raise BenchDataError(f"model run {mode} wrote no data")
    return rows


def noiseless(params, output):
    """A copy of a parameter file with both noise terms at zero."""
    try:
        lines = open(params).read().splitlines()
    except OSError as error:
        raise BenchDataError(f"cannot read {params}: {error}")
    zeroed, found = [], set()
    for line in lines:
        fields = line.split()
        if fields and fields[0] in ("comparator_noise_v", "ktc_noise_v"):
            found.add(fields[0])
            line = f"{fields[0]:<22} 0"
        zeroed.append(line)
    if found != {"comparator_noise_v", "ktc_noise_v"}:
        raise BenchDataError(f"{params} lacks a noise term")
    with open(output, "w") as handle:
        handle.write("\n".join(zeroed) + "\n")
    return output
