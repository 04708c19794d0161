"""Core-seconds of each bench in a sign-off run."""

import argparse
import collections
import pathlib
import sys


def run_seconds(folder):
    """Seconds of each tool run under folder, keyed by the run's group.

    signoff writes NAME.cmd as it starts a tool and NAME as the tool's log,
    so the log's last write less the command file's write is the run's wall
    time. A planted fault's rerun writes run.log beside its own folder run,
    whose tool runs are counted one by one. The group is the run's path less its own folder, for example
    shrewchop/spec/cfia_tran for build/signoff/shrewchop/spec/cfia_tran/ss_sample_3.
    """
    groups = collections.defaultdict(lambda: [set(), 0.0])
    for command in sorted(folder.rglob("*.cmd")):
        log = command.with_suffix("")

        # Skip a nested sign-off run, whose own tool runs are counted apart
        if (command.parent / log.stem).is_dir():
            continue
        if not log.is_file():
            raise ValueError(f"{command} has no log {log.name}")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise ValueError(f"{log} is older than {command.name}")
        relative = command.parent.relative_to(folder)
        group = str(relative.parent) if len(relative.parts) > 2 else str(relative)
        runs = groups[group]
        runs[0].add(command.parent)
        runs[1] += seconds
    return {group: (len(folders), seconds) for group, (folders, seconds) in groups.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff",
                        help="sign-off output folder (default: build/signoff)")
    args = parser.parse_args()

    folder = pathlib.Path(args.folder)
    print(f"reading tool runs under {folder}")
    if not folder.is_dir():
        sys.exit(f"error: {folder} does not exist")
    try:
        groups = run_seconds(folder)
    except ValueError as error:
        sys.exit(f"error: {error}")
    if not groups:
        sys.exit(f"error: no tool runs under {folder}")

    # Print one line a bench, then the sum
    # Each ngspice run uses one thread, so its wall time is its core-seconds.
    print(f"{'group':48s} {'runs':>5s} {'core-s':>9s}")
    total = 0.0
    for group, (count, seconds) in sorted(groups.items()):
        print(f"{group:48s} {count:5d} {seconds:9.0f}")
        total += seconds
    print(f"{'total':48s} {sum(c for c, _ in groups.values()):5d} {total:9.0f}")


if __name__ == "__main__":
    main()
