"""Codes of one converter record under two sets of integration settings, compared.

python3 -m model.settings_check CHOSEN_RUN REFERENCE_RUN prints a Markdown table.
"""

import os
import sys

import numpy as np

from model.capture import read_capture, read_figure
from model.converter import kept_codes, record_shape
from model.spectrum import tone_metrics


def run_codes(run_dir, vdd):
    """(count, cycles, codes) of a converter run, codes as (time, code, channel, pn)."""
    count, cycles = record_shape(run_dir)
    capture = read_capture(os.path.join(run_dir, "converter_capture.txt"))
    return count, cycles, kept_codes(capture, vdd, count)


def compare(chosen_dir, reference_dir, vdd):
    count, cycles, chosen = run_codes(chosen_dir, vdd)
    reference_count, reference_cycles, reference = run_codes(reference_dir, vdd)
    if (reference_count, reference_cycles) != (count, cycles):
        raise ValueError(f"the records differ: {count} codes and {cycles} cycles against "
                         f"{reference_count} and {reference_cycles}")
    if [c[2:] for c in chosen] != [c[2:] for c in reference]:
        raise ValueError("the records differ in their channel or pn sequence")

    chosen_values = np.array([c[1] for c in chosen], dtype=float)
    reference_values = np.array([c[1] for c in reference], dtype=float)
    difference = np.abs(chosen_values - reference_values)
    return {
        "codes": count,
        "sndr_chosen_db": tone_metrics(chosen_values, cycles=cycles)["sndr_db"],
        "sndr_reference_db": tone_metrics(reference_values, cycles=cycles)["sndr_db"],
        "largest_code_difference": float(difference.max()),
        "codes_that_differ": int(np.count_nonzero(difference)),
    }


def power(run_dir):
    with open(os.path.join(run_dir, "run.log")) as log:
        return read_figure(log.read(), "power_uw")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m model.settings_check CHOSEN_RUN REFERENCE_RUN")
    chosen_dir, reference_dir = argv[1:]
    result = compare(chosen_dir, reference_dir, vdd=1.2)
    print("| Figure | Chosen settings | Reference |")
    print("|---|---|---|")
    print(f"| SNDR of the {result['codes']} codes | {result['sndr_chosen_db']:.2f} dB "
          f"| {result['sndr_reference_db']:.2f} dB |")
    print(f"| Power | {power(chosen_dir):.1f} uW | {power(reference_dir):.1f} uW |")
    print()
    print(f"Largest code difference: {result['largest_code_difference']:.0f} LSB; "
          f"{result['codes_that_differ']} of {result['codes']} codes differ.")


if __name__ == "__main__":
    main(sys.argv)
