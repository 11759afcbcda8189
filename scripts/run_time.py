import argparse
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def folder_seconds(folder):
    # a run writes its deck first and its log and records last
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(times) < 2:
        sys.exit(f"{folder}: not a finished run folder")
    return max(times) - min(times)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("build", type=Path, nargs="?", default=ROOT / "build" / "signoff")
    arguments = parser.parse_args()

    configurations = sorted(path for path in arguments.build.iterdir() if (path / "report.json").is_file())
    if not configurations:
        sys.exit(f"{arguments.build}: no sign-off runs")
    print("| configuration | bench | runs | seconds |")
    print("|---|---|---|---|")
    for configuration in configurations:
        benches = defaultdict(list)
        for run in sorted((configuration / "spec").glob("*/*")):
            if run.is_dir():
                benches[run.parent.name].append(folder_seconds(run))
        total = 0.0
        for bench, seconds in sorted(benches.items(), key=lambda item: -sum(item[1])):
            print(f"| {configuration.name} | {bench} | {len(seconds)} | {sum(seconds):.0f} |")
            total += sum(seconds)
        print(f"| {configuration.name} | all benches | {sum(len(s) for s in benches.values())} | {total:.0f} |")


if __name__ == "__main__":
    main()
