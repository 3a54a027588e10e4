"""Writes the results of a `signoff run signoff/wetrail.toml` into the docs.

    python3 doc/results.py BUILD COMMIT

BUILD is the run's folder (build/signoff/wetrail of the clone that ran), COMMIT the commit it ran.
Writes doc/results_table.md (signoff's own spec/table.md, unchanged, under a paragraph that names
the run) and prints the README's results table: a line a row, the row's name, the text that
signoff wrote for it in report.json, and its state ('met', or 'missed (pending)' for a row that
stands in signoff/pending). A run without a spec check, a row without text or a missing file is
an error (exit 1).
"""
import json
import os
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))


def readme_table(report, pending):
    spec = report.get("checks", {}).get("spec")
    if not spec or not spec.get("items"):
        raise ValueError("the report has no spec check with items")
    lines = ["| row | figure (worst, where; range over the runs) | state |", "|---|---|---|"]
    for item in spec["items"]:
        name, text, status = item["name"], item.get("text", "").strip(), item["status"]
        if not text:
            raise ValueError(f"row {name} has no text in the report")
        state = "met" if status == "pass" else ("missed (pending)" if f"wetrail:spec:{name}" in pending else f"{status}")
        lines.append(f"| {name} | {text.replace('|', '/')} | {state} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 1
    build, commit = argv
    try:
        with open(os.path.join(build, "report.json")) as f:
            report = json.load(f)
        with open(os.path.join(build, "spec", "table.md")) as f:
            table = f.read()
        with open(os.path.join(ROOT, "signoff", "pending")) as f:
            pending = {line.split()[0] for line in f if line.strip() and not line.startswith("#")}
        text = readme_table(report, pending)
    except (OSError, ValueError, KeyError) as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(ROOT, "doc", "results_table.md"), "w") as f:
        f.write("# Row table of the clean-clone run\n\n"
                "Written by `signoff run signoff/wetrail.toml` (its spec/table.md) in the clean-clone `.ci/run` of commit\n"
                f"{commit}; copied here unchanged below this paragraph by `python3 doc/results.py`. The rows' names are in\n"
                "README.md's table.\n\n" + table)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
