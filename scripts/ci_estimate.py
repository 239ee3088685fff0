import heapq
import re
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


def cpu(folder):
    """CPU seconds that a bench running decks side by side printed, or none."""
    log = folder / "command.log"
    found = re.search(r"(?m)^\w+: (\d+) s of (?:simulator )?CPU$", log.read_text()) if log.is_file() else None
    return float(found[1]) if found else 0.0


def jobs(signoff):
    """Each run folder of every configuration: a corner of a bench, a sample, a fault or a check, with
    its span and the longer of its span and its CPU seconds."""
    found = {}
    for config in signoff.iterdir():
        for group in config.iterdir():
            if not group.is_dir():
                continue
            children = [path for path in group.iterdir() if path.is_dir()]
            benches = [path for child in children for path in child.iterdir() if path.is_dir()]
            for folder in benches if group.name == "spec" else children or [group]:
                seconds = span(folder)
                found[str(folder.relative_to(signoff))] = (seconds, max(seconds, cpu(folder), inner(folder)))
    return found


def inner(folder):
    """A fault's own sign-off runs its benches side by side, each counted as a job."""
    runs = [path for path in folder.glob("run/spec/*/*") if path.is_dir()]
    return sum(max(span(path), cpu(path)) for path in runs)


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
    for name, (seconds, busy) in sorted(found.items(), key=lambda item: -item[1][1])[:12]:
        print(f"{seconds:8.0f} s  {busy:8.0f} s of CPU  {name}")
    spans = [seconds for seconds, _ in found.values()]
    # A bench that runs decks side by side takes its CPU seconds on two cores, not its span.
    busy = [seconds for _, seconds in found.values()]
    print(f"{len(found)} jobs, {sum(spans):.0f} s in all and {sum(busy):.0f} s counting CPU, "
          f"{serial:.0f} s of build and tests before sign-off")
    print(f"estimate on 8 cores: {serial + schedule(spans, 8):.0f} s")
    print(f"estimate on 2 cores: {serial + schedule(busy, 2):.0f} s")


if __name__ == "__main__":
    main()
