import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist"
RAILS = {"vdd", "vss"}

# the dummies were sized by simulation, so the phases' gate widths agree only this closely
SPREAD_UM = 1.0


def statements(text):
    joined = re.sub(r"\n[ \t]*\+", " ", text)
    return [line.split("$")[0].split() for line in joined.splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def subckt(path, name):
    """Ports and statements of one subcircuit."""
    body, ports = [], None
    for tokens in statements(path.read_text()):
        head = tokens[0].lower()
        if head == ".subckt" and tokens[1].lower() == name:
            ports, body = [t for t in tokens[2:] if "=" not in t], []
        elif head == ".ends" and ports is not None:
            return ports, body
        elif ports is not None:
            body.append(tokens)
    raise AssertionError(f"{path.name} has no subcircuit {name}")


def values(tokens):
    return {key.lower(): value for key, _, value in (t.partition("=") for t in tokens if "=" in t)}


def transistors(body):
    for tokens in body:
        if tokens[0].lower().startswith("x") and len(tokens) > 5 and "fet" in tokens[5].lower():
            found = values(tokens)
            yield tokens[1:6], float(found["w"]) * float(found.get("m", 1))


def gate_width(body, node):
    return sum(width for (_, gate, _, _, _), width in transistors(body) if gate == node)


def instances(body, cell):
    return [tokens for tokens in body
            if tokens[0].lower().startswith("x") and cell in (t.lower() for t in tokens[1:])]


def dummy_widths(tokens):
    found = values(tokens)
    return float(found["wn"]), float(found["wp"])


def phase_loads():
    """Gate width in um on each output phase: divider clock inputs plus dummy loads."""
    _, core = subckt(NETLIST / "trellis_core.spice", "trellis_core")
    div_ports, div_body = subckt(NETLIST / "div.spice", "div")
    loads = {f"PH{k}": 0.0 for k in range(8)}

    xdiv, = instances(core, "div")
    for port, node in zip(div_ports, xdiv[1:]):
        if node in loads:
            loads[node] += gate_width(div_body, port)

    for tokens in instances(core, "phload"):
        node = tokens[1]
        assert node in loads, f"{tokens[0]} loads {node}, not an output phase"
        loads[node] += sum(dummy_widths(tokens))
    return loads


def test_every_phase_buffer_drives_the_same_gate_load():
    loads = phase_loads()
    assert all(loads.values()), loads
    assert max(loads.values()) - min(loads.values()) <= SPREAD_UM, loads


def test_detector_tap_carries_the_dummy_load_of_ph7():
    _, core = subckt(NETLIST / "trellis_core.spice", "trellis_core")
    _, refbuf = subckt(NETLIST / "refbuf.spice", "refbuf")
    ph7, = [tokens for tokens in instances(core, "phload") if tokens[1] == "PH7"]
    tied = {"nfet": 0.0, "pfet": 0.0}
    for (drain, gate, source, bulk, model), width in transistors(refbuf):
        if gate == "TAP" and {drain.lower(), source.lower(), bulk.lower()} <= RAILS:
            tied["nfet" if "nfet" in model else "pfet"] += width
    assert (tied["nfet"], tied["pfet"]) == dummy_widths(ph7)
