"""gm/ID table tests"""

from __future__ import annotations

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from shivga.gmid import SweepError, Table, TableError, Tables, build_tables
from shivga.gmid import sweep as gmid_sweep
from shivga.gmid.table import VALUES, table_name, write_table
from shivga.kit import KitError, get_kit
from shivga.spice import corner_header, run

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"


# synthetic table

def synthetic_arrays() -> dict[str, np.ndarray]:
    """A table whose logarithms are linear in log L, VGS, log VDS and VSB, so lookups are exact."""
    length = np.array([0.2, 0.4, 0.8, 1.6])
    vgs = np.round(np.arange(49) * 0.025, 9)
    vds = np.array([0.05, 0.1, 0.2, 0.4, 0.8, 1.2])
    vsb = np.array([0.0, 0.2, 0.4])
    l, g, d, b = np.meshgrid(length, vgs, vds, vsb, indexing="ij")
    id_w = 1e-6 * np.exp(8 * (g - 0.4) - 2 * b) * d ** 0.1 / l
    gm_id = 30 * np.exp(-2 * g)
    gds_w = 1e-3 * id_w * d ** -0.5
    cgg = 9e-15 * l * np.exp(0.1 * g)
    arrays = {
        "length": length, "vgs": vgs, "vds": vds, "vsb": vsb,
        "id_w": id_w, "gm_w": id_w * gm_id, "gds_w": gds_w, "gm_id": gm_id,
        "gm_gds": id_w * gm_id / gds_w, "ft": id_w * gm_id / (2 * math.pi * cgg),
        "vth": 0.45 - 0.02 * np.log(l) + 0.1 * b,
        "cgg": cgg, "cgs": 0.7 * cgg, "cgd": 0.1 * cgg, "cdd": 0.2 * cgg,
    }
    return arrays


def expected(l, vgs, vds, vsb):
    id_w = 1e-6 * math.exp(8 * (vgs - 0.4) - 2 * vsb) * vds ** 0.1 / l
    return id_w, 30 * math.exp(-2 * vgs)


@pytest.fixture
def synthetic(tmp_path) -> Path:
    path = tmp_path / table_name(NFET, "tt", 27)
    write_table(path, synthetic_arrays(), device=NFET, model=f"sky130_fd_pr__{NFET}", process="tt",
                temp=27, width=5.0, fingers=1, kit="sky130")
    print(f"synthetic table written to {path}")
    return path


def test_synthetic_lookup_is_exact(synthetic):
    table = Table.load(synthetic)
    for point in [(0.3, 0.4625, 0.15, 0.1), (1.1, 0.8125, 0.9, 0.35), (0.2, 0.0, 0.05, 0.0), (1.6, 1.2, 1.2, 0.4)]:
        op = table.at_vgs(*point)
        id_w, gm_id = expected(*point)
        print(f"synthetic at_vgs {point}: ID/W {op.id_w:.5e} (exact {id_w:.5e}), gm/ID {op.gm_id:.4f} (exact {gm_id:.4f})")
        assert op.id_w == pytest.approx(id_w, rel=1e-6)
        assert op.gm_id == pytest.approx(gm_id, rel=1e-6)
        assert op.vth == pytest.approx(0.45 - 0.02 * math.log(point[0]) + 0.1 * point[3], abs=1e-6)
        assert op.ft == pytest.approx(op.gm_w / (2 * math.pi * op.cgg), rel=1e-12)
        assert op.width_for(1e-4) == pytest.approx(1e-4 / op.id_w)


def test_synthetic_gmid_lookup_inverts(synthetic):
    table = Table.load(synthetic)
    op = table.at_gmid(0.5, 10.0, 0.3, 0.15)
    print(f"synthetic at_gmid 10 /V: VGS {op.vgs:.6f} V (exact {math.log(3) / 2:.6f} V)")
    assert op.vgs == pytest.approx(math.log(3) / 2, abs=1e-6)
    assert op.gm_id == pytest.approx(10.0, rel=1e-6)
    assert table.at_vgs(0.5, op.vgs, 0.3, 0.15).id_w == pytest.approx(op.id_w, rel=1e-12)


@pytest.mark.parametrize("call, text", [
    (lambda t: t.at_vgs(0.1, 0.5, 0.5, 0.0), "length = 0.1 um is outside"),
    (lambda t: t.at_vgs(2.0, 0.5, 0.5, 0.0), "length = 2 um is outside"),
    (lambda t: t.at_vgs(0.5, 1.3, 0.5, 0.0), "vgs = 1.3 V is outside"),
    (lambda t: t.at_vgs(0.5, -0.1, 0.5, 0.0), "vgs = -0.1 V is outside"),
    (lambda t: t.at_vgs(0.5, 0.5, 0.02, 0.0), "vds = 0.02 V is outside"),
    (lambda t: t.at_vgs(0.5, 0.5, 0.5, 0.5), "vsb = 0.5 V is outside"),
    (lambda t: t.at_vgs(0.5, float("nan"), 0.5, 0.0), "vgs = nan V is outside"),
    (lambda t: t.at_gmid(0.5, 40.0, 0.5, 0.0), "above the peak"),
    (lambda t: t.at_gmid(0.5, 1.0, 0.5, 0.0), "below"),
    (lambda t: t.at_gmid(0.5, -3.0, 0.5, 0.0), "must be positive"),
    (lambda t: t.at_gmid(5.0, 10.0, 0.5, 0.0), "length = 5 um is outside"),
])
def test_lookup_out_of_grid_fails(synthetic, call, text):
    table = Table.load(synthetic)
    with pytest.raises(TableError, match=text) as error:
        call(table)
    print(f"out of grid: {error.value}")


# damaged tables

def test_missing_table_fails(tmp_path):
    path = tmp_path / "nfet_01v8_lvt_tt_27C.npz"
    with pytest.raises(TableError, match="not found") as error:
        Table.load(path)
    assert str(path) in str(error.value)
    print(f"missing: {error.value}")


def test_truncated_table_fails(synthetic):
    data = synthetic.read_bytes()
    synthetic.write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match="not a readable gm/ID table") as error:
        Table.load(synthetic)
    assert str(synthetic) in str(error.value)
    print(f"truncated: {error.value}")


def test_garbled_table_fails(synthetic):
    data = bytearray(synthetic.read_bytes())
    middle = len(data) // 2
    data[middle:middle + 4096] = bytes(range(256)) * 16
    synthetic.write_bytes(bytes(data))
    with pytest.raises(TableError, match="not a readable gm/ID table") as error:
        Table.load(synthetic)
    assert str(synthetic) in str(error.value)
    print(f"garbled: {error.value}")


def test_text_file_as_table_fails(tmp_path):
    path = tmp_path / "nfet_01v8_lvt_tt_27C.npz"
    path.write_text("this is not a table\n")
    with pytest.raises(TableError, match="not a readable gm/ID table") as error:
        Table.load(path)
    print(f"text file: {error.value}")


def rewrite(path: Path, **changes):
    with np.load(path) as archive:
        contents = {key: archive[key] for key in archive.files}
    contents.update({key: np.array(value) for key, value in changes.items()})
    with open(path, "wb") as handle:
        np.savez_compressed(handle, **contents)


def test_incomplete_table_fails(synthetic):
    rewrite(synthetic, complete=False)
    with pytest.raises(TableError, match="not marked complete") as error:
        Table.load(synthetic)
    assert str(synthetic) in str(error.value)
    print(f"incomplete: {error.value}")


def test_nan_in_table_fails(synthetic):
    with np.load(synthetic) as archive:
        gm_w = archive["gm_w"].copy()
    gm_w[1, 10, 2, 1] = np.nan
    rewrite(synthetic, gm_w=gm_w)
    with pytest.raises(TableError, match="NaN") as error:
        Table.load(synthetic)
    print(f"NaN: {error.value}")


def test_wrong_device_fails(synthetic):
    with pytest.raises(TableError, match=f"table is for {NFET}, not {PFET}") as error:
        Table.load(synthetic, PFET)
    print(f"wrong device: {error.value}")

    # a PMOS file name holding an NMOS table is caught through Tables as well
    pmos = synthetic.with_name(table_name(PFET, "tt", 27))
    synthetic.rename(pmos)
    with pytest.raises(TableError, match="not pfet") as error:
        Tables(synthetic.parent).get(PFET, "tt", 27)
    print(f"wrong device through Tables: {error.value}")


def test_tables_find_by_corner(synthetic):
    kit = get_kit()
    tables = Tables(synthetic.parent, kit)
    table = tables.get(f"sky130_fd_pr__{NFET}", "tt", 27.0)
    assert tables.get(NFET, "tt", 27) is table
    with pytest.raises(TableError, match="not found"):
        tables.get(NFET, "ss", 27)
    with pytest.raises(TableError, match="no process corner 'xx'"):
        tables.get(NFET, "xx", 27)
    with pytest.raises(TableError, match="no gm/ID tables for device"):
        tables.get("nfet_03v3_nvt", "tt", 27)
    print(f"Tables found {table.label} in {synthetic.parent}")


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit") as error:
        get_kit("nokit")
    print(f"unknown kit: {error.value}")


# tables built by ngspice

def direct_point(kit, table: Table, l: float, vgs: float, vds: float, vsb: float, folder: Path) -> dict:
    """ID from an operating point and terminal gm from a 1 kHz AC run, both at the table's width."""
    instance = f"m.xm1.m{table.model}"
    if table.device == NFET:
        sources = f"vg g 0 dc {vgs:.6f} ac 1\nvd d 0 dc {vds:.6f}\nvb 0 b dc {vsb:.6f}"
    else:
        sources = f"vg 0 g dc {vgs:.6f} ac 1\nvd 0 d dc {vds:.6f}\nvb b 0 dc {vsb:.6f}"
    deck = (
        f"* gm/ID lookup check\n{corner_header(kit, table.process, table.temp)}\n{sources}\n"
        f"xm1 d g 0 b {table.model} l={l:g} w={table.width:g} nf={table.fingers}\n"
        ".control\nop\n"
        f"let drain_current = abs(@{instance}[id])\nprint drain_current\n"
        "ac lin 1 1e3 1e3\n"
        "let transconductance = abs(real(i(vd)))\nprint transconductance\n"
        ".endc\n.end\n"
    )
    values = run(deck, folder).values
    return {"id": values["drain_current"], "gm": values["transconductance"]}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    kit = get_kit()
    folder = tmp_path_factory.mktemp("gmid")
    print(f"building test tables in {folder}")
    for device, process, temp in [(NFET, "tt", 27), (NFET, "sf", 0), (PFET, "fs", 85)]:
        build_tables(kit, folder, 4, devices=[device], processes=[process], temps=[temp], progress=print)
    return kit, Tables(folder, kit)


LOOKUPS = [
    ("nfet tt 27C at VGS", NFET, "tt", 27, "vgs", (0.6, 0.5625, 0.4375, 0.15)),
    ("nfet sf 0C at gm/ID", NFET, "sf", 0, "gmid", (1.1, 12.0, 0.3125, 0.05)),
    ("pfet fs 85C at VSG", PFET, "fs", 85, "vgs", (0.7, 0.6875, 0.5125, 0.25)),
]


@pytest.mark.slow
@pytest.mark.parametrize("label, device, process, temp, mode, point", LOOKUPS, ids=[row[0] for row in LOOKUPS])
def test_lookup_matches_ngspice(built, tmp_path, label, device, process, temp, mode, point):
    kit, tables = built
    table = tables.get(device, process, temp)
    op = table.at_vgs(*point) if mode == "vgs" else table.at_gmid(*point)
    direct = direct_point(kit, table, op.l, op.vgs, op.vds, op.vsb, tmp_path)

    id_error = op.id_w * table.width / direct["id"] - 1
    gm_error = op.gm_w * table.width / direct["gm"] - 1
    print(f"{label}: L {op.l:g} um, VGS {op.vgs:.4f} V, VDS {op.vds:g} V, VSB {op.vsb:g} V, "
          f"gm/ID {op.gm_id:.2f} /V, ID error {100 * id_error:+.3f} %, gm error {100 * gm_error:+.3f} %")
    assert abs(id_error) < 0.02
    assert abs(gm_error) < 0.02


@pytest.mark.slow
def test_built_tables_hold_their_corner(built):
    kit, tables = built
    table = tables.get(PFET, "fs", 85)
    assert (table.process, table.temp, table.kit, table.width) == ("fs", 85.0, kit.name, gmid_sweep.WIDTH)
    assert table.length[0] == kit.pfet_min_length
    assert np.all(np.isfinite(table.values["ft"]))
    print(f"{table.label}: {table.length.size} lengths, {table.vgs.size} x {table.vds.size} x {table.vsb.size} bias points")


@pytest.mark.slow
def test_failed_sweep_writes_no_table(tmp_path):
    kit = get_kit()
    broken = replace(kit, model_lib=tmp_path / "absent" / "sky130.lib.spice")
    with pytest.raises(SweepError, match="1 of 1 gm/ID tables failed") as error:
        build_tables(broken, tmp_path, 2, devices=[NFET], processes=["tt"], temps=[27], progress=print)
    print(f"failed sweep: {str(error.value).splitlines()[0]}")
    assert list(tmp_path.glob("*.npz")) == [] and list(tmp_path.glob(".*.npz")) == []


def damage_data(change):
    """A runner that alters the sweep data once ngspice has written it."""
    def damaged_run(deck, folder, name="run", timeout_s=900):
        result = run(deck, folder, name, timeout_s)
        data = folder / gmid_sweep.DATA_FILE
        data.write_text(change(data.read_text()))
        return result
    return damaged_run


@pytest.mark.slow
@pytest.mark.parametrize("change, text", [
    (lambda text: "\n".join(text.splitlines()[:-7]) + "\n", "points"),
    (lambda text: text.replace(text.splitlines()[40].split()[9], "nan", 1), "NaN"),
], ids=["missing points", "NaN"])
def test_damaged_sweep_writes_no_table(tmp_path, monkeypatch, change, text):
    monkeypatch.setattr(gmid_sweep, "run", damage_data(change))
    with pytest.raises(SweepError, match=text) as error:
        build_tables(get_kit(), tmp_path, 4, devices=[NFET], processes=["tt"], temps=[27], progress=print)
    print(f"damaged sweep: {str(error.value).splitlines()[1].strip()[:160]}")
    assert list(tmp_path.glob("*.npz")) == [] and list(tmp_path.glob(".*.npz")) == []
