import pathlib
import re

import pytest

CELLS = pathlib.Path(__file__).resolve().parent.parent / "cells"
DIFFUSION = 0.29
MOS_MODEL = re.compile(r"^sky130_fd_pr__(special_)?[np]fet", re.IGNORECASE)
JUNCTION_KEYS = ("ad", "as", "pd", "ps")


def junctions(width, fingers):
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return {
        "ad": drains * finger * DIFFUSION,
        "as": sources * finger * DIFFUSION,
        "pd": 2 * drains * (finger + DIFFUSION),
        "ps": 2 * sources * (finger + DIFFUSION),
    }


def cards(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines]


def mos_devices(text):
    for tokens in cards(text):
        if not tokens[0].lower().startswith("x"):
            continue
        if not any(MOS_MODEL.match(token) for token in tokens if "=" not in token):
            continue
        params = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        yield tokens[0], params


def junction_errors(text):
    errors = []
    for name, params in mos_devices(text):
        missing = [key for key in ("w", "nf") + JUNCTION_KEYS if key not in params]
        if missing:
            errors.append(f"{name}: missing {', '.join(missing)}")
            continue
        try:
            width = float(params["w"])
            fingers = int(params["nf"])
            drawn = {key: float(params[key]) for key in JUNCTION_KEYS}
        except ValueError as error:
            errors.append(f"{name}: unparsed value ({error})")
            continue
        for key, value in junctions(width, fingers).items():
            if abs(drawn[key] - value) > 1e-3 + 1e-4 * value:
                errors.append(f"{name}: {key}={drawn[key]:g}, rule gives {value:.4f}")
    return errors


CELL_FILES = sorted(CELLS.glob("*.spice"))


def test_cells_found():
    assert len(CELL_FILES) >= 10
    assert sum(len(list(mos_devices(path.read_text()))) for path in CELL_FILES) > 100


@pytest.mark.parametrize("path", CELL_FILES, ids=lambda path: path.name)
def test_cell_junctions_follow_rule(path):
    text = path.read_text()
    mos_lines = [tokens for tokens in cards(text) if any(MOS_MODEL.match(token) for token in tokens)]
    assert len(list(mos_devices(text))) == len(mos_lines)
    assert junction_errors(text) == []


def test_rule_known_answers():
    eight = junctions(48, 8)
    assert eight["ad"] == pytest.approx(6.96)
    assert eight["as"] == pytest.approx(8.7)
    assert eight["pd"] == pytest.approx(50.32)
    assert eight["ps"] == pytest.approx(62.9)
    single = junctions(1, 1)
    assert single["ad"] == pytest.approx(0.29)
    assert single["ps"] == pytest.approx(2.58)
    odd = junctions(3, 3)
    assert odd["ad"] == pytest.approx(0.58)
    assert odd["as"] == pytest.approx(0.58)


def test_good_device_passes():
    text = "XMR3 ref_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ source\n"
    assert junction_errors(text) == []


def test_planted_old_areas_are_caught():
    # the single-finger areas this device carried before the rule
    text = "XMR3 ref_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=1.74 as=1.74 pd=13.16 ps=13.16\n"
    errors = junction_errors(text)
    assert len(errors) == 4
    assert all(error.startswith("XMR3") for error in errors)


def test_swapped_drain_and_source_caught():
    text = "xa d g s b sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=8 ad=8.7 as=6.96 pd=62.9 ps=50.32\n"
    assert len(junction_errors(text)) == 4


def test_missing_area_fails():
    text = "XMN1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 pd=2.58 ps=2.58\n"
    assert junction_errors(text) == ["XMN1: missing ad"]


def test_missing_fingers_fails():
    text = "XMN1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    assert junction_errors(text) == ["XMN1: missing nf"]


def test_unit_suffix_fails():
    text = "XMN1 d g s b sky130_fd_pr__nfet_01v8 w=1u l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    assert junction_errors(text)[0].startswith("XMN1: unparsed")


def test_continuation_line_is_read():
    text = "XMP1 d g s b sky130_fd_pr__pfet_01v8_hvt w=4 l=0.5 nf=2\n+ ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
    assert [error.split("=")[0] for error in junction_errors(text)] == ["XMP1: as", "XMP1: ps"]


def test_capacitors_and_resistors_ignored():
    text = "XC1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10\nxvar a b c sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=14\n"
    assert junction_errors(text) == []
