"""CPU seconds of a bench run, from the analysis time that ngspice's rusage prints."""

import argparse
import re
from pathlib import Path

from . import MeasureError

ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)


def cpu_seconds(text):
    """The last total that the log gives: ngspice sums every analysis of the run."""
    found = ANALYSIS_TIME.findall(text)
    if not found:
        raise MeasureError("the log gives no total analysis time: the deck must end with 'rusage time'")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise MeasureError(f"the total analysis time {found[-1]!r} is not a number") from None
    if seconds < 0:
        raise MeasureError(f"negative analysis time {seconds}")
    return seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU seconds of an ngspice run")
    parser.add_argument("log")
    args = parser.parse_args(argv)
    path = Path(args.log)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    print(f"cpu_s = {cpu_seconds(path.read_text(errors='replace')):.2f}")


if __name__ == "__main__":
    main()
