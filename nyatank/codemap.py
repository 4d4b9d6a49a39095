"""The decode's code map: every control of the bank for a 6-bit code.

CODE = B*8 + x, with B = CODE<5:3> (band) and x = CODE<2:0>. Code 0 is the
lowest frequency (every capacitor in); a bit at 0 switches its capacitance in.

    T_k    = (B >= k)                   k = 1..7   (thermometer)
    BON_k  = not T_k,  BOFF_k = T_k                (band unit k in when T_k = 0)
    LON_j  = not x_j,  LOFF_j = x_j     j = 0..2   (base LSB unit j)
    SON_kj = not (T_k or x_j),  SOFF_kj = not SON_kj   (gain-interval slice)
    VON_k  = BON_k,    VOFF_k = BOFF_k             (varactor unit k tunes when B < k)

This is the same map as spice/decode.spice, written from the equations.
"""

BANDS = range(1, 8)
LSBS = range(0, 3)

#: The decode's port order (spice/decode.spice), inputs, supplies, then the 76 outputs.
PORTS = (
    [f"CODE{i}" for i in range(6)]
    + ["VDD", "VSS"]
    + [f"BON{k}" for k in BANDS]
    + [f"BOFF{k}" for k in BANDS]
    + [f"LON{j}" for j in LSBS]
    + [f"LOFF{j}" for j in LSBS]
    + [f"SON{k}{j}" for k in BANDS for j in LSBS]
    + [f"SOFF{k}{j}" for k in BANDS for j in LSBS]
    + [f"VON{k}" for k in BANDS]
    + [f"VOFF{k}" for k in BANDS]
)

#: The 76 outputs, in port order.
OUTPUTS = PORTS[8:]


def controls(code):
    """All 76 outputs of the decode (name -> 0 or 1) for code 0..63."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise ValueError(f"code must be an int 0..63, got {code!r}")
    if not 0 <= code <= 63:
        raise ValueError(f"code must be 0..63, got {code}")
    band = code >> 3
    x = [(code >> j) & 1 for j in LSBS]
    out = {}
    for k in BANDS:
        t = 1 if band >= k else 0
        out[f"BON{k}"] = 1 - t
        out[f"BOFF{k}"] = t
        out[f"VON{k}"] = 1 - t
        out[f"VOFF{k}"] = t
        for j in LSBS:
            son = 1 if (t == 0 and x[j] == 0) else 0
            out[f"SON{k}{j}"] = son
            out[f"SOFF{k}{j}"] = 1 - son
    for j in LSBS:
        out[f"LON{j}"] = 1 - x[j]
        out[f"LOFF{j}"] = x[j]
    return {name: out[name] for name in OUTPUTS}
