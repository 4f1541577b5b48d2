import re
import sys

HEADER_LINE = re.compile(r"^\s*\((VOLTAGE|PROCESS|TEMPERATURE) [^\n]*\)\n", re.MULTILINE)


def _drop_conditions(text):
    pieces = []
    position = 0
    while True:
        start = text.find("(COND", position)
        if start < 0:
            break
        depth = 0
        for end in range(start, len(text)):
            depth += {"(": 1, ")": -1}.get(text[end], 0)
            if depth == 0:
                break
        else:
            raise ValueError("a COND entry is not closed")
        line_start = text.rfind("\n", 0, start) + 1
        alone = not text[line_start:start].strip()
        pieces.append(text[position:line_start] if alone else text[position:start])
        position = end + 1
        if text.startswith("\n", position):
            position += 1
    pieces.append(text[position:])
    return "".join(pieces)


def for_icarus(text):
    """OpenSTA's SDF in the subset that Icarus parses.

    Icarus rejects the operating-condition triples with no typical value and every COND expression. Each
    conditional path is dropped, and its pin pair keeps the unconditional IOPATH that OpenSTA writes beside it.
    """
    if not text.lstrip().startswith("(DELAYFILE"):
        raise ValueError("not an SDF file")
    if text.count("(") != text.count(")"):
        raise ValueError("unbalanced parentheses")
    return _drop_conditions(HEADER_LINE.sub("", text))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        raise SystemExit("usage: icarus_sdf.py IN OUT")
    with open(argv[0]) as stream:
        text = for_icarus(stream.read())
    with open(argv[1], "w") as stream:
        stream.write(text)


if __name__ == "__main__":
    main()
