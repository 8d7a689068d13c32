"""Op-amp block layout"""

from __future__ import annotations

from pathlib import Path

from ..layout.block import BlockReport, draw_block
from ..layout.lef import Port, supply_port, write_lef
from ..layout.place import Floorplan, Group
from ..layout.wiring import Wiring
from ..netlist.circuit import Library

PORTS = (Port("INP", "INPUT", "ANALOG"), Port("INN", "INPUT", "ANALOG"), Port("OUTP", "OUTPUT", "ANALOG"),
         Port("OUTN", "OUTPUT", "ANALOG"), supply_port("VDD"), supply_port("VSS"), Port("GND", "INOUT", "GROUND"))

# Each group shares one guard ring, so a group holds one model on one body net.
# The input pair is two rows of common centroid with end dummies, and the LCCU
# and CMFB pairs are interleaved in one row.
FLOORPLAN = Floorplan(
    groups=(
        Group("n_bias", ("xbias_MN1", "xbias_MN2", "xbias_MS2", "xbias_MS3", "xbias_MX", "xbias_MXK", "xbias_MXD",
                         "xbias_MCQ",
                         "xlccu_MDT", "xlccu_MNC", "xlccu_MNK")),
        Group("n_batt", ("xbatp_MNT", "xbatn_MNT", "xbatp_MNTK", "xbatn_MNTK")),
        Group("n_pair", ("xota_M1A", "xota_M1B"), pattern=("ABBA", "BAAB")),
        Group("n_lccu", ("xlccu_MD1", "xlccu_MD2"), pattern=("ABBA",)),
        Group("n_sink", ("xota_MT", "xota_MKA", "xota_MKB", "xota_MBO", "xcmfb_MCT", "xcmfb_MCK")),
        Group("n_cmfb", ("xcmfb_MNS", "xcmfb_MNR"), pattern=("ABBA",)),
        Group("n_out", ("xota_MONA", "xota_MONB", "xota_MSBA", "xota_MSBB", "xota_MSD", "xota_MSN")),
        Group("p_bias", ("xbias_MP1", "xbias_MP2", "xbias_MS1", "xbias_MPD", "xota_MBS", "xcmfb_MPS", "xcmfb_MPR")),
        Group("p_lccu", ("xlccu_MD3", "xlccu_MD4", "xlccu_MPB", "xlccu_MPC", "xlccu_MPK", "xbias_MCS")),
        Group("p_batt", ("xbatp_MPT", "xbatn_MPT")),
        Group("p_load", ("xota_M3A", "xota_M3B")),
        Group("p_out", ("xota_MOPA", "xota_MOPB", "xota_MSP", "xota_MST")),
        Group("r_bias", ("xbias_RB", "xbias_RX", "xbias_RCS")),
        Group("r_lccu", ("xlccu_R_",)),
        Group("r_batt", ("xbatp_RBAT", "xbatn_RBAT")),
        Group("r_ota", ("xota_RLA", "xota_RLB", "xota_RZA", "xota_RZB")),
        Group("r_cmfb", ("xcmfb_RSP", "xcmfb_RSN", "xcmfb_RSU", "xcmfb_RRP", "xcmfb_RRN", "xcmfb_RRU")),
    ),
    rows=(
        ("r_cmfb", "r_bias", "r_lccu"),
        ("p_bias", "p_lccu"),
        ("n_sink", "n_cmfb", "n_bias"),
        ("p_out", "p_load"),
        ("n_out", "r_ota"),
        ("r_batt", "p_batt"),
        ("n_batt", "n_pair", "n_lccu"),
    ),
    capacitors=("xota_CCA", "xota_CCB", "xbatp_CB", "xbatn_CB", "xota_CBATA", "xota_CBATB"),
    capacitor_columns=6,
)

# Wider pitches than the kit needs, and the two halves of each differential net
# kept off neighbouring trunks and tracks, to cut their coupling.
WIRING = Wiring(track_pitch=1.2, trunk_pitch=1.0,
                apart=(("INP", "INN"), ("gp", "gn"), ("INP", "gn"), ("INN", "gp"), ("xota_a1", "xota_a2"),
                       ("OUTP", "OUTN"), ("xota_xga", "xota_xgb"), ("xota_za", "xota_zb")))


def draw(library: Library, build: Path, report: BlockReport | None = None) -> tuple[Path, Path]:
    """Draw the op-amp block and write its GDS and LEF under build."""
    build = Path(build)
    report = report or BlockReport(library.top)
    gds = draw_block(library, FLOORPLAN, wiring=WIRING, report=report)

    # write the views
    gds_path = build / "gds" / f"{library.top}.gds"
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    gds.write_gds(gds_path)
    lef_path = write_lef(gds, PORTS, build / "lef" / f"{library.top}.lef")
    print(f"layout: {report.width} x {report.height} um, {report.items} primitives, "
          f"{report.stubs} stubs, {report.trunks} trunks in {report.seconds} s", flush=True)
    return gds_path, lef_path
