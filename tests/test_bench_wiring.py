"""The macro's wiring lives in cells/durmast_tia.spice alone; benches reach its loops through ports."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = {"core", "tia", "pd_dummy", "postamp", "bias", "startup", "ocl", "coil"}


def instantiated(path):
    names = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        names.append(positional[-1])
    return names


def test_no_bench_rebuilds_the_macro():
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        assert not BLOCKS & set(instantiated(deck)), deck.name


def test_loop_benches_open_the_macro():
    for name in ("loop.sp", "cmloop.sp", "olloop.sp"):
        assert "durmast_tia_open" in instantiated(ROOT / "benches" / name)


def test_macro_closes_every_loop():
    text = (ROOT / "cells" / "durmast_tia.spice").read_text()
    top = text.split(".ends durmast_tia")[0]
    line = next(line for line in top.splitlines() if line.startswith("xopen"))
    ports = line.split()[1:-1]
    assert len(ports) == 18
    iin, iin_fb, rin, rin_fb, trim_gate, vtrim, ocp_gate, ocp, ocn_gate, ocn, sp, sn, outp, outn = ports[:14]
    assert (iin, rin, trim_gate, ocp_gate, ocn_gate) == (iin_fb, rin_fb, vtrim, ocp, ocn)
    assert (sp, sn) == (outp, outn)
    assert ocp != ocn


def test_open_macro_ports_match_its_instances():
    text = (ROOT / "cells" / "durmast_tia.spice").read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt durmast_tia_open"))
    ports = header.split()[2:]
    assert ports[6:12] == ["ocp_gate", "ocp", "ocn_gate", "ocn", "sp", "sn"]
    for name in ("loop.sp", "cmloop.sp"):
        line = next(line for line in (ROOT / "benches" / name).read_text().splitlines()
                    if line.startswith("xopen"))
        assert len(line.split()) - 2 == len(ports), name
