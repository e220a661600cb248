"""Look-ups into the gm/ID and delay tables that tables.py writes."""

import csv
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent / "tables"


def _read(path):
    with path.open() as f:
        rows = [r for r in csv.reader(line for line in f if not line.startswith("#"))]
    names = rows[0]
    data = np.array([[float(x) for x in r] for r in rows[1:]])
    return {name: data[:, k] for k, name in enumerate(names)}


def gmid(device, corner, length, gm_id):
    """Current density (A/um), intrinsic gain, fT and VGS of a device biased at gm/ID."""
    table = _read(TABLES / f"gmid_{device}_{corner}.csv")
    rows = table["l_um"] == length
    if not rows.any():
        raise ValueError(f"no {device} table at L = {length} um")
    ratio = table["gm_id_per_v"][rows]
    order = np.argsort(ratio)
    def at(name):
        return float(np.interp(gm_id, ratio[order], table[name][rows][order]))
    return dict(id_per_um=at("id_per_um_a"), gain=at("gain"), ft=at("ft_hz"), vgs=at("vgs_v"))


def delay(corner, wn, wp, length, fanout):
    """Mean of the rising and falling inverter delay (s) from the delay table."""
    table = _read(TABLES / f"delay_{corner}.csv")
    rows = ((table["wn_um"] == wn) & (table["wp_um"] == wp) & (table["l_um"] == length)
            & (table["fanout"] == fanout))
    if not rows.any():
        raise ValueError(f"no delay entry for wn={wn} wp={wp} l={length} fanout={fanout}")
    return float((table["tphl_s"][rows][0] + table["tplh_s"][rows][0]) / 2)
