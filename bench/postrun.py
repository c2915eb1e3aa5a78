import os
import sys


def run_folder(bench):
    """The run folder that signoff gives a post script, or exit 1 where it gives none."""
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print(f"{bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        sys.exit(1)
    return directory


def print_figures(results):
    """A 'name = value' line for each figure of each result, in order."""
    for result in results:
        for name, value in result.items():
            print(f"{name} = {value:.6g}")
