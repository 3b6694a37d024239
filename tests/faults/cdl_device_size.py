"""Deliberate test bug: one device's W or L moved by `step` um on a CDL copy, so the schematic's size differs from the layout's (beyond the kit LVS's tolerance when |step| is one 0.001 um step of the CDL).

patch(text, cell, device, param, step): in `.SUBCKT <cell>` the card of `device` (its CDL name,
e.g. MNA0) gets w= (param "W") or l= (param "L") plus step (um, negative moves down), written
with up to 12 significant digits (so a step far below the CDL's 0.001 um resolution, used for
the must-pass case inside the tolerance, survives the writing). The kit LVS must fail on a
one-step move and name the device with both sizes (lvsdb.rb, romux.layout.lvs_mismatch).
"""
import re


def _um(value: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)(u?)", value)
    if not m:
        raise ValueError(f"cdl_device_size: cannot read the size {value!r}")
    return float(m.group(1)) * (1.0 if m.group(2) else 1e6)


def patch(text: str, cell: str, device: str, param: str, step: float) -> str:
    key = {"W": "w", "L": "l"}.get(param.upper())
    if key is None:
        raise ValueError(f"cdl_device_size: param {param!r} is neither W nor L")
    body = re.search(rf"(?ims)^\.SUBCKT[ \t]+{re.escape(cell)}\b.*?^\.ENDS", text)
    if not body:
        raise ValueError(f"cdl_device_size: no .SUBCKT {cell}")
    card = re.search(rf"(?im)^{re.escape(device)}[ \t][^\n]*?\b{key}=(\S+)", body.group(0))
    if not card:
        raise ValueError(f"cdl_device_size: no device {device} with {key}= in {cell}")
    new = round(_um(card.group(1)) + float(step), 12)
    if new <= 0:
        raise ValueError(f"cdl_device_size: {device} {param} would be {new} um")
    a = body.start() + card.start(1)
    return text[:a] + f"{new:.12g}u" + text[body.start() + card.end(1):]
