import argparse
import sys
import tomllib
from pathlib import Path

from .runs import run_logged, sim_results


def configuration(config):
    """Bench names of a configuration and the corner names of the limits it includes, in order."""
    settings = tomllib.loads(Path(config).read_text())
    corners = list(settings.get("corner", []))
    include = settings.get("include")
    if include:
        corners += tomllib.loads(Path(include).read_text()).get("corner", [])
    benches = [bench["name"] for bench in settings.get("bench", [])]
    if not benches or not corners:
        raise ValueError(f"{config} names no bench or no corner")
    return benches, [corner["name"] for corner in corners]


def table(results, benches, corners):
    """Markdown table with one row a figure and one column a corner; a failed run fills its column."""
    lines = ["| Bench | Figure | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    failures = []
    for bench in benches:
        names = []
        for corner in corners:
            result = results.get((bench, corner), "printed nothing")
            if isinstance(result, str):
                failures.append(f"{bench} at {corner}: {result}")
            else:
                names += [name for name in result if name not in names]
        for name in names or ["(none)"]:
            cells = []
            for corner in corners:
                result = results.get((bench, corner), "printed nothing")
                if isinstance(result, str):
                    cells.append("failed")
                else:
                    cells.append(" / ".join(f"{value:.5g}" for value in result.get(name, [])) or "not printed")
            lines.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Every bench at every corner of the limits, as one table.")
    parser.add_argument("--config", default="signoff/ledrx.toml")
    parser.add_argument("--out", default="build/corners")
    parser.add_argument("--cores", default="2")
    args = parser.parse_args(argv)
    try:
        benches, corners = configuration(args.config)
    except (OSError, ValueError) as failure:
        print(f"corners: {failure}", file=sys.stderr)
        return 1

    # one call a bench, so a bench that signoff refuses leaves the others' figures
    results, refused = {}, []
    for bench in benches:
        command = ["signoff", "sim", args.config, bench, "--corner", ",".join(corners),
                   "--samples", "0", "-j", args.cores, "--out", f"{args.out}/{bench}"]
        print(" ".join(command), flush=True)
        output = run_logged(command, Path(args.out) / f"{bench}.log")
        results.update(sim_results(output.text, {bench}))
        if output.returncode != 0:
            last = (output.text.strip().splitlines() or [""])[-1]
            refused.append(f"{bench}: signoff sim exited with {output.returncode}: {last}")

    lines, failures = table(results, benches, corners)
    failures = refused + failures
    text = "\n".join(lines + [""] + [f"- {failure}" for failure in failures]) + "\n"
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "table.md").write_text(text)
    print(text, end="")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
