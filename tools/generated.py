"""Writing a generated file, or checking the committed copy against a fresh one."""

import difflib
import os
import sys


def write_or_check(path, text, check, tool, remedy):
    """Write text to path, or with check compare it with the committed file.

    A difference is printed as a unified diff and returns 1; tool and remedy
    name the generator and what to run in the message. A missing committed
    file reads as empty, so its whole text shows as the difference.
    """
    if check:
        committed = ""
        if os.path.exists(path):
            with open(path) as handle:
                committed = handle.read()
        else:
            print(f"{tool}: {path} is missing", file=sys.stderr)
        if committed != text:
            sys.stdout.writelines(difflib.unified_diff(committed.splitlines(True), text.splitlines(True), path, "fresh"))
            print(f"{tool}: {path} {remedy}", file=sys.stderr)
            return 1
        return 0
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return 0
