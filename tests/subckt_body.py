"""A subcircuit's ports and elements, for the tests that keep a bench's copy of a top level equal to it."""
import re


def body(path, name):
    """The subcircuit's port list and its element lines (continuations joined, comments dropped)."""
    lines, inside = [], False
    for line in path.read_text().splitlines():
        if re.match(rf"\s*\.subckt\s+{name}\b", line, re.I):
            inside = True
        if not inside:
            continue
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
        if re.match(r"\s*\.ends\b", line, re.I):
            break
    head, elements = lines[0].split(), lines[1:-1]
    return head[2:], {e.split()[0].upper(): e.split()[1:] for e in elements}
