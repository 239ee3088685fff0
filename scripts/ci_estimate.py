import heapq
import sys
from pathlib import Path


def written(folder):
    """When each file and link under a folder was written. A link counts as itself, since a run folder
    may link to a file built before the run (the latched bench's vvp)."""
    return [path.lstat().st_mtime for path in folder.rglob("*") if path.is_file() or path.is_symlink()]


def span(folder):
    """Seconds from the first to the last file written in a run folder."""
    times = written(folder)
    return max(times) - min(times) if times else 0.0


def jobs(signoff):
    """Each run folder of every configuration: a corner of a bench, a sample, a fault or a check."""
    found = {}
    for config in signoff.iterdir():
        for group in config.iterdir():
            if not group.is_dir():
                continue
            children = [path for path in group.iterdir() if path.is_dir()]
            benches = [path for child in children for path in child.iterdir() if path.is_dir()]
            for folder in benches if group.name == "spec" else children or [group]:
                found[str(folder.relative_to(signoff))] = span(folder)
    return found


def schedule(times, cores):
    """Wall time of the jobs on this many cores, the longest first, each on the first free core."""
    free = [0.0] * cores
    for seconds in sorted(times, reverse=True):
        heapq.heappush(free, heapq.heappop(free) + seconds)
    return max(free)


def main():
    build = Path(sys.argv[1] if len(sys.argv) > 1 else "build")
    signoff = build / "signoff"
    found = jobs(signoff)
    first_signoff = min(written(signoff))
    first_build = min(path.lstat().st_mtime for path in build.rglob("*")
                      if path.is_file() and signoff not in path.parents)
    serial = first_signoff - first_build
    for name, seconds in sorted(found.items(), key=lambda item: -item[1])[:12]:
        print(f"{seconds:8.0f} s  {name}")
    total = sum(found.values())
    print(f"{len(found)} jobs, {total:.0f} s in all, {serial:.0f} s of build and tests before sign-off")
    for cores in (8, 2):
        print(f"estimate on {cores} cores: {serial + schedule(found.values(), cores):.0f} s")


if __name__ == "__main__":
    main()
