import re
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
TILES = ("line_detector", "n21_k5")

# the routing layers of the sky130_fd_sc_hd technology LEF
ROUTING = ("li1", "met1", "met2", "met3", "met4", "met5")
MAG_LAYERS = {"locali": "li1", "metal1": "met1", "metal2": "met2", "metal3": "met3", "metal4": "met4",
              "metal5": "met5"}

# the rule script keeps the tile's own metal this far from a photo region, in nm
PHOTO_MARGIN = 1000


class FormatError(Exception):
    pass


@dataclass
class Pin:
    direction: str = ""
    use: str = ""
    rects: dict = field(default_factory=dict)


@dataclass
class Macro:
    name: str
    origin: tuple = None
    size: tuple = None
    pins: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)


def nm(word, where):
    if not re.fullmatch(r"-?[0-9]+(\.[0-9]+)?", word):
        raise FormatError(f"{where}: {word!r} is not a number")
    return round(float(word) * 1000)


def read_lef(path):
    """The one macro of a LEF file as Magic writes it, in nm; anything else in the file is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FormatError(f"cannot read {path}: {error.strerror}") from None

    macro, pin, rects, context, ended = None, None, None, "library", False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path.name}:{number}"
        words = line.split()
        if not words:
            continue
        if ended:
            raise FormatError(f"{where}: text after END LIBRARY")
        keyword = words[0]
        if keyword != "END" and words[-1] != ";" and keyword not in ("MACRO", "PIN", "PORT", "OBS"):
            raise FormatError(f"{where}: statement without ';': {line.strip()!r}")
        args = words[1:-1] if words[-1] == ";" else words[1:]

        if context == "library":
            if keyword in ("VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS"):
                continue
            if keyword == "MACRO" and len(args) == 1 and macro is None:
                macro, context = Macro(args[0]), "macro"
                continue
            if words == ["END", "LIBRARY"] and macro is not None:
                ended = True
                continue
        elif context == "macro":
            if keyword in ("CLASS", "FOREIGN", "SYMMETRY", "SITE"):
                continue
            if keyword == "ORIGIN" and len(args) == 2:
                macro.origin = tuple(nm(word, where) for word in args)
                continue
            if keyword == "SIZE" and len(args) == 3 and args[1] == "BY":
                macro.size = (nm(args[0], where), nm(args[2], where))
                continue
            if keyword == "PIN" and len(args) == 1 and args[0] not in macro.pins:
                pin = macro.pins[args[0]] = Pin()
                context = "pin"
                continue
            if keyword == "OBS" and not args:
                rects, context = macro.obstructions, "layers"
                continue
            if words == ["END", macro.name]:
                context = "library"
                continue
        elif context == "pin":
            if keyword == "DIRECTION" and len(args) == 1:
                pin.direction = args[0]
                continue
            if keyword == "USE" and len(args) == 1:
                pin.use = args[0]
                continue
            if keyword in ("SHAPE", "ANTENNAGATEAREA", "ANTENNADIFFAREA"):
                continue
            if keyword == "PORT" and not args:
                rects, context = pin.rects, "layers"
                continue
            if keyword == "END" and len(args) == 1 and args[0] in macro.pins and macro.pins[args[0]] is pin:
                context = "macro"
                continue
        elif context == "layers":
            if keyword == "LAYER" and len(args) == 1:
                layer = rects.setdefault(args[0], [])
                continue
            if keyword == "RECT" and len(args) == 4 and rects:
                x1, y1, x2, y2 = (nm(word, where) for word in args)
                if x1 >= x2 or y1 >= y2:
                    raise FormatError(f"{where}: empty rect {line.strip()!r}")
                layer.append((x1, y1, x2, y2))
                continue
            if words == ["END"]:
                context = "pin" if rects is not macro.obstructions else "macro"
                continue
        raise FormatError(f"{where}: cannot read {line.strip()!r}")

    if not ended:
        raise FormatError(f"{path} ends before END LIBRARY")
    return macro


@dataclass
class Cell:
    unit: int
    paint: dict = field(default_factory=dict)
    uses: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    bbox: tuple = None


def integers(words, count, where):
    if len(words) != count or not all(re.fullmatch(r"-?[0-9]+", word) for word in words):
        raise FormatError(f"{where}: cannot read {' '.join(words)!r}")
    return tuple(int(word) for word in words)


def read_mag(path):
    """Paint, uses, port labels and FIXED_BBOX of a Magic cell, in nm."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FormatError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].strip() != "magic":
        raise FormatError(f"{path} is not a Magic layout")

    # magic leaves out magscale when every coordinate is even and then writes 10 nm units
    unit = 10
    section, label = None, None
    raw = Cell(unit)
    for number, line in enumerate(lines[1:], 2):
        where = f"{path.name}:{number}"
        words = line.split()
        if not words:
            continue
        if words[0] == "<<":
            section = words[1] if len(words) == 3 else None
            if section == "end":
                break
            continue
        if words[0] == "magscale" and section is None:
            scale = integers(words[1:], 2, where)
            if scale[0] <= 0 or scale[1] <= 0:
                raise FormatError(f"{where}: cannot read {line.strip()!r}")
            unit = 10 * scale[0] // scale[1]
        elif words[0] == "use":
            if len(words) < 3:
                raise FormatError(f"{where}: cannot read {line.strip()!r}")
            raw.uses.append({"cell": words[1], "name": words[2]})
            section = "use"
        elif section == "use" and words[0] == "transform":
            raw.uses[-1]["transform"] = integers(words[1:], 6, where)
        elif section == "labels" and words[0] == "flabel":
            start = 3 if words[2] == "s" else 2
            label = (words[1], integers(words[start:start + 4], 4, where), words[-1])
        elif section == "labels" and words[0] == "port":
            if label is None:
                raise FormatError(f"{where}: port without a label")
            raw.ports.append(label)
        elif section == "properties" and words[:2] == ["string", "FIXED_BBOX"]:
            raw.bbox = integers(words[2:], 4, where)
        elif section not in (None, "use", "labels", "properties") and words[0] == "rect":
            raw.paint.setdefault(section, []).append(integers(words[1:], 4, where))
    else:
        raise FormatError(f"{path} ends before << end >>")

    def scaled(values):
        return tuple(value * unit for value in values)

    cell = Cell(unit, bbox=scaled(raw.bbox) if raw.bbox else None)
    cell.paint = {layer: [scaled(rect) for rect in rects] for layer, rects in raw.paint.items()}
    for use in raw.uses:
        if "transform" not in use:
            raise FormatError(f"{path}: use {use['name']} has no transform")
        a, b, c, d, e, f = use["transform"]
        cell.uses.append({**use, "transform": (a, b, c * unit, d, e, f * unit)})
    cell.ports = [(layer, scaled(rect), text) for layer, rect, text in raw.ports]
    return cell


def placed(transform, rect):
    a, b, c, d, e, f = transform
    x1, y1, x2, y2 = rect
    xs = (a * x1 + b * y1 + c, a * x2 + b * y2 + c)
    ys = (d * x1 + e * y1 + f, d * x2 + e * y2 + f)
    return (min(xs), min(ys), max(xs), max(ys))


def grown(rect, margin):
    x1, y1, x2, y2 = rect
    return (x1 - margin, y1 - margin, x2 + margin, y2 + margin)


def overlap(first, second):
    return min(first[2], second[2]) > max(first[0], second[0]) and min(first[3], second[3]) > max(first[1], second[1])


def uncovered(region, rects):
    """The first part of a region that no rect covers, or None."""
    x1, y1, x2, y2 = region
    inside = [rect for rect in rects if overlap(rect, region)]
    xs = sorted({x1, x2} | {min(max(rect[i], x1), x2) for rect in inside for i in (0, 2)})
    for left, right in zip(xs, xs[1:]):
        spans = sorted((rect[1], rect[3]) for rect in inside if rect[0] <= left and rect[2] >= right)
        reach = y1
        for bottom, top in spans:
            if bottom > reach:
                break
            reach = max(reach, top)
        if reach < y2:
            gap_top = next((bottom for bottom, top in spans if bottom > reach), y2)
            return (left, reach, right, min(gap_top, y2))
    return None


@dataclass
class Tile:
    name: str
    cell: Cell
    photo: list
    analog: list


def read_tile(name, build=ROOT / "build"):
    """The built tile's layout: its photo regions and the leaf boxes of its mirror and WTA rows."""
    folder = build / "tile" / name
    cell = read_mag(folder / f"{name}.mag")
    leaves = {}
    photo, analog = [], []
    for use in cell.uses:
        kind = use["cell"]
        if kind not in ("photodiode", "input_mirror", "wta_element"):
            continue
        if kind not in leaves:
            leaves[kind] = read_mag(folder / f"{kind}.mag")
        leaf = leaves[kind]
        if kind == "photodiode":
            rects = leaf.paint.get("photodiode", [])
            if not rects:
                raise FormatError(f"{kind}.mag has no photodiode paint")
            photo += [(use["name"], placed(use["transform"], rect)) for rect in rects]
        else:
            if leaf.bbox is None:
                raise FormatError(f"{kind}.mag has no FIXED_BBOX")
            analog.append((use["name"], placed(use["transform"], leaf.bbox)))
    return Tile(name, cell, photo, analog)


def um(rect):
    return "(" + ", ".join(f"{value / 1000:.3f}" for value in rect) + ") um"


def origin_faults(macro, tile):
    faults = []
    if macro.origin != (0, 0):
        faults.append(f"ORIGIN is {macro.origin}, not (0, 0)")
    bbox = tile.cell.bbox
    if bbox is None:
        return faults + [f"{tile.name}.mag has no FIXED_BBOX"]
    if bbox[:2] != (0, 0):
        faults.append(f"the layout's FIXED_BBOX starts at {um(bbox[:2])}, not at (0, 0)")
    if macro.size != (bbox[2] - bbox[0], bbox[3] - bbox[1]):
        faults.append(f"SIZE {macro.size} differs from the layout's FIXED_BBOX {bbox}")

    # each pin's drawn rect must appear in the LEF at the same place, so the LEF and the GDS share one frame
    for layer, rect, text in tile.cell.ports:
        pin = macro.pins.get(text)
        lef_layer = MAG_LAYERS.get(layer)
        if pin is None or uncovered(rect, pin.rects.get(lef_layer, [])) is not None:
            faults.append(f"pin {text} drawn at {um(rect)} on {layer} is not at that place in the LEF")
    return faults


def blockage_faults(macro, tile):
    faults = []
    if not tile.photo:
        faults.append(f"{tile.name} has no photo region")
    if not tile.analog:
        faults.append(f"{tile.name} has no mirror or WTA row")
    regions = [(f"photo region of {name} and {PHOTO_MARGIN / 1000:g} um around it", grown(rect, PHOTO_MARGIN))
               for name, rect in tile.photo]
    regions += [(name, rect) for name, rect in tile.analog]
    for layer in ROUTING:
        rects = macro.obstructions.get(layer, [])
        for what, region in regions:
            gap = uncovered(region, rects)
            if gap is not None:
                faults.append(f"{layer}: {what} is open over {um(gap)}")
    return faults


def direction_of(name):
    if re.fullmatch(r"(bit|out)(0|[1-9][0-9]*)", name):
        return ("OUTPUT", "SIGNAL")
    if name in ("ibias", "vr"):
        return ("INPUT", "SIGNAL")
    if name in ("VDD", "VDDD"):
        return ("INOUT", "POWER")
    if name in ("VSS", "VSSD"):
        return ("INOUT", "GROUND")
    return None


def pin_faults(macro, tile):
    faults = []
    pixels = len(tile.photo) - 2
    wanted = {f"{kind}{i}" for kind in ("bit", "out") for i in range(pixels)} | {"ibias", "vr", "VDD", "VSS",
                                                                               "VDDD", "VSSD"}
    if set(macro.pins) != wanted:
        faults.append(f"pins {sorted(set(macro.pins) ^ wanted)} are missing or unknown")
    for name, pin in macro.pins.items():
        expected = direction_of(name)
        if expected is None:
            continue
        if (pin.direction, pin.use) != expected:
            faults.append(f"pin {name} is {pin.direction} {pin.use}, not {' '.join(expected)}")

    # the drawn pin stays clear of obstructions on its layer, and a via can land on part of it
    for layer, rect, text in tile.cell.ports:
        lef_layer = MAG_LAYERS.get(layer)
        if lef_layer not in ROUTING[:-1]:
            faults.append(f"pin {text} is on {layer}, not on a routing layer below metal5")
            continue
        above = ROUTING[ROUTING.index(lef_layer) + 1]
        if any(overlap(rect, blocked) for blocked in macro.obstructions.get(lef_layer, [])):
            faults.append(f"pin {text} at {um(rect)} lies under an obstruction on {lef_layer}")
        if uncovered(rect, macro.obstructions.get(above, [])) is None:
            faults.append(f"pin {text} at {um(rect)} is covered on {above}")
    return faults


# the built tiles

@pytest.fixture(scope="module", params=TILES)
def built(request):
    name = request.param
    return read_lef(ROOT / "build" / "lef" / f"{name}.lef"), read_tile(name)


def test_origin(built):
    assert origin_faults(*built) == []


def test_blockages(built):
    macro, tile = built
    pixels = len(tile.photo) - 2
    assert pixels >= 2 and len(tile.analog) == 2 * (pixels + 2)
    assert blockage_faults(macro, tile) == []


def test_pins(built):
    assert pin_faults(*built) == []


# the reader and the checks on small cases

HEADER = "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\nMACRO t\n  CLASS BLOCK ;\n"


def lef(tmp_path, origin="0.000 0.000", size="20.000 BY 20.000", pins="", obs="", tail="END t\nEND LIBRARY\n"):
    path = tmp_path / "t.lef"
    path.write_text(f"{HEADER}  ORIGIN {origin} ;\n  SIZE {size} ;\n{pins}{obs}{tail}")
    return path


def pin_text(name, direction, use="SIGNAL", layer="met1", rect="1.000 1.000 2.000 2.000"):
    return (f"  PIN {name}\n    DIRECTION {direction} ;\n    USE {use} ;\n    PORT\n      LAYER {layer} ;\n"
            f"        RECT {rect} ;\n    END\n  END {name}\n")


def obs_text(rects):
    body = "".join(f"      LAYER {layer} ;\n        RECT {rect} ;\n" for layer, rect in rects)
    return f"  OBS\n{body}  END\n"


def small_tile(photo=(5000, 5000, 8000, 8000), ports=(("metal1", (1000, 1000, 2000, 2000), "bit0"),)):
    cell = Cell(5, bbox=(0, 0, 20000, 20000), ports=list(ports))
    return Tile("t", cell, [("pixel0_photodiode", photo)], [("pixel0_wta_element", (10000, 0, 12000, 3000))])


def test_reads_a_macro(tmp_path):
    macro = read_lef(lef(tmp_path, pins=pin_text("bit0", "OUTPUT"), obs=obs_text([("met3", "0.000 0.000 4.000 4.005")])))
    assert macro.origin == (0, 0) and macro.size == (20000, 20000)
    assert macro.pins["bit0"].direction == "OUTPUT" and macro.pins["bit0"].rects == {"met1": [(1000, 1000, 2000, 2000)]}
    assert macro.obstructions == {"met3": [(0, 0, 4000, 4005)]}


@pytest.mark.parametrize("change", [
    {"tail": "END t\n"},
    {"tail": ""},
    {"size": "20.000 20.000"},
    {"origin": "0.000 zero"},
    {"pins": pin_text("bit0", "OUTPUT", rect="1.000 1.000 2.000")},
    {"pins": pin_text("bit0", "OUTPUT", rect="2.000 1.000 1.000 2.000")},
    {"pins": pin_text("bit0", "OUTPUT").replace("    USE SIGNAL ;\n", "    USE SIGNAL\n")},
    {"pins": pin_text("bit0", "OUTPUT").replace("  END bit0\n", "  END bit1\n")},
    {"obs": obs_text([("met1", "0.000 0.000 1.000 1.000")]).replace("LAYER met1 ;\n", "")},
    {"obs": "  OBS\n      POLYGON 0 0 1 1 ;\n  END\n"},
])
def test_garbled_lef_is_refused(tmp_path, change):
    with pytest.raises(FormatError):
        read_lef(lef(tmp_path, **change))


def test_missing_lef_is_refused(tmp_path):
    with pytest.raises(FormatError):
        read_lef(tmp_path / "absent.lef")


def test_missing_layout_is_refused(tmp_path):
    with pytest.raises(FormatError):
        read_tile("absent", build=tmp_path)


def test_garbled_layout_is_refused(tmp_path):
    path = tmp_path / "t.mag"
    path.write_text("magic\ntech sky130A\nmagscale 1 2\n<< photodiode >>\nrect 0 0 10\n<< end >>\n")
    with pytest.raises(FormatError):
        read_mag(path)
    path.write_text("magic\ntech sky130A\n<< photodiode >>\nrect 0 0 10 10\n")
    with pytest.raises(FormatError):
        read_mag(path)


def test_uncovered():
    region = (0, 0, 100, 100)
    assert uncovered(region, [(0, 0, 60, 100), (60, 0, 100, 100)]) is None
    assert uncovered(region, [(0, 0, 100, 50), (0, 50, 100, 100)]) is None
    assert uncovered(region, [(0, 0, 60, 100), (65, 0, 100, 100)]) == (60, 0, 65, 100)
    assert uncovered(region, [(0, 0, 100, 50), (0, 55, 100, 100)]) == (0, 50, 100, 55)
    assert uncovered(region, [(-5, -5, 105, 99)]) == (0, 99, 100, 100)
    assert uncovered(region, [(0, 1, 100, 100)]) == (0, 0, 100, 1)
    assert uncovered(region, [(1, 0, 100, 100)]) == (0, 0, 1, 100)
    assert uncovered(region, []) == region


def test_origin_just_off(tmp_path):
    tile = small_tile()
    pins = pin_text("bit0", "OUTPUT")
    assert origin_faults(read_lef(lef(tmp_path, pins=pins)), tile) == []
    assert len(origin_faults(read_lef(lef(tmp_path, origin="0.005 0.000", pins=pins)), tile)) == 1
    assert len(origin_faults(read_lef(lef(tmp_path, origin="2.300 2.300", pins=pins)), tile)) == 1
    assert len(origin_faults(read_lef(lef(tmp_path, size="20.000 BY 20.005", pins=pins)), tile)) == 1
    shifted = pin_text("bit0", "OUTPUT", rect="1.005 1.000 2.005 2.000")
    assert len(origin_faults(read_lef(lef(tmp_path, pins=shifted)), tile)) == 1


def covering(photo_gap=0, layer_left_out=None):
    """Obstructions over the small tile's photo region and its margin and over its WTA element."""
    rects = []
    for layer in ROUTING:
        if layer == layer_left_out:
            continue
        rects.append((layer, f"4.000 4.000 {9.000 - photo_gap / 1000:.3f} 9.000"))
        rects.append((layer, "10.000 0.000 12.000 3.000"))
    return obs_text(rects)


def test_blockage_just_short(tmp_path):
    tile = small_tile()
    assert blockage_faults(read_lef(lef(tmp_path, obs=covering())), tile) == []
    faults = blockage_faults(read_lef(lef(tmp_path, obs=covering(photo_gap=5))), tile)
    assert len(faults) == len(ROUTING) and all("photo region" in fault for fault in faults)
    faults = blockage_faults(read_lef(lef(tmp_path, obs=covering(layer_left_out="met4"))), tile)
    assert len(faults) == 2 and all(fault.startswith("met4:") for fault in faults)


def test_directions(tmp_path):
    tile = small_tile(ports=())
    pins = {"bit0": "OUTPUT", "out0": "OUTPUT", "ibias": "INPUT", "vr": "INPUT"}
    supplies = {"VDD": "POWER", "VDDD": "POWER", "VSS": "GROUND", "VSSD": "GROUND"}
    tile.photo = [("dummy0", (0, 0, 1, 1)), ("pixel0", (0, 0, 1, 1)), ("dummy1", (0, 0, 1, 1))]

    def text(directions, uses=supplies):
        return "".join(pin_text(name, direction) for name, direction in directions.items()) + "".join(
            pin_text(name, "INOUT", use) for name, use in uses.items())

    assert pin_faults(read_lef(lef(tmp_path, pins=text(pins))), tile) == []
    for name, wrong in (("bit0", "INOUT"), ("out0", "INPUT"), ("ibias", "INOUT"), ("vr", "OUTPUT")):
        faults = pin_faults(read_lef(lef(tmp_path, pins=text({**pins, name: wrong}))), tile)
        assert len(faults) == 1 and f"pin {name} " in faults[0]
    faults = pin_faults(read_lef(lef(tmp_path, pins=text(pins, {**supplies, "VDD": "SIGNAL"}))), tile)
    assert len(faults) == 1 and "pin VDD " in faults[0]
    del pins["vr"]
    assert len(pin_faults(read_lef(lef(tmp_path, pins=text(pins))), tile)) == 1


def test_pin_under_obstruction(tmp_path):
    tile = small_tile(ports=(("metal1", (1000, 1000, 2000, 2000), "bit0"),))
    tile.photo = [("dummy0", (0, 0, 1, 1)), ("pixel0", (0, 0, 1, 1)), ("dummy1", (0, 0, 1, 1))]
    pins = "".join(pin_text(name, direction) for name, direction in
                   (("bit0", "OUTPUT"), ("out0", "OUTPUT"), ("ibias", "INPUT"), ("vr", "INPUT")))
    pins += "".join(pin_text(name, "INOUT", use) for name, use in
                    (("VDD", "POWER"), ("VDDD", "POWER"), ("VSS", "GROUND"), ("VSSD", "GROUND")))

    def faults(rects):
        return pin_faults(read_lef(lef(tmp_path, pins=pins, obs=obs_text(rects))), tile)

    assert faults([("met1", "2.000 0.000 3.000 3.000"), ("met2", "1.000 1.000 1.995 2.000")]) == []
    assert len(faults([("met1", "1.995 0.000 3.000 3.000")])) == 1
    assert len(faults([("met2", "1.000 1.000 2.000 2.000")])) == 1


def carried_rail_faults(macro, name, build=ROOT / "build"):
    """The band of the mirror row's vbn and vcasc rails, gap included, lies under metal2 obstructions where the
    tiler carries the rails over the periphery column left of the array."""
    folder = build / "tile" / name
    cell = read_mag(folder / f"{name}.mag")
    uses = [use for use in cell.uses if use["name"] == "dummy0_input_mirror"]
    if len(uses) != 1:
        return [f"{name} holds {len(uses)} dummy0_input_mirror cells, expected 1"]
    mirror = read_mag(folder / "input_mirror.mag")
    rails = []
    for net in ("vbn", "vcasc"):
        rects = [rect for layer, rect, text in mirror.ports if text == net and layer == "metal2"]
        if len(rects) != 1:
            return [f"input_mirror has {len(rects)} metal2 {net} pins, expected 1"]
        rails.append(placed(uses[0]["transform"], rects[0]))
    x1 = min(rail[0] for rail in rails)
    x2 = max(rail[2] for rail in rails)
    region = (x1 - (x2 - x1), min(rail[1] for rail in rails), x1, max(rail[3] for rail in rails))
    gap = uncovered(region, macro.obstructions.get("met2", []))
    return [] if gap is None else [f"met2: the band of the carried vbn and vcasc rails is open over {um(gap)}"]


def test_carried_rails_blocked(built):
    macro, tile = built
    assert carried_rail_faults(macro, tile.name) == []
