# ----------------------------------------------------------------------
# test_template.py  Template constants against the kit's technology LEF
# ----------------------------------------------------------------------
import importlib.util
import json
import os
import shutil
import subprocess
import sys
import types

import pytest

from conftest import REPOSITORY_ROOT

TECH_LEF     = ("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
DBU          = 1000
CELL_TRACKS  = 30
VIA1_SIZE    = 190


class TechLefError(Exception):
    pass


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def template():
    return load(REPOSITORY_ROOT / "tech" / "template.py", "dais_template")


# ----------------------------------------------------------------------
# Technology LEF reader
# ----------------------------------------------------------------------
BLOCKS       = {"UNITS": None, "PROPERTYDEFINITIONS": None, "SPACING": None,
                "VIA": 1, "VIARULE": 1, "SITE": 1, "MACRO": 1, "NONDEFAULTRULE": 1}


def read_layers(path):
    """{layer: {keyword: words}} of the first statement of each keyword in every LAYER."""
    if not path.is_file():
        raise TechLefError(f"technology LEF {path} is missing")
    lines = (line.split("#", 1)[0] for line in path.read_text().splitlines())
    tokens = " ".join(lines).replace(";", " ; ").split()

    def block_end(at, name):
        for i in range(at, len(tokens) - 1):
            if tokens[i].upper() == "END" and tokens[i + 1] == name:
                return i + 2
        raise TechLefError(f"{path}: {tokens[at - 1]} {name} has no END")

    layers, i = {}, 0
    while i < len(tokens):
        word = tokens[i].upper()
        if word == "END" and i + 1 < len(tokens) and tokens[i + 1].upper() == "LIBRARY":
            break
        if word == "LAYER":
            if i + 1 >= len(tokens):
                raise TechLefError(f"{path}: LAYER without a name")
            name, layer, statement = tokens[i + 1], {}, []
            i += 2
            while True:
                if i >= len(tokens):
                    raise TechLefError(f"{path}: LAYER {name} has no END")
                if not statement and tokens[i].upper() == "END":
                    closing = tokens[i + 1] if i + 1 < len(tokens) else ""
                    if closing != name:
                        raise TechLefError(f"{path}: LAYER {name} ends with 'END {closing}'")
                    i += 2
                    break
                if tokens[i] == ";":
                    if statement:
                        layer.setdefault(statement[0].upper(), statement[1:])
                    statement = []
                else:
                    statement.append(tokens[i])
                i += 1
            layers[name] = layer
        elif word in BLOCKS:
            name = tokens[i + BLOCKS[word]] if BLOCKS[word] else tokens[i]
            i = block_end(i + 1, name)
        else:
            while i < len(tokens) and tokens[i] != ";":
                i += 1
            i += 1
    return layers


def layer_value(layers, layer, keyword):
    if layer not in layers:
        raise TechLefError(f"the technology LEF has no LAYER {layer}")
    words = layers[layer].get(keyword)
    if words is None:
        raise TechLefError(f"LAYER {layer} has no {keyword}")
    if len(words) != 1:
        raise TechLefError(f"{keyword} of LAYER {layer} is '{' '.join(words)}', not one number")
    try:
        return round(float(words[0]) * DBU)
    except ValueError:
        raise TechLefError(f"{keyword} of LAYER {layer} is '{words[0]}', not a number") from None


# ----------------------------------------------------------------------
# Template rules
# ----------------------------------------------------------------------
def template_faults(constants, layers):
    def grid(value):
        return round(value * DBU)

    metal1_pitch = layer_value(layers, "Metal1", "PITCH")
    metal2_pitch = layer_value(layers, "Metal2", "PITCH")
    metal1_width = layer_value(layers, "Metal1", "WIDTH")
    metal2_width = layer_value(layers, "Metal2", "WIDTH")

    faults = []
    if grid(constants.METAL1_PITCH) != metal1_pitch:
        faults.append(f"METAL1_PITCH {constants.METAL1_PITCH} differs from the kit's "
                      f"{metal1_pitch / DBU}")
    if grid(constants.METAL2_PITCH) != metal2_pitch:
        faults.append(f"METAL2_PITCH {constants.METAL2_PITCH} differs from the kit's "
                      f"{metal2_pitch / DBU}")
    if grid(constants.SITE_WIDTH) != metal2_pitch:
        faults.append(f"SITE_WIDTH {constants.SITE_WIDTH} is not the Metal2 pitch")
    if grid(constants.CELL_HEIGHT) != CELL_TRACKS * metal1_pitch:
        faults.append(f"CELL_HEIGHT {constants.CELL_HEIGHT} is not {CELL_TRACKS} Metal1 pitches")
    if grid(constants.RAIL_WIDTH) < metal1_width:
        faults.append(f"RAIL_WIDTH {constants.RAIL_WIDTH} is below the Metal1 width "
                      f"{metal1_width / DBU}")
    if grid(constants.VDD_TRACK_WIDTH) < metal2_width:
        faults.append(f"VDD_TRACK_WIDTH {constants.VDD_TRACK_WIDTH} is below the Metal2 width "
                      f"{metal2_width / DBU}")
    return faults


@pytest.fixture
def tech_layers(pdk_root):
    return read_layers(pdk_root.joinpath(*TECH_LEF))


def test_template_fits_kit(tech_layers):
    assert template_faults(template(), tech_layers) == []


def test_kit_numbers(tech_layers):
    assert layer_value(tech_layers, "Metal1", "PITCH") == 420
    assert layer_value(tech_layers, "Metal2", "PITCH") == 480
    assert layer_value(tech_layers, "Metal1", "WIDTH") == 160
    assert layer_value(tech_layers, "Metal2", "WIDTH") == 200


@pytest.mark.parametrize("name, value, words", [
    ("METAL1_PITCH",    0.421, "METAL1_PITCH"),
    ("METAL1_PITCH",    0.419, "METAL1_PITCH"),
    ("METAL2_PITCH",    0.481, "METAL2_PITCH"),
    ("SITE_WIDTH",      0.479, "SITE_WIDTH"),
    ("SITE_WIDTH",      0.481, "SITE_WIDTH"),
    ("CELL_HEIGHT",     12.599, "30 Metal1 pitches"),
    ("CELL_HEIGHT",     12.601, "30 Metal1 pitches"),
    ("RAIL_WIDTH",      0.159, "Metal1 width"),
    ("VDD_TRACK_WIDTH", 0.199, "Metal2 width"),
])
def test_template_just_past_limit_fails(tech_layers, name, value, words):
    constants = types.SimpleNamespace(**{key: getattr(template(), key)
                                         for key in dir(template()) if key.isupper()})
    setattr(constants, name, value)
    faults = template_faults(constants, tech_layers)
    assert len(faults) == 1 and words in faults[0], faults


@pytest.mark.parametrize("name, value", [("RAIL_WIDTH", 0.16), ("VDD_TRACK_WIDTH", 0.20)])
def test_width_at_the_minimum_passes(tech_layers, name, value):
    constants = types.SimpleNamespace(**{key: getattr(template(), key)
                                         for key in dir(template()) if key.isupper()})
    setattr(constants, name, value)
    assert template_faults(constants, tech_layers) == []


# ----------------------------------------------------------------------
# Band plan
# ----------------------------------------------------------------------
BANDS        = ["BAND1_Y", "BAND1_TOP", "TUB_BOTTOM", "TUB_Y", "TUB_TOP", "HOLE_BOTTOM",
                "ISO_Y", "ISO_TOP", "HOLE_TOP", "NBL_TOP", "NWELL_VDDH", "BAND4_Y",
                "BAND4_TOP"]

# level, the edge below it, the edge above it
LEVELS       = [("LOW_1",      "BAND1_TOP",  "TUB_Y"),
                ("LOW_2",      "LOW_1",      "TUB_Y"),
                ("NBL_BOTTOM", "TUB_TOP",    "HOLE_BOTTOM"),
                ("VDD_LINE",   "TUB_TOP",    "ISO_Y"),
                ("TUB_POLY",   "VDD_LINE",   "ISO_Y"),
                ("BAND4_POLY", "NBL_TOP",    "BAND4_Y")]

# rule, lower edge, upper edge, what the spacing is
SPACINGS     = [("NBL_D",   "NBL_TOP",     "NWELL_VDDH",  "tub nBuLay to the VDDH NWell"),
                ("NW_B1",   "NBL_TOP",     "NWELL_VDDH",  "tub NWell to the VDDH NWell"),
                ("NMOSI_B", "NBL_BOTTOM",  "ISO_Y",       "nBuLay below the isolated row"),
                ("NMOSI_B", "ISO_TOP",     "NBL_TOP",     "nBuLay above the isolated row"),
                ("NMOSI_C", "HOLE_BOTTOM", "ISO_Y",       "hole below the isolated row"),
                ("NMOSI_C", "ISO_TOP",     "HOLE_TOP",    "hole above the isolated row"),
                ("NMOSI_D", "NBL_BOTTOM",  "HOLE_BOTTOM", "tub ring below the hole"),
                ("NMOSI_D", "HOLE_TOP",    "NBL_TOP",     "tub ring above the hole")]


def plan_faults(constants):
    def grid(name):
        return round(getattr(constants, name) * DBU)

    faults = []
    for lower, upper in zip(BANDS, BANDS[1:]):
        if grid(upper) <= grid(lower):
            faults.append(f"{upper} {getattr(constants, upper)} is not above {lower}")
    if grid("BAND1_Y") < grid("VSS_RAIL_Y") + grid("RAIL_WIDTH") / 2:
        faults.append("BAND1_Y is under the VSS rail")
    if grid("BAND4_TOP") > grid("VDDH_RAIL_Y") - grid("RAIL_WIDTH") / 2:
        faults.append("BAND4_TOP is under the VDDH rail")

    for name, lower, upper in LEVELS:
        if not grid(lower) <= grid(name) < grid(upper):
            faults.append(f"{name} {getattr(constants, name)} is not between {lower} and {upper}")

    for rule, lower, upper, what in SPACINGS:
        if grid(upper) - grid(lower) < grid(rule):
            faults.append(f"{rule}: {what} is {(grid(upper) - grid(lower)) / DBU} um")

    # One row's VDDH NWell generates no nBuLay, the merged NWells of two
    # flipped rows generate their own
    band = grid("NWELL_TOP") - grid("NWELL_VDDH")
    if band >= grid("NWELL_NBL_MIN_W"):
        faults.append(f"NWELL_NBL_MIN_W: one row's VDDH NWell is {band / DBU} um, which generates nBuLay")
    merged = 2 * (grid("CELL_HEIGHT") - grid("NWELL_VDDH"))
    if merged >= grid("NWELL_NBL_MIN_W"):
        spacing = grid("NWELL_VDDH") + grid("NWELL_NBL_INSET") - grid("NBL_TOP")
        if spacing < grid("NBL_C"):
            faults.append(f"NBL_C: tub nBuLay to the generated nBuLay is {spacing / DBU} um")

    if grid("HOLE_SIDE") < grid("NMOSI_D"):
        faults.append(f"NMOSI_D: tub ring at the sides is {constants.HOLE_SIDE} um")
    if grid("NMOSI_B") - grid("HOLE_SIDE") < grid("NMOSI_C"):
        faults.append(f"NMOSI_C: hole side to the isolated row is "
                      f"{(grid('NMOSI_B') - grid('HOLE_SIDE')) / DBU} um")
    if grid("VIA_Y") + VIA1_SIZE // 2 != grid("VDD_TRACK_Y"):
        faults.append(f"VIA_Y {constants.VIA_Y} is not centred on the VDD track")
    return faults


def constants_with(name=None, value=None):
    constants = types.SimpleNamespace(**{key: getattr(template(), key)
                                         for key in dir(template()) if key.isupper()})
    if name is not None:
        setattr(constants, name, value)
    return constants


def test_band_plan_holds():
    assert plan_faults(template()) == []


def test_band_plan_numbers():
    constants = template()
    assert (constants.BAND1_Y, constants.TUB_Y, constants.ISO_Y) == (0.48, 3.30, 5.54)
    assert round(constants.NBL_TOP, 3) == 7.78
    assert round(constants.NWELL_VDDH, 3) == 10.01
    assert round(constants.BAND4_TOP, 3) == 11.82


@pytest.mark.parametrize("name, value, words", [
    ("NWELL_VDDH",  9.979, "NBL_D: tub nBuLay to the VDDH NWell"),
    ("NWELL_VDDH",  9.979, "NBL_C"),
    ("NWELL_VDDH",  10.0,  "NWELL_NBL_MIN_W: one row's VDDH NWell is 2.99 um"),
    ("NBL_TOP",     7.811, "NBL_D"),
    ("NBL_TOP",     7.779, "NMOSI_B: nBuLay above"),
    ("ISO_Y",       5.539, "NMOSI_B: nBuLay below"),
    ("HOLE_BOTTOM", 4.919, "NMOSI_D: tub ring below"),
    ("HOLE_TOP",    6.929, "NMOSI_C: hole above"),
    ("HOLE_SIDE",   0.851, "NMOSI_C: hole side"),
    ("HOLE_SIDE",   0.619, "NMOSI_D: tub ring at the sides"),
    ("TUB_Y",       2.48,  "TUB_Y 2.48 is not above TUB_BOTTOM"),
    ("BAND4_TOP",   12.361, "under the VDDH rail"),
    ("BAND1_Y",     0.239, "under the VSS rail"),
    ("LOW_2",       3.30,  "LOW_2 3.3 is not between LOW_1 and TUB_Y"),
    ("NBL_BOTTOM",  4.29,  "NBL_BOTTOM 4.29 is not between TUB_TOP"),
    ("VIA_Y",       6.20,  "VIA_Y"),
])
def test_band_plan_just_past_limit_fails(name, value, words):
    faults = plan_faults(constants_with(name, value))
    assert any(words in fault for fault in faults), faults


# ----------------------------------------------------------------------
# Reader failures
# ----------------------------------------------------------------------
SMALL_LEF = """\
VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
PROPERTYDEFINITIONS
  LAYER routingPitch REAL ;
END PROPERTYDEFINITIONS
LAYER Metal1
  TYPE ROUTING ;
  PITCH 0.42 ;
  WIDTH 0.16 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00 0.18 0.18
  WIDTH 0.30 0.18 0.22 ;
END Metal1
LAYER Metal2
  TYPE ROUTING ;
  PITCH 0.48 ;
  WIDTH 0.20 ;
END Metal2
Via Via1_XX DEFAULT
  LAYER Metal1 ;
    RECT -0.145 -0.105 0.145 0.105 ;
  LAYER Metal2 ;
    RECT -0.145 -0.1 0.145 0.1 ;
END Via1_XX
END LIBRARY
"""


def test_reader_takes_layer_width_not_spacing_table(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text(SMALL_LEF)
    layers = read_layers(path)
    assert layer_value(layers, "Metal1", "WIDTH") == 160
    assert layer_value(layers, "Metal2", "PITCH") == 480
    assert sorted(layers) == ["Metal1", "Metal2"]


def test_unclosed_block_fails(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text(SMALL_LEF.replace("END Via1_XX", ""))
    with pytest.raises(TechLefError, match="Via1_XX has no END"):
        read_layers(path)


def test_missing_tech_lef_fails(tmp_path):
    with pytest.raises(TechLefError, match="missing"):
        read_layers(tmp_path / "tech.lef")


def test_layer_without_pitch_fails(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text(SMALL_LEF.replace("  PITCH 0.48 ;\n", ""))
    with pytest.raises(TechLefError, match="LAYER Metal2 has no PITCH"):
        template_faults(template(), read_layers(path))


def test_missing_layer_fails(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text(SMALL_LEF.replace("Metal2", "Metal9"))
    with pytest.raises(TechLefError, match="no LAYER Metal2"):
        template_faults(template(), read_layers(path))


@pytest.mark.parametrize("old, new, words", [
    ("PITCH 0.48 ;", "PITCH 0.48 0.48 ;", "not one number"),
    ("PITCH 0.48 ;", "PITCH wide ;", "not a number"),
    ("END Metal2", "END Metal3", "ends with"),
    ("END Metal2\n", "", "ends with 'END Via1_XX'"),
    ("END Metal1", "END", "ends with 'END LAYER'"),
])
def test_garbled_tech_lef_fails(tmp_path, old, new, words):
    path = tmp_path / "tech.lef"
    path.write_text(SMALL_LEF.replace(old, new))
    with pytest.raises(TechLefError, match=words):
        template_faults(template(), read_layers(path))


def test_truncated_tech_lef_fails(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text(SMALL_LEF[:SMALL_LEF.index("END Metal2")])
    with pytest.raises(TechLefError, match="no END"):
        read_layers(path)


@pytest.mark.parametrize("value", [None, "nokit"])
def test_pdk_root_fixture_fails(tmp_path, value):
    environment = {key: item for key, item in os.environ.items() if key != "PDK_ROOT"}
    if value is not None:
        environment["PDK_ROOT"] = str(tmp_path / value)
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                             "tests/test_template.py::test_kit_numbers"],
                            cwd=REPOSITORY_ROOT, env=environment, text=True, timeout=120,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert result.returncode != 0, result.stdout
    assert ("PDK_ROOT is not set" if value is None else "holds no ihp-sg13g2") in result.stdout


# ----------------------------------------------------------------------
# Ruby template
# ----------------------------------------------------------------------
def generator():
    return load(REPOSITORY_ROOT / "tech" / "gen_template_rb.py", "gen_template_rb")


def plain(value):
    if isinstance(value, tuple):
        return [plain(item) for item in value]
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    return value


def test_committed_ruby_matches_generator():
    rendered = generator().render(template())
    assert (REPOSITORY_ROOT / "tech" / "template.rb").read_text() == rendered


def ruby_constants():
    ruby = shutil.which("ruby")
    if ruby is None:
        pytest.fail("ruby is not on PATH")
    script = ('require "json"; load ARGV[0]; '
              'puts JSON.generate(DaisTemplate.constants.to_h { |name| '
              '[name, DaisTemplate.const_get(name)] })')
    result = subprocess.run([ruby, "-e", script, str(REPOSITORY_ROOT / "tech" / "template.rb")],
                            text=True, timeout=60, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def test_ruby_loads_the_same_values():
    loaded = ruby_constants()
    expected = {name: plain(getattr(template(), name))
                for name in vars(template()) if name.isupper()}
    assert loaded == expected
    for name, value in expected.items():
        assert type(loaded[name]) is type(value), name


def test_ruby_holds_the_band_plan():
    loaded = ruby_constants()
    names = set(BANDS) | {name for level in LEVELS for name in level} | {
        "NBL_BOTTOM", "HOLE_SIDE", "NWELL_TOP", "VIA_Y", "TIE_INSET", "TIE_HEIGHT",
        "TIE_PSD_INSET", "TIE_PSD_HALF", "TIE_NWELL_ENCLOSURE"}
    assert names <= set(loaded), sorted(names - set(loaded))
    for name in names:
        assert loaded[name] == getattr(template(), name), name
    assert plan_faults(types.SimpleNamespace(**loaded)) == []


@pytest.mark.parametrize("value", [[1, 2], {3, 4}, None, 1j])
def test_unsupported_constant_fails(value):
    module = types.ModuleType("dais_template")
    module.GOOD = 1.0
    module.BAD = value
    with pytest.raises(TypeError, match="no Ruby form"):
        generator().render(module)


def test_empty_template_fails():
    with pytest.raises(ValueError, match="no constants"):
        generator().render(types.ModuleType("dais_template"))


@pytest.mark.parametrize("content", ["LAYERS = [1, 2]\n", "SITE_WIDTH = (\n", None])
def test_generator_command_fails(tmp_path, content):
    folder = tmp_path / "tech"
    folder.mkdir()
    shutil.copy(REPOSITORY_ROOT / "tech" / "gen_template_rb.py", folder)
    if content is not None:
        (folder / "template.py").write_text(content)
    result = subprocess.run([sys.executable, str(folder / "gen_template_rb.py")], text=True,
                            timeout=60, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    assert result.returncode != 0
    assert result.stdout == ""
