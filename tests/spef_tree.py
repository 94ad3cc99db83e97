from swbus.kitlib import Liberty


def net_block(text, net):
    return text.split(f"*D_NET {net} ")[1].split("*END")[0]


def pin_edge_capacitance(library, cell, pin, edge):
    for group in Liberty(library).cell(cell).get_groups("pin"):
        if str(group.args[0]).strip('"') == pin:
            return float(group[f"{edge}_capacitance"]) * 1e-12
    raise AssertionError(f"{cell} has no pin {pin}")


def elmore(spef_text, net, source, sink, pin_caps):
    """Elmore delay from `source` to `sink` of a SPEF tree, coupling grounded once, pins at their nodes."""
    block = net_block(spef_text, net)
    caps = block.split("*CAP")[1].split("*RES")[0].split("\n")
    node_cap = dict(pin_caps)
    for line in caps:
        words = line.split()
        if len(words) in (3, 4):
            node_cap[words[1]] = node_cap.get(words[1], 0.0) + float(words[-1]) * 1e-15
    edges = {}
    for line in block.split("*RES")[1].split("\n"):
        words = line.split()
        if len(words) == 4:
            edges.setdefault(words[1], []).append((words[2], float(words[3])))
            edges.setdefault(words[2], []).append((words[1], float(words[3])))

    def downstream(node, parent):
        return node_cap.get(node, 0.0) + sum(downstream(child, node) for child, _ in edges[node] if child != parent)

    def walk(node, parent):
        if node == sink:
            return 0.0
        for child, ohm in edges[node]:
            if child == parent:
                continue
            rest = walk(child, node)
            if rest is not None:
                return ohm * downstream(child, node) + rest
        return None

    return walk(source, None)
