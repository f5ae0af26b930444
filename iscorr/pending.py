import re
import subprocess
import sys
from pathlib import Path

from . import IscorrError, kit

SPEC_ROW = re.compile(r"^[^:\s]+:spec(:|$)")


def rows(text):
    """(key, reason) of each row of a pending list; comments and blank lines are passed over."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or len(parts[1].split()) < 3:
            raise IscorrError(f"pending line {number}: '{line.strip()}' needs a key and a reason of three words or more")
        found.append((parts[0], parts[1].strip()))
    return found


def accuracy_rows(text):
    """Rows that name a spec row. Every spec row of iscorr bounds an error against the transistor pad (playback,
    I-V midpoints, C_comp) or the count of well-posed points behind those errors, so none may be pending."""
    return [key for key, _ in rows(text) if SPEC_ROW.match(key)]


def current_error(pad, corner, root=Path(".")):
    """The worst errors of a missed corner, from a check of the full file without gating."""
    path = Path(root) / "build" / "ibis" / "full" / kit.file_name(pad)
    if not path.is_file():
        return f"no full file {path}, so no current error"
    done = subprocess.run([sys.executable, "-m", "iscorr", "check", str(path), "--corner", corner, "-j", "1"],
                          capture_output=True, text=True, cwd=root)
    if done.returncode not in (0, 1):
        return f"check failed: {(done.stderr.strip().splitlines() or ['no message'])[-1]}"
    lines = done.stdout.splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith("Worst case")), None)
    state = next((line.split(": ", 1)[1] for line in lines if line.startswith("Verdict for")), None)
    if start is None or state is None:
        return "check printed no worst case or no verdict"
    worst = []
    for line in lines[start + 1:]:
        if not line.strip():
            break
        worst.append(" ".join(line.split()))
    return f"{state}; " + "; ".join(worst)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    path = Path(arguments[0] if arguments else kit.PENDING)
    try:
        text = path.read_text()
        table = rows(text)
        accuracy = accuracy_rows(text)
    except (OSError, IscorrError) as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2
    for key, reason in table:
        print(f"{key:44s} {reason}")
        match = re.fullmatch(r"iscorr-plan:corners:(\w+)/(\w+)", key)
        if match:
            print(f"{'':44s} current error: {current_error(match[1], match[2])}")
    if accuracy:
        print(f"pending: accuracy rows stand on the list: {', '.join(accuracy)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
