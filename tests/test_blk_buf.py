"""The buffer bench's replica devices are the buffer's own (benches/blk_buf.sp).

blk_buf reads the operating points of the buffer's bottom sink, cascode and follower from
replicas biased at the extracted nodes' voltages (the drawn buffer's devices carry the
extraction's names, which no @ probe reaches). A replica that drifts from spice/kp_buf.spice
would print another device's VDSAT: each replica's w, l and ng must equal its device's.
"""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZE = re.compile(r"\bw=(\S+)\s+l=(\S+)\s+ng=(\S+)")


def device(path, name):
    """(w, l, ng) of the instance line starting with name."""
    for line in open(os.path.join(ROOT, path)):
        if line.split()[:1] == [name]:
            found = SIZE.search(line)
            assert found, f"{path}: {name} has no w= l= ng="
            return found.groups()
    raise AssertionError(f"{path}: no instance {name}")


def test_replicas_match_the_buffer():
    """The bottom sink whole, the cascode and the follower one finger each (the schematic
    writes them finger by finger, as drawn; every finger alike)."""
    for replica, original in (("xrbot", "XMBP"), ("xrcas", "XMCP00"), ("xrfol", "XMFP00")):
        assert device("benches/blk_buf.sp", replica) == device("spice/kp_buf.spice", original), replica


def test_fingers_alike():
    """Every follower and cascode finger has the size of the one the replicas copy, and the
    gm that blk_buf prints counts twelve follower fingers a side."""
    text = open(os.path.join(ROOT, "spice/kp_buf.spice")).read()
    for stem, first, count in (("XMFP", "XMFP00", 12), ("XMFN", "XMFP00", 12), ("XMCP", "XMCP00", 30),
                               ("XMCN", "XMCP00", 30)):
        names = re.findall(rf"^({stem}\d+)\s", text, re.M)
        assert len(names) == count, (stem, len(names))
        for name in names:
            assert device("spice/kp_buf.spice", name) == device("spice/kp_buf.spice", first), name
    assert "let gm_gmb_ms = 12 * " in open(os.path.join(ROOT, "benches/blk_buf.sp")).read()
