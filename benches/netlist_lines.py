"""SPICE netlist lines as the benches read them: continuations joined, comments and
.control blocks left out, and each line's subcircuit noted. Shared by the command benches."""
import re

from spice_run import SpiceError


class NetlistError(SpiceError):
    pass


def strip_comment(line):
    line = line.split(";", 1)[0]
    return re.split(r"\s\$", line, maxsplit=1)[0]


def split_tokens(line):
    line = re.sub(r"\s*=\s*", "=", strip_comment(line).strip())
    tokens, word, depth, quote = [], "", 0, ""
    for char in line:
        if quote:
            word += char
            if char == quote:
                quote = ""
            continue
        if char in "'\"":
            quote = char
        elif char in "({[":
            depth += 1
        elif char in ")}]":
            depth = max(depth - 1, 0)
        elif char.isspace() and depth == 0:
            if word:
                tokens.append(word)
                word = ""
            continue
        word += char
    if word:
        tokens.append(word)
    return tokens


class Line:
    def __init__(self, text):
        self.text = text
        self.tokens = []
        self.scope = None
        self.element = False


def logical_lines(text, source):
    lines = []
    last = None
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if last is None:
                raise NetlistError(f"{source}:{number}: continuation line with nothing to continue")
            last.text += " " + stripped[1:].strip()
            continue
        line = Line(raw.rstrip())
        lines.append(line)
        if stripped and not stripped.startswith("*"):
            last = line

    scopes, in_control = [], False
    for line in lines:
        line.tokens = split_tokens(line.text)
        line.scope = scopes[-1] if scopes else None
        if not line.tokens or line.text.lstrip().startswith("*"):
            line.tokens = []
            continue
        keyword = line.tokens[0].lower()
        if in_control:
            in_control = keyword != ".endc"
        elif keyword == ".control":
            in_control = True
        elif keyword == ".subckt":
            if len(line.tokens) < 2:
                raise NetlistError(f"{source}: .subckt line without a name: {line.text}")
            scopes.append(line.tokens[1].lower())
        elif keyword == ".ends":
            if not scopes:
                raise NetlistError(f"{source}: .ends without .subckt")
            scopes.pop()
        elif not keyword.startswith("."):
            line.element = True
    if scopes:
        raise NetlistError(f"{source}: .subckt {scopes[-1]} has no .ends")
    return lines


def instance_cell(tokens):
    # the cell is the last token ahead of the first parameter
    end = len(tokens)
    for index, token in enumerate(tokens[1:], 1):
        if "=" in token or token.lower() == "params:":
            end = index
            break
    if end < 2:
        return None, []
    return tokens[end - 1].lower(), tokens[1:end - 1]
