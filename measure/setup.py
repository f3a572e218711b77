"""A bench set-up file (bench/mea_pin.sp, bench/cc_held.sp) with its includes written into it, for the
command benches that generate a deck around it (op_bench.py, model_bench.py, power_split.py).

    inline(root, "bench/mea_pin.sp")                                   both includes inlined
    inline(root, "bench/mea_pin.sp", skip=("spice/hamic_afe.spice",))  the channel left out
    inline(root, "bench/mea_pin.sp", texts={"spice/hamic_afe.spice": t})  the channel as the text t

A set-up file that includes anything else is an error: the generated deck would not hold it.
"""
from pathlib import Path

INCLUDES = ("bench/fixtures.sp", "spice/hamic_afe.spice")


def inline(root, name, skip=(), texts=None):
    root = Path(root)
    texts = texts or {}
    text = (root / name).read_text()
    for inc in INCLUDES:
        body = "" if inc in skip else texts.get(inc) or (root / inc).read_text()
        text = text.replace(f".include {inc}", body)
    if ".include" in text:
        raise ValueError(f"{name} includes a file this bench does not inline")
    return text
