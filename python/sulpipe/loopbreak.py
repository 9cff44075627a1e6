"""Copies of a cell with its opamp's common-mode loop broken at the CMFB sense gate.

sulpipe design description, section Opamps (the CM loop's return ratio). Every opamp senses its output
common mode on node VCMS (the resistors RS1/RS2 with CS1/CS2 across them, from the outputs) and feeds it
to the gate of the CMFB pair's sense device M9. A return ratio of that loop is measured with the loop
broken at M9's gate: the node is split in two, the sense network with all its wiring on one side (VCMS)
and M9's gate alone on the other, and a bench joins them through its injection sources.

    break_cmfb(text, cell, expose=()) -> (subcircuits, ports)

`text` holds the cell's subcircuit and those below it (a schematic with sulpipe_otaN inside, or a
flat extraction with the opamp's nets prefixed xota_). The result defines CELL_cmbrk, and a copy of
each subcircuit on the way down to M9 (SUB_cmbrk), each with ports added at the end of its own:
the sense network's node, M9's gate, then the nets named in `expose` (nets of the cell's own body, such
as its summing nodes SP and SN). `ports` names the added ports in that order. M9 is the one nfet
whose gate is a net named VCMS (or ending in _vcms); none or more than one fails, as does an exposed net
that the cell does not have.
"""
import re

MOS = re.compile(r"sky130_fd_pr__nfet_\w+$", re.I)
SENSE = re.compile(r"(?:^|[._])vcms$", re.I)
SUFFIX = "_cmbrk"
GATE = "cmbrk_gate"     # M9's gate, split from the sense node
NET = "cmbrk_sense"     # the sense node as the level above sees it


def _logical(lines):
    """Lines joined with their '+' continuations; comments and blank lines dropped."""
    out = []
    for line in lines:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise ValueError("a continuation line with nothing before it")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def subckts(text):
    """{name (lower case): (name, ports, element lines)} of every subcircuit in `text`."""
    out, cur = {}, None
    for s in _logical(text.splitlines()):
        low = s.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise ValueError(f".subckt inside .subckt {cur[0]}")
            words = s.split()
            cur = (words[1], [w for w in words[2:] if "=" not in w], [])
        elif low.startswith(".ends"):
            if cur is None:
                raise ValueError(".ends without .subckt")
            out[cur[0].lower()] = cur
            cur = None
        elif cur is not None:
            cur[2].append(s)
    if cur is not None:
        raise ValueError(f".subckt {cur[0]} has no .ends")
    return out


def _instance(line):
    """(nodes, model, params) of an X line: the model is the last word that is not name=value."""
    words = line.split()
    plain = [i for i, w in enumerate(words) if "=" not in w]
    k = plain[-1]
    return words[1:k], words[k], words[k + 1:]


def _nets(elements):
    """Every node name on the element lines (lower case): X lines by _instance, others their two
    first words after the name (R, C, L, V, I)."""
    nets = set()
    for e in elements:
        if e[0] in "xX":
            nets |= {n.lower() for n in _instance(e)[0]}
        elif e[0] in "rRcClLvViI":
            nets |= {n.lower() for n in e.split()[1:3]}
    return nets


def _find_m9(name, subs, path=()):
    """The chain of (subcircuit, element index) from `name` down to M9, one for each M9 found."""
    found = []
    _, _, elements = subs[name]
    for i, e in enumerate(elements):
        if e[0] not in "xX":
            continue
        nodes, model, _ = _instance(e)
        if MOS.match(model) and len(nodes) == 4 and SENSE.search(nodes[1]):
            found.append(path + ((name, i),))
        elif model.lower() in subs:
            found += _find_m9(model.lower(), subs, path + ((name, i),))
    return found


def break_cmfb(text, cell, expose=()):
    subs = subckts(text)
    top = cell.lower()
    if top not in subs:
        raise ValueError(f"break_cmfb: no subcircuit {cell}")
    chains = _find_m9(top, subs)
    if len(chains) != 1:
        raise ValueError(f"break_cmfb: {cell} holds {len(chains)} CMFB sense devices (an nfet with its gate"
                         " on VCMS), not one")
    chain = chains[0]
    own = _nets(subs[top][2])
    missing = [n for n in expose if n.lower() not in own]
    if missing:
        raise ValueError(f"break_cmfb: {cell} has no net {', '.join(missing)}")
    out = []
    # bottom up: the level that holds M9 splits its gate off the sense net and brings both out
    for depth in range(len(chain) - 1, -1, -1):
        name, i = chain[depth]
        sub_name, ports, elements = subs[name]
        elements = list(elements)
        words = elements[i].split()
        if depth == len(chain) - 1:
            nodes, _, _ = _instance(elements[i])
            sense = nodes[1]
            words[2] = GATE
            added = [sense, GATE]
        else:
            nodes, model, params = _instance(elements[i])
            words = [words[0]] + nodes + [NET, GATE, model + SUFFIX] + params
            added = [NET, GATE]
        elements[i] = " ".join(words)
        if depth == 0:
            added += list(expose)
        clash = [a for a in added if a.lower() in {p.lower() for p in ports}]
        if clash:
            raise ValueError(f"break_cmfb: {sub_name} already has a port {clash[0]}")
        out += [f".subckt {sub_name}{SUFFIX} {' '.join(ports + added)}"] + elements + [f".ends {sub_name}{SUFFIX}", ""]
    return "\n".join(out), ["sense", "gate"] + list(expose)
