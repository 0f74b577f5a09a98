"""Command-line helpers"""

import argparse
import sys
import time


def study_parser(generator, description, study, workers_help="ngspice runs at once"):
    """Parser with the worker count, run folder and table folder of a strike study."""
    parser = argparse.ArgumentParser(prog=generator, description=description)
    parser.add_argument("--workers", type=int, default=5, help=workers_help)
    parser.add_argument("--root", default=f"build/seu/{study}", help="folder of the run folders")
    parser.add_argument("--doc", default="doc", help="folder of the result tables")
    return parser


def run(main, task, errors):
    """Exit code of main, with its run time on success and one line on stderr for any of errors."""
    started = time.time()
    try:
        status = main()
    except errors as error:
        print(f"{task} failed: {error}", file=sys.stderr)
        return 1
    print(f"{task} took {time.time() - started:.0f} s")
    return status
