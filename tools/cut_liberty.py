#!/usr/bin/env python3
"""Cuts cells out of a Liberty file we wrote, for a test library: the header, the named cells, and no receiver groups."""

import argparse
import re
import sys

GROUP = re.compile(r"\n(\s*)(cell|receiver_capacitance\w*)\s*\(([^)]*)\)\s*\{")


def group_end(text, start):
    """Index just past the brace that closes the group whose opening brace is at start."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise ValueError(f"the group opened at character {start} is never closed")


def cut(text, cells):
    first = GROUP.search(text)
    if not first or first.group(2) != "cell":
        raise ValueError("no cell group")
    kept, found, position = [text[: first.start()]], [], first.start()
    while True:
        match = GROUP.search(text, position)
        if not match or match.group(2) != "cell":
            break
        end = group_end(text, match.end() - 1)
        name = match.group(3).strip().strip('"')
        if name in cells:
            body = text[match.start():end]
            while (inner := GROUP.search(body, 1)) and inner.group(2) != "cell":
                body = body[: inner.start()] + body[group_end(body, inner.end() - 1):]
            kept.append(body)
            found.append(name)
        position = end
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise ValueError("no cell " + ", ".join(missing))
    return "".join(kept) + "\n}\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("liberty")
    parser.add_argument("output")
    parser.add_argument("--cell", action="append", required=True)
    parser.add_argument("--note", required=True, help="the first line of the output, a comment")
    arguments = parser.parse_args()
    try:
        with open(arguments.liberty, encoding="utf-8") as source:
            text = cut(source.read(), arguments.cell)
    except (OSError, ValueError) as error:
        sys.exit(f"cut_liberty: {arguments.liberty}: {error}")
    with open(arguments.output, "w", encoding="utf-8") as out:
        out.write(f"/* {arguments.note} */\n" + text)


if __name__ == "__main__":
    main()
