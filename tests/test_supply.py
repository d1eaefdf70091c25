# Supply continuity check tests

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from kiepair.tech import LAYERS
from kiepair.verify.supply import SupplyCheck, SupplyCheckError, check_gds, check_supplies

ROOT = Path(__file__).resolve().parents[1]
CONTACTS = (0.2, 0.6, 1.0, 1.4)


class Sketch:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def box(self, name, x1, y1, x2, y2, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*LAYERS[name])).insert(kdb.DBox(x1, y1, x2, y2))

    def label(self, metal, text, x, y):
        layer = self.layout.layer(*LAYERS[metal + ".label"])
        self.top.shapes(layer).insert(kdb.DText(text, kdb.DTrans(x, y)))

    def strip(self, x, kind="p", mcon=True, cell=None):
        self.box("tap", x, 0, x + 0.34, 2.0, cell)
        implant = "psdm" if kind == "p" else "nsdm"
        self.box(implant, x - 0.125, -0.125, x + 0.465, 2.125, cell)
        if kind == "n":
            self.box("nwell", x - 0.18, -0.18, x + 0.52, 2.18, cell)
        self.box("li1", x + 0.045, 0.1, x + 0.295, 1.9, cell)
        self.box("met1", x + 0.03, 0.1, x + 0.31, 1.9, cell)
        for y in CONTACTS:
            self.box("licon1", x + 0.085, y, x + 0.255, y + 0.17, cell)
            if mcon:
                self.box("mcon", x + 0.085, y, x + 0.255, y + 0.17, cell)

    def check(self, **options):
        return check_supplies(self.layout, "TOP", **options)

    def save(self, directory):
        path = directory / "sketch.gds"
        self.layout.write(str(path))
        return path


def kinds(findings):
    for finding in findings:
        print("  found", finding)
    return [finding.kind for finding in findings]


def strapped(mcon=True):
    sketch = Sketch()
    sketch.strip(0.0)
    sketch.strip(2.6, mcon=mcon)
    sketch.box("met1", 0.0, 1.6, 2.94, 1.9)
    sketch.label("met1", "VSS", 1.5, 1.75)
    return sketch


def met2_strapped(via_low=1.6, skip=None):
    sketch = Sketch()
    for x in (0.0, 2.6):
        sketch.strip(x)
        if x != skip:
            sketch.box("via", x + 0.095, via_low, x + 0.245, via_low + 0.15)
    sketch.box("met2", 0.0, 1.5, 2.94, 1.9)
    sketch.label("met2", "VSS", 1.5, 1.75)
    return sketch


# p-tap strips on one met1 strap
def test_strapped_ptaps_pass():
    print("checking two p-tap strips joined on met1")
    assert kinds(strapped().check()) == []


def test_missing_mcon_leaves_li1_island():
    print("checking a strip without mcon")
    findings = strapped(mcon=False).check()
    assert kinds(findings) == ["ptap"]
    assert findings[0].net == "VSS"
    assert findings[0].box == (2.645, 0.1, 2.895, 1.9)


def test_strips_in_subcells():
    print("checking strips placed as instances")
    sketch = Sketch()
    strip = sketch.layout.create_cell("STRIP")
    sketch.strip(0.0, cell=strip)
    for x in (0.0, 2.6):
        sketch.top.insert(kdb.DCellInstArray(strip.cell_index(), kdb.DTrans(x, 0)))
    sketch.box("met1", 0.0, 1.6, 2.94, 1.9)
    sketch.label("met1", "VSS", 1.5, 1.75)
    assert kinds(sketch.check()) == []

    print("checking a strip cell without mcon")
    strip.shapes(sketch.layout.layer(*LAYERS["mcon"])).clear()
    assert kinds(sketch.check()) == ["ptap", "ptap"]


# met2 strap through vias
def test_met2_strap_pass():
    print("checking two p-tap strips joined on met2")
    assert kinds(met2_strapped().check()) == []


def test_met2_strap_missing_via():
    print("checking a met2 strap with one via removed")
    for skip in (0.0, 2.6):
        findings = met2_strapped(skip=skip).check()
        assert kinds(findings) == ["ptap"]
        assert findings[0].box[0] == pytest.approx(skip + 0.03)


def test_via_overlap_limit():
    print("checking vias that abut the met2 strap")
    assert kinds(met2_strapped(via_low=1.35).check()) == ["ptap", "ptap"]
    print("checking vias that overlap the met2 strap by 1 nm")
    assert kinds(met2_strapped(via_low=1.351).check()) == []


def test_licon_overlap_limit():
    print("checking a licon that abuts a p-tap")
    sketch = strapped()
    sketch.box("li1", 0.4, 0.5, 0.8, 0.8)
    sketch.box("licon1", 0.34, 0.55, 0.51, 0.72)
    assert kinds(sketch.check()) == []

    print("checking a licon that overlaps a p-tap by 1 nm")
    sketch = strapped()
    sketch.box("li1", 0.4, 0.5, 0.8, 0.8)
    sketch.box("licon1", 0.339, 0.55, 0.509, 0.72)
    assert kinds(sketch.check()) == ["ptap"]


# n-taps
def ntap_sketch(label=None):
    sketch = strapped()
    sketch.strip(6.0, kind="n")
    if label:
        sketch.label("met1", label, 6.17, 1.0)
    return sketch


def test_ntap_with_supply_label_passes():
    print("checking an n-tap labelled VDD")
    assert kinds(ntap_sketch("VDD").check()) == []


def test_ntap_without_supply_label():
    print("checking an unlabelled n-tap")
    findings = ntap_sketch().check()
    assert kinds(findings) == ["ntap"]
    assert findings[0].net == "VDD"

    print("checking an n-tap labelled with another name")
    assert kinds(ntap_sketch("VPB").check()) == ["ntap"]

    print("checking an n-tap with no supply named")
    assert kinds(ntap_sketch("VDD").check(supplies=())) == ["ntap"]

    print("checking an n-tap labelled with the second of two supplies")
    assert kinds(ntap_sketch("VDDA").check(supplies=("VDD", "VDDA"))) == []


def test_ptap_in_nwell_is_unclassified():
    print("checking a p-tap inside an nwell")
    sketch = strapped()
    sketch.box("nwell", 2.42, -0.18, 3.12, 2.18)
    assert kinds(sketch.check()) == ["tap-implant"]


# tap contact count
def test_tap_contacts_of_the_sketch():
    print("counting the cuts of two p-tap strips and one n-tap strip")
    sketch = ntap_sketch("VDD")
    check = SupplyCheck(sketch.layout, "TOP")
    assert kinds(check.run()) == []

    # Expect three strips of len(CONTACTS) cuts, the p-strips on one met1 strap
    print(f"  {check.contacts} tap contacts on {check.tap_islands} islands")
    assert (check.contacts, check.tap_islands) == (3 * len(CONTACTS), 2)


def test_tap_contacts_at_the_overlap_limit():
    for shift, extra in ((0.0, 0), (0.001, 1)):
        print(f"counting a licon that overlaps a p-tap by {shift * 1000:g} nm")
        sketch = strapped()
        sketch.box("li1", 0.4, 0.5, 0.8, 0.8)
        sketch.box("licon1", 0.34 - shift, 0.55, 0.51 - shift, 0.72)
        check = SupplyCheck(sketch.layout, "TOP")
        check.run()
        print(f"  {check.contacts} tap contacts")
        assert check.contacts == 2 * len(CONTACTS) + extra


def test_tap_contacts_of_the_dac6_unit(build_folder):
    path = build_folder / "gds" / "dac6_unit.gds"
    print(f"counting the tap contacts of dac6_unit in {path}")
    layout = kdb.Layout()
    layout.read(str(path))
    tap = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*LAYERS["tap"])))
    tap.merge()
    strip = tap.bbox()
    print(f"  tap in {tap.count()} piece from ({strip.left}, {strip.bottom}) to ({strip.right}, {strip.top}) nm")
    assert layout.dbu == 0.001
    assert tap.count() == 1 and (strip.left, strip.bottom, strip.right, strip.top) == (0, 0, 9000, 410)

    # Count the cuts along the 9 um strip. They are 0.17 um wide at a 0.17 um space
    # (0.34 um pitch) with 0.12 um of tap beyond each end cut, so
    # floor((9.00 - 2 x 0.12 + 0.17) / 0.34) = floor(26.26) = 26.
    check = SupplyCheck(layout, "dac6_unit", "VSS", ())
    assert kinds(check.run()) == []
    print(f"  {check.contacts} tap contacts on {check.tap_islands} islands")
    assert (check.contacts, check.tap_islands) == (26, 1)

    # Read the same count from the command line
    result = run_cli(path, "dac6_unit", "--no-supply")
    assert result.returncode == 0
    assert result.stdout.splitlines()[-2] == "26 tap contacts on 1 islands in dac6_unit"


# split and shorted power nets
def test_split_ground():
    print("checking VSS labels on two separate strips")
    sketch = Sketch()
    for x in (0.0, 2.6):
        sketch.strip(x)
        sketch.label("met1", "VSS", x + 0.17, 1.0)
    findings = sketch.check()
    assert kinds(findings) == ["split", "split"]
    assert [finding.box[0] for finding in findings] == [0.03, 2.63]


def test_short_between_ground_and_supply():
    for first, second in (("VSS", "VDD"), ("VDD", "VSS")):
        print(f"checking {first} and {second} labels on one strap")
        sketch = strapped()
        sketch.label("met1", first, 0.5, 1.75)
        sketch.label("met1", second, 2.0, 1.75)
        findings = sketch.check()
        assert kinds(findings) == ["short"]
        assert findings[0].net == "VDD/VSS"


def test_loose_ground_label():
    print("checking a VSS label beside the metal")
    sketch = strapped()
    sketch.label("met1", "VSS", 1.5, 2.5)
    findings = sketch.check()
    assert kinds(findings) == ["loose-label"]
    assert findings[0].box == (1.5, 2.5, 1.5, 2.5)


# unusable input
def test_missing_file(tmp_path):
    print("checking a missing GDS file")
    with pytest.raises(SupplyCheckError, match="no such layout file"):
        check_gds(tmp_path / "absent.gds", "TOP")


def test_garbled_file(tmp_path):
    print("checking a file that is not GDS")
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n")
    with pytest.raises(SupplyCheckError, match="cannot read"):
        check_gds(path, "TOP")


def test_unknown_cell(tmp_path):
    print("checking a cell that is not in the file")
    path = strapped().save(tmp_path)
    assert check_gds(path, "TOP") == []
    with pytest.raises(SupplyCheckError, match="not in the layout"):
        check_gds(path, "OTHER")


def test_no_ground_label():
    print("checking a cell without a VSS label")
    sketch = strapped()
    sketch.top.shapes(sketch.layout.layer(*LAYERS["met1.label"])).clear()
    with pytest.raises(SupplyCheckError, match="no VSS label"):
        sketch.check()

    print("checking a cell whose ground is named GND")
    with pytest.raises(SupplyCheckError, match="no GND label"):
        strapped().check(ground="GND")


def test_taps_without_metal():
    print("checking a cell with taps and no metal")
    sketch = Sketch()
    sketch.box("tap", 0, 0, 0.34, 2.0)
    sketch.box("psdm", -0.125, -0.125, 0.465, 2.125)
    sketch.label("met1", "VSS", 0.17, 1.0)
    with pytest.raises(SupplyCheckError, match="no metal"):
        sketch.check()


def test_ground_named_as_supply():
    print("checking VSS given as ground and supply")
    with pytest.raises(SupplyCheckError, match="both ground and supply"):
        strapped().check(supplies=("VDD", "VSS"))


# command line
def run_cli(*args):
    command = [sys.executable, "-m", "kiepair.verify.supply", *map(str, args)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print("  exit", result.returncode, result.stdout.strip().splitlines()[-1:] or result.stderr)
    return result


def test_command_line(tmp_path):
    print("checking the command line on a clean layout")
    good = strapped().save(tmp_path)
    result = run_cli(good, "TOP")
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "supply check PASS"

    print("checking the command line on a broken layout")
    broken = tmp_path / "broken"
    broken.mkdir()
    bad = strapped(mcon=False).save(broken)
    result = run_cli(bad, "TOP", "--ground", "VSS", "--supply", "VDD")
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "supply check FAIL (1 findings)"

    print("checking the command line on a missing cell")
    result = run_cli(good, "OTHER")
    assert result.returncode == 2
    assert "not in the layout" in result.stderr
