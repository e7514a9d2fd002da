import argparse
import os
import re
import sys
from collections import namedtuple

Token = namedtuple("Token", "text line start end")

TOKEN = re.compile(r"\{[^}]*\}|'[^']*'|\"[^\"]*\"|=|[^\s=]+")


class NetlistError(ValueError):
    pass


def _code_end(line):
    for index, character in enumerate(line):
        if character == ";":
            return index
        if character == "$" and (index == 0 or line[index - 1] in " \t"):
            return index
    return len(line)


def _statements(lines):
    """Group physical lines into statements, skipping comments and following + continuations."""
    statement = []
    for number, line in enumerate(lines):
        end = _code_end(line)
        code = line[:end]
        if not code.strip() or code.lstrip().startswith("*"):
            continue

        start = len(code) - len(code.lstrip())
        continued = code[start] == "+"
        if continued and not statement:
            raise NetlistError(f"line {number + 1}: continuation line with nothing before it")
        if not continued and statement:
            yield statement
            statement = []
        if continued:
            start += 1

        statement.extend(
            Token(match.group(), number, start + match.start(), start + match.end())
            for match in TOKEN.finditer(line[start:end])
        )
    if statement:
        yield statement


def _words(tokens):
    """Tokens that are neither parameter names nor values, up to any params: keyword."""
    words = []
    for index, token in enumerate(tokens):
        if token.text.lower() == "params:":
            break
        before = tokens[index - 1].text if index > 0 else ""
        after = tokens[index + 1].text if index + 1 < len(tokens) else ""
        if "=" in (token.text, before, after):
            continue
        words.append(token)
    return words


def _nodes(words):
    """Node tokens of an element statement, or None for an element type not handled here."""
    letter = words[0].text[0].lower()
    if letter == "x":
        return words[1:-1]
    if letter == "m":
        return words[1:5]
    if letter in "qjz":
        return words[1:4]
    if letter in "egst":
        if any(word.text.lower().startswith("poly") for word in words):
            return None
        return words[1:5]
    if letter in "rcldvibfhw":
        return words[1:3]
    if letter == "k":
        return []
    return None


def _voltage_reference(net):
    return re.compile(
        r"\bv\s*\(\s*(?:[^\s,()]+\s*,\s*)?" + re.escape(net) + r"\s*[,)]", re.IGNORECASE
    )


def tie_net(text, cell, net, to):
    """Return the netlist text with `net` replaced by `to` on the element lines of `cell`, and the count."""
    cell, net_key, to_key = cell.lower(), net.lower(), to.lower()
    if net_key == to_key:
        raise NetlistError(f"--net and --to are the same net ({net})")

    lines = text.splitlines(keepends=True)
    reference = _voltage_reference(net)
    stack = []
    found = 0
    nets = set()
    hits = []

    for tokens in _statements(lines):
        keyword = tokens[0].text.lower()

        # subcircuit nesting
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"line {tokens[0].line + 1}: .subckt without a name")
            name = tokens[1].text.lower()
            stack.append(name)
            if name == cell:
                found += 1
                nets.update(word.text.lower() for word in _words(tokens)[2:])
            continue
        if keyword == ".ends":
            if stack:
                stack.pop()
            continue
        if not stack or stack[-1] != cell:
            continue

        # a node read inside an expression can't be rewired token by token, so stop rather than miss it
        first, last = tokens[0], tokens[-1]
        for line in range(first.line, last.line + 1):
            if reference.search(lines[line][: _code_end(lines[line])]):
                raise NetlistError(f"line {line + 1}: {net} is read inside an expression, edit it by hand")

        if keyword.startswith("."):
            continue
        words = _words(tokens)
        nodes = _nodes(words)
        if nodes is None:
            if any(word.text.lower() == net_key for word in words[1:]):
                raise NetlistError(f"line {first.line + 1}: cannot tell the nodes of {first.text}")
            continue
        nets.update(node.text.lower() for node in nodes)
        hits.extend(node for node in nodes if node.text.lower() == net_key)

    if found == 0:
        raise NetlistError(f"no .subckt {cell} in the netlist")
    if found > 1:
        raise NetlistError(f".subckt {cell} is defined {found} times")
    if not hits:
        raise NetlistError(f"net {net} is on no element line of {cell}")
    if to_key not in nets:
        raise NetlistError(f"net {to} is neither a port nor a net of {cell}")

    # splice from the right so earlier offsets on the line stay valid
    for hit in sorted(hits, key=lambda token: (token.line, token.start), reverse=True):
        line = lines[hit.line]
        lines[hit.line] = line[: hit.start] + to + line[hit.end :]
    return "".join(lines), len(hits)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.netcopy",
        description="Copy a SPICE netlist with one net of one subcircuit tied to another net.",
    )
    parser.add_argument("source", metavar="IN")
    parser.add_argument("target", metavar="OUT")
    parser.add_argument("--cell", required=True, help="subcircuit to edit (e.g. mgtr_gm)")
    parser.add_argument("--net", required=True, help="net to replace (e.g. vct)")
    parser.add_argument("--to", required=True, help="net it is tied to (e.g. vss)")
    arguments = parser.parse_args(argv)

    try:
        if os.path.exists(arguments.target) and os.path.samefile(arguments.source, arguments.target):
            raise NetlistError("OUT must not be the input netlist")
        with open(arguments.source, newline="") as handle:
            text = handle.read()
        copy, count = tie_net(text, arguments.cell, arguments.net, arguments.to)
        with open(arguments.target, "w", newline="") as handle:
            handle.write(copy)
    except (NetlistError, OSError) as error:
        print(f"measure.netcopy: {error}", file=sys.stderr)
        return 1

    print(
        f"{arguments.target}: {count} occurrences of {arguments.net} "
        f"tied to {arguments.to} in {arguments.cell}"
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
