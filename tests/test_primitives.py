"""Layout primitive checks"""

from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor, as_completed

import gdstk
import pytest

from shivga.layout import kitcheck
from shivga.layout import primitives as prim
from shivga.layout.layers import DRAWING
from shivga.layout.primitives import LayoutError

WORKERS = 4
TOLERANCE = 0.01


def _mos(model, w, l, nf, dummies=None):
    return {"build": lambda: prim.mosfet(model, w, l, nf, dummies=dummies),
            "ring": "ntap" if model.startswith("pfet") else "ptap",
            "expect": ("mos", f"sky130_fd_pr__{model}", nf, w / nf, l, dummies)}


def _res(width, length):
    model = f"sky130_fd_pr__res_xhigh_po_{width:.2f}".replace(".", "p")
    return {"build": lambda: prim.resistor(width, length), "ring": "ptap",
            "expect": ("res", model, length, 1, 0)}


def _diff_stack():
    stack = prim.via_stack("diff", "met2", (0, 0, 1.2, 0.6))
    x0, y0, x1, y1 = stack.pins["diff"][0].x0, stack.pins["diff"][0].y0, stack.pins["diff"][0].x1, \
        stack.pins["diff"][0].y1
    implant = prim.wire("nsdm", (x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125))
    return [implant, stack]


def _wire_run():
    parts = [prim.via_stack("met1", "met3", (0, 0, 0.5, 0.5)),
             prim.wire("met3", [(0.25, 0.25), (4, 0.25), (4, 3)], 0.3),
             prim.via_stack("met2", "met3", (3.75, 2.75, 4.25, 3.25))]
    return parts


def _broken():
    cell = gdstk.Cell("broken")
    cell.add(gdstk.rectangle((0, 0), (0.5, 3), layer=64, datatype=20))
    cell.add(gdstk.rectangle((2, 0), (2.15, 3), layer=66, datatype=20))
    cell.add(gdstk.rectangle((2.3, 0), (2.45, 3), layer=66, datatype=20))
    cell.add(gdstk.rectangle((4, 0), (4.1, 0.1), layer=68, datatype=20))
    return prim.Primitive(cell, {}, (0, 0, 4.1, 3))


CASES = {
    "nfet_lvt_nf1": _mos("nfet_01v8_lvt", 0.42, 0.15, 1),
    "nfet_lvt_nf4": _mos("nfet_01v8_lvt", 8.0, 0.5, 4),
    "nfet_lvt_nf4_dummy_s": _mos("nfet_01v8_lvt", 4.0, 0.15, 4, "s"),
    "nfet_lvt_nf3_dummy_b": _mos("nfet_01v8_lvt", 3.0, 0.3, 3, "b"),
    "pfet_lvt_l0p35": _mos("pfet_01v8_lvt", 2.0, 0.35, 2),
    "pfet_lvt_l1": _mos("pfet_01v8_lvt", 6.0, 1.0, 3, "s"),
    "pfet_lvt_l1_dummy_b": _mos("pfet_01v8_lvt", 4.0, 1.0, 2, "b"),
    "nfet_nvt_l0p9": _mos("nfet_03v3_nvt", 4.0, 0.9, 2, "s"),
    "nfet_nvt_l0p9_nf1": _mos("nfet_03v3_nvt", 1.0, 0.9, 1),
    "res_0p35": _res(0.35, 4.0),
    "res_0p69": _res(0.69, 2.0),
    "res_1p41": _res(1.41, 8.0),
    "res_2p85": _res(2.85, 5.0),
    "res_5p73": _res(5.73, 3.0),
    "res_string": {"build": lambda: prim.resistor_string(0.69, 5.0, 3), "ring": "ptap",
                   "expect": ("res", "sky130_fd_pr__res_xhigh_po_0p69", 5.0, 3, 2)},
    "mim_2x2": {"build": lambda: prim.mim_cap(2, 2), "ring": None, "expect": ("cap", 2.0, 2.0)},
    "mim_20x20": {"build": lambda: prim.mim_cap(20, 20), "ring": None, "expect": ("cap", 20.0, 20.0)},
    "ring_ptap": {"build": lambda: prim.guard_ring("ptap", (0, 0, 3, 2)), "ring": None, "expect": ("none",)},
    "ring_ntap": {"build": lambda: prim.guard_ring("ntap", (0, 0, 3, 2)), "ring": None, "expect": ("none",)},
    "via_poly_met4": {"build": lambda: prim.via_stack("poly", "met4", (0, 0, 1, 1)), "ring": None,
                      "expect": ("none",)},
    "via_diff_met2": {"build": _diff_stack, "ring": "ptap", "expect": ("none",)},
    "wire_met3": {"build": _wire_run, "ring": None, "expect": ("none",)},
    "hierarchy": {"build": lambda: prim.mosfet("pfet_01v8_lvt", 4.0, 0.5, 2, dummies="b"), "ring": "ntap",
                  "hierarchy": True, "expect": ("drc",)},
}
CLEAN = [name for name in CASES]
EXTRACTED = [name for name, case in CASES.items() if case["expect"][0] != "drc"]


def _copy_into(top: gdstk.Cell, cell: gdstk.Cell) -> None:
    for polygon in cell.polygons:
        top.add(polygon.copy())
    for label in cell.labels:
        top.add(label.copy())


def _write(name: str, case: dict, folder) -> tuple[str, str]:
    built = case["build"]()
    parts = built if isinstance(built, list) else [built]
    if case["ring"]:
        parts.append(prim.guard_ring(case["ring"], parts[0]))
    top = gdstk.Cell(name.upper())
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    if case.get("hierarchy"):
        for part in parts:
            top.add(gdstk.Reference(part.cell))
            library.add(part.cell)
    else:
        for part in parts:
            _copy_into(top, part.cell)
    library.add(top)
    path = folder / f"{name}.gds"
    library.write_gds(str(path))
    return str(path), top.name


def _report(config, text: str) -> None:
    # write past pytest's capture so progress shows while the tools run
    capture = config.pluginmanager.getplugin("capturemanager")
    reporter = config.pluginmanager.getplugin("terminalreporter")
    if capture is None or reporter is None:
        print(text, flush=True)
        return
    with capture.global_and_fixture_disabled():
        reporter.write_line(text)


@pytest.fixture(scope="module")
def kit_results(tmp_path_factory, pytestconfig):
    """Run every case through KLayout's deck, Magic's DRC and Magic's extraction."""
    folder = tmp_path_factory.mktemp("primitives")
    jobs = {}
    for name, case in {**CASES, "broken": {"build": _broken, "ring": None}}.items():
        jobs[name] = _write(name, case, folder)
    checks = {"klayout": kitcheck.klayout_drc, "magic_drc": kitcheck.magic_drc,
              "extract": kitcheck.magic_extract}

    def run(name, tool):
        start = time.monotonic()
        try:
            result = checks[tool](*jobs[name])
        except Exception as err:
            result = err
        return name, tool, result, time.monotonic() - start

    results: dict[tuple[str, str], object] = {}
    _report(pytestconfig, f"\nchecking {len(jobs)} layouts in KLayout and Magic on {WORKERS} workers")
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(run, name, tool) for name in jobs for tool in checks
                   if not (tool == "extract" and name in ("broken", "hierarchy"))]
        for future in as_completed(futures):
            name, tool, result, seconds = future.result()
            results[(name, tool)] = result
            if isinstance(result, Exception):
                summary = f"failed: {result}".splitlines()[0]
            elif tool == "klayout":
                summary = f"{len(result)} violations"
            elif tool == "magic_drc":
                summary = f"{result.count} errors"
            else:
                summary = f"{len(result)} devices"
            _report(pytestconfig, f"  {name:24s} {tool:9s} {summary} ({seconds:.1f} s)")
    return results


def _result(results, name, tool):
    result = results[(name, tool)]
    if isinstance(result, Exception):
        pytest.fail(f"{name}: {tool} could not run: {result}")
    return result


def _close(value, target) -> bool:
    return abs(value - target) <= TOLERANCE * abs(target)


@pytest.mark.slow
@pytest.mark.parametrize("name", CLEAN)
def test_klayout_deck_clean(kit_results, name):
    violations = _result(kit_results, name, "klayout")
    assert violations == [], f"{name}: " + "; ".join(f"{v.rule} at {v.where}" for v in violations[:10])


@pytest.mark.slow
@pytest.mark.parametrize("name", CLEAN)
def test_magic_drc_clean(kit_results, name):
    drc = _result(kit_results, name, "magic_drc")
    assert drc.count == 0 and not drc.reasons, f"{name}: {drc.reasons}"


@pytest.mark.slow
def test_checks_catch_errors(kit_results):
    violations = _result(kit_results, "broken", "klayout")
    rules = {v.rule for v in violations}
    assert {"nwell.1", "poly.2", "m1.6"} <= rules, rules
    drc = _result(kit_results, "broken", "magic_drc")
    assert drc.count > 0
    assert any("nwell.1" in reason for reason in drc.reasons)
    assert any("poly.2" in reason for reason in drc.reasons)


@pytest.mark.slow
@pytest.mark.parametrize("name", EXTRACTED)
def test_extraction(kit_results, name):
    devices = _result(kit_results, name, "extract")
    kind, *expect = CASES[name]["expect"]
    if kind == "none":
        assert devices == [], devices
    elif kind == "mos":
        model, nf, finger, l, dummies = expect
        assert devices and all(d.model == model for d in devices), devices
        real = [d for d in devices if d.nets[1] == "g"]
        spare = [d for d in devices if d.nets[1] != "g"]
        assert len(real) == nf, devices
        for device in real:
            assert sorted(device.nets[0::2]) == ["d", "s"], device
            assert _close(device.params["w"], finger) and _close(device.params["l"], l), device
        assert _close(sum(d.params["w"] for d in real), finger * nf)
        assert len(spare) == (2 if dummies else 0), devices
        for device in spare:
            assert device.nets[1] == dummies and _close(device.params["l"], l), device
    elif kind == "res":
        model, length, count, dummies = expect
        assert len(devices) == count + dummies, devices
        for device in devices:
            assert device.model == model and _close(device.params["l"], length), device
        units = sorted(tuple(d.nets[:2]) for d in devices if d.nets[0] != "dummy")
        if count == 1:
            assert units == [("p", "n")], devices
        else:
            assert units == [(f"u{i}_p", f"u{i}_n") for i in range(count)], devices
    elif kind == "cap":
        w, l = expect
        assert len(devices) == 1, devices
        device = devices[0]
        assert device.model == "sky130_fd_pr__cap_mim_m3_1", device
        assert device.nets[:2] == ["top", "bottom"], device
        assert _close(device.params["w"], w) and _close(device.params["l"], l), device


# size checks and drawing sanity, no tools needed

@pytest.mark.parametrize("call, message", [
    (lambda: prim.mosfet("pfet_01v8_lvt", 1.0, 0.3), "0.35"),
    (lambda: prim.mosfet("nfet_03v3_nvt", 1.0, 0.4), "0.5"),
    (lambda: prim.mosfet("nfet_01v8_lvt", 0.8, 0.15, nf=2), "0.42"),
    (lambda: prim.mosfet("nfet_01v8_hvt", 1.0, 0.15), "unknown MOS model"),
    (lambda: prim.mosfet("nfet_01v8_lvt", 1.0, 0.15, dummies="x"), "dummies"),
    (lambda: prim.resistor(0.5, 4.0), "kit widths"),
    (lambda: prim.resistor_string(1.0, 4.0, 3), "kit widths"),
    (lambda: prim.resistor(0.35, 0.3), "below"),
    (lambda: prim.mim_cap(1.9, 5.0), "at least 2"),
    (lambda: prim.mim_cap(5.0, 1.5), "at least 2"),
    (lambda: prim.guard_ring("nwell", (0, 0, 1, 1)), "ptap"),
    (lambda: prim.via_stack("met2", "met1", (0, 0, 1, 1)), "above"),
])
def test_bad_sizes_raise(call, message):
    with pytest.raises(LayoutError, match=message):
        call()


def _on_grid(value: float) -> bool:
    return abs(value / 0.005 - round(value / 0.005)) < 1e-6


@pytest.mark.parametrize("name", [n for n in CASES if n not in ("wire_met3", "via_diff_met2")])
def test_drawing_on_grid_with_pins(name):
    built = CASES[name]["build"]()
    x0, y0, x1, y1 = built.bbox
    for polygon in built.cell.polygons:
        for x, y in polygon.points:
            assert _on_grid(x) and _on_grid(y), (name, polygon.layer, x, y)
            assert x0 - 1e-9 <= x <= x1 + 1e-9 and y0 - 1e-9 <= y <= y1 + 1e-9, (name, x, y, built.bbox)
    for pin, shapes in built.pins.items():
        assert shapes, pin
        for shape in shapes:
            assert shape.layer in DRAWING
            assert x0 - 1e-9 <= shape.x0 < shape.x1 <= x1 + 1e-9, (pin, shape)
            assert y0 - 1e-9 <= shape.y0 < shape.y1 <= y1 + 1e-9, (pin, shape)


def test_pin_names():
    assert set(prim.mosfet("nfet_01v8_lvt", 2.0, 0.5, 2).pins) == {"s", "d", "g"}
    assert set(prim.mosfet("nfet_01v8_lvt", 2.0, 0.5, 2, dummies="b").pins) == {"s", "d", "g", "b"}
    assert all(s.layer == "met1" for shapes in prim.mosfet("pfet_01v8_lvt", 2.0, 0.5, 2).pins.values()
               for s in shapes)
    assert set(prim.resistor(1.41, 3.0).pins) == {"p", "n"}
    string = prim.resistor_string(0.35, 3.0, 3)
    assert set(string.pins) == {"u0_p", "u0_n", "u1_p", "u1_n", "u2_p", "u2_n", "dummy"}
    assert len(string.pins["dummy"]) == 2
    cap = prim.mim_cap(3.0, 4.0)
    assert cap.pins["top"][0].layer == "met4" and cap.pins["bottom"][0].layer == "met3"
    ring = prim.guard_ring("ntap", (0, 0, 2, 2))
    assert set(ring.pins) == {"ring"} and all(s.layer == "met1" for s in ring.pins["ring"])
    stack = prim.via_stack("li1", "met4", (0, 0, 0.5, 0.5))
    assert set(stack.pins) == {"li1", "met4"}
