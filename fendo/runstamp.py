import argparse
import datetime
import hashlib
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NAME = "run.json"


class StampError(Exception):
    pass


def git(root, *arguments):
    try:
        done = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
    except OSError as error:
        raise StampError(f"cannot run git: {error.strerror}") from None
    if done.returncode != 0:
        raise StampError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout


def digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise StampError(f"cannot read {path}: {error.strerror}") from None


def stamp(report, root=ROOT, date=None):
    """The date and commit of the sign-off run that has just written report, tied to it by its hash."""
    commit = git(root, "rev-parse", "HEAD").strip()
    changed = bool(git(root, "status", "--porcelain", "--untracked-files=no").strip())
    return {"date": (date or datetime.date.today()).isoformat(), "commit": commit, "changed": changed,
            "report_sha256": digest(report)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="record the date and commit of a sign-off run beside its report")
    parser.add_argument("report")
    args = parser.parse_args(argv)
    try:
        record = stamp(args.report)
    except StampError as error:
        print(f"runstamp: {error}", file=sys.stderr)
        return 1
    path = Path(args.report).with_name(NAME)
    path.write_text(json.dumps(record, indent=1) + "\n")
    print(f"runstamp: {path} at {record['commit'][:7]}{' with uncommitted changes' if record['changed'] else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
