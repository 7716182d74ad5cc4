import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (\w+), (.+?):", re.MULTILINE)


def rows_line(text):
    """One line naming the rows that the sign-off command's output calls met and those it leaves open."""
    rows = ROW.findall(text)
    if not rows:
        raise ValueError("the output names no row")
    met = [name for name, status in rows if status.startswith("met")]
    open_rows = [name for name, status in rows if not status.startswith("met")]
    return f"rows met: {', '.join(met) or 'none'}; rows open: {', '.join(open_rows) or 'none'}"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m mdllclock.summary LOG", file=sys.stderr)
        return 2
    try:
        print(rows_line(Path(argv[1]).read_text()))
    except (OSError, ValueError) as failure:
        print(f"summary: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
