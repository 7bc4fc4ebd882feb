"""Device-voltage vector tests."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stress  # noqa: E402

DEVICE = re.compile(r"(?i)^x\S*\s.*\s(npn13G2|sg13_[lh]v_[np]mos)(\s|$)")


def test_every_device_is_found():
    """Every HBT and MOS line of every leaf, whatever its comment style, gives a device."""
    expected = {}
    for path in sorted((ROOT / "spice").glob("*.spice")):
        subckt = None
        for line in path.read_text().split("\n"):
            words = line.split()
            if words and words[0].lower() == ".subckt":
                subckt = words[1].lower()
            elif subckt and DEVICE.match(line.strip()):
                expected.setdefault(subckt, set()).add(words[0].lower())
    found = {name: {device for device, _, model in circuit["devices"]
                    if model == "npn13g2" or model.startswith(("sg13_lv_", "sg13_hv_"))}
             for name, circuit in stress.subcircuits().items()}
    for name, devices in expected.items():
        print(f"{name}: {len(devices)} devices")
        seen = found.get(name, set())
        assert seen == devices, f"{name}: {sorted(devices - seen)} missed"


def test_comments_do_not_become_nodes(tmp_path):
    """A trailing '$ ...' or '; ...' comment is not read as nodes or a model."""
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b vee\n"
                       "xq1 a b e vee npn13G2 Nx=1 $ 2 mA, at peak fT\n"
                       "xq2 a b e vee npn13G2 Nx=1 ; 2 mA, at peak fT\n"
                       ".ends cell\n")
    lines = list(stress.cards(netlist))
    print(lines)
    assert lines[1:3] == ["xq1 a b e vee npn13G2 Nx=1", "xq2 a b e vee npn13G2 Nx=1"]


def test_nested_blocks_are_walked(tmp_path):
    """A device inside a block that another block instantiates gets its hierarchical nodes."""
    (tmp_path / "inner.spice").write_text(".subckt inner a b vee\n"
                                          "xm1 n a n n sg13_lv_pmos w=1u l=0.13u\n"
                                          ".ends inner\n")
    (tmp_path / "outer.spice").write_text(".subckt outer x y vee\n"
                                          "xq1 y x e vee npn13G2 Nx=1\n"
                                          "xe1 e x vee inner\n"
                                          ".ends outer\n")
    top = tmp_path / "top.spice"
    top.write_text("xtop in out 0 outer\n")
    terms, saved = stress.device_terms(top, tmp_path)
    print(terms)
    assert ("vce_all", "v(out) - v(xtop.e)") in terms
    assert ("vox_all", "abs(v(xtop.e) - v(xtop.xe1.n))") in terms
    assert "xtop.xe1.n" in saved
