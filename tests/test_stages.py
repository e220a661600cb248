import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist"
RAILS = {"vdd", "vss"}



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


def gate_widths_by_type(body, node):
    """(nfet, pfet) gate width in um on node."""
    widths = {"nfet": 0.0, "pfet": 0.0}
    for (_, gate, _, _, model), width in transistors(body):
        if gate == node:
            widths["nfet" if "nfet" in model else "pfet"] += width
    return widths["nfet"], widths["pfet"]


def ckw_load():
    """(nfet, pfet) gate width that the divider puts on the node the core gives its CKW port."""
    _, core = subckt(NETLIST / "trellis_core.spice", "trellis_core")
    div_ports, div_body = subckt(NETLIST / "div.spice", "div")
    xdiv, = instances(core, "div")
    assert dict(zip(div_ports, xdiv[1:]))["CKW"] == "CKW", "the divider's CKW is not the CKW net"
    return gate_widths_by_type(div_body, "CKW")


def devices(body):
    """{name: (gate, model, w, l)} of a subcircuit's transistors."""
    found = {}
    for tokens in body:
        if tokens[0].lower().startswith("x") and len(tokens) > 5 and "fet" in tokens[5].lower():
            v = values(tokens)
            found[tokens[0].lower()] = (tokens[2], tokens[5], float(v["w"]), float(v["l"]))
    return found


def test_every_phase_buffer_drives_the_same_gate_load():
    loads = phase_loads()
    assert all(loads.values()), loads
    assert max(loads.values()) == min(loads.values()), loads


def test_feedback_clock_comes_from_r7s_own_stage():
    _, core = subckt(NETLIST / "trellis_core.spice", "trellis_core")
    xph7, = [tokens for tokens in core if tokens[0].lower() == "xph7"]
    assert xph7[1:4] == ["R7", "PH7", "CKW"] and xph7[-1].lower() == "phbuf_fb"
    ports, body = subckt(NETLIST / "phbuf_fb.spice", "phbuf_fb")
    assert ports[:3] == ["IN", "OUT", "CKW"]


def test_both_phase_buffers_have_the_same_stages():
    _, plain = subckt(NETLIST / "phbuf.spice", "phbuf")
    _, fb = subckt(NETLIST / "phbuf_fb.spice", "phbuf_fb")
    rename = {"AUX": "CKW"}
    stages = {name: (rename.get(gate, gate), *rest) for name, (gate, *rest) in devices(plain).items()
              if gate in ("IN", "MID")}
    assert stages == {name: d for name, d in devices(fb).items()}


def test_the_plain_buffers_second_stage_carries_ckws_load():
    _, plain = subckt(NETLIST / "phbuf.spice", "phbuf")
    assert gate_widths_by_type(plain, "AUX") == ckw_load()


def test_detector_tap_carries_ckws_load_and_a_trim():
    _, refbuf = subckt(NETLIST / "refbuf.spice", "refbuf")
    copy = [tokens for tokens in refbuf if not tokens[0].lower().startswith("xrt")]
    trim = [tokens for tokens in refbuf if tokens[0].lower().startswith("xrt")]
    assert gate_widths_by_type(copy, "TAP") == ckw_load()
    assert all(tokens[2] == "TAP" for tokens in trim) and trim


def test_detector_tap_copies_r7s_buffer_and_ph7s_dummy():
    _, core = subckt(NETLIST / "trellis_core.spice", "trellis_core")
    _, refbuf = subckt(NETLIST / "refbuf.spice", "refbuf")
    _, fb = subckt(NETLIST / "phbuf_fb.spice", "phbuf_fb")
    ph7, = [tokens for tokens in instances(core, "phload") if tokens[1] == "PH7"]
    rename = {"REFT": "IN", "TAP_MID": "MID"}
    tap = sorted((rename.get(gate, gate), model, w, l) for gate, model, w, l in devices(refbuf).values()
                 if gate in ("REFT", "TAP_MID"))
    assert tap == sorted(devices(fb).values())
    assert gate_widths_by_type(refbuf, "TAP_OUT") == dummy_widths(ph7)
