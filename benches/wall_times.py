"""Wall time of every bench run in a sign-off run's folder, from its files' times.

A run folder holds the deck that signoff wrote first and the log and dumps written last, so
the spread of their modification times is the run's wall time to within a second.
"""
import sys
from pathlib import Path


def main(names):
    for name in names:
        top = Path("build/signoff") / name
        runs = sorted(folder for folder in top.rglob("*")
                      if (folder / "run.log").is_file() or (folder / "command.log").is_file())
        if not runs:
            sys.exit(f"no bench runs under {top}")
        print(f"Bench wall times, {name}:")
        for folder in runs:
            times = [item.stat().st_mtime for item in folder.iterdir() if item.is_file()]
            print(f"  {folder.relative_to(top)}: {max(times) - min(times):.0f} s")


if __name__ == "__main__":
    main(sys.argv[1:])
