"""Commit, tree state and times of a signoff run, kept beside its folder for the datasheet."""

import datetime
import hashlib
import json
import pathlib
import subprocess
import sys

SIGNOFF_ROOT = pathlib.Path("build/signoff")


def record_path(name, root=SIGNOFF_ROOT):
    return pathlib.Path(root) / f"{name}.run.json"


def _now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")


def _git(*arguments):
    result = subprocess.run(["git", *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(result.stderr.strip() or f"git {' '.join(arguments)} failed")
    return result.stdout


def tree_state():
    """The commit, and the paths that differ from it (build/ is ignored by git)."""
    try:
        commit = _git("rev-parse", "HEAD").strip()
        changed = [line[3:] for line in _git("status", "--porcelain").splitlines() if line.strip()]
    except (OSError, RuntimeError) as error:
        return {"commit": None, "git_error": str(error)}
    return {"commit": commit, "changed": changed}


def start(name, note=None, root=SIGNOFF_ROOT):
    record = {"config": name, "started": _now(), **tree_state()}
    if note:
        record["note"] = note
    path = record_path(name, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")


def finish(name, root=SIGNOFF_ROOT):
    path = record_path(name, root)
    record = json.loads(path.read_text())
    record["finished"] = _now()

    # The report's hash ties this record to exactly one run of the folder.
    report = pathlib.Path(root) / name / "report.json"
    if report.is_file():
        record["report_sha256"] = hashlib.sha256(report.read_bytes()).hexdigest()
    else:
        record["report_sha256"] = None
    final = tree_state()
    if final.get("commit") != record.get("commit") or final.get("changed") != record.get("changed"):
        record["changed_during_run"] = True
    path.write_text(json.dumps(record, indent=1) + "\n")


def main(argv):
    if len(argv) == 4 and argv[1] == "start":
        start(argv[2], note=argv[3])
    elif len(argv) == 3 and argv[1] in ("start", "finish"):
        (start if argv[1] == "start" else finish)(argv[2])
    else:
        sys.exit("usage: python3 -m hoist_pump.run_record start NAME [NOTE] | finish NAME")


if __name__ == "__main__":
    main(sys.argv)
