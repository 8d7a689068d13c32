"""SKY130 layout rules"""

# Values in um, taken from the kit's KLayout deck (sky130A_mr.drc, "SKY130 DRC runset",
# release 2024.2.11_01.09) and from the DRC, cifinput and cifoutput sections of Magic's
# technology file (sky130A.tech). The rule names in brackets are the SkyWater periphery
# rule names that both files print. Values the two files derive (Magic's cifoutput grows)
# are marked as such.

from typing import NamedTuple

from ..kit import RESISTOR_WIDTHS

GRID = 0.005

# diffusion and tap
FET_WIDTH_MIN = 0.42  # difftap.2
NWELL_ENC_NTAP = 0.18  # difftap.10
NWELL_SPACE = 1.27  # nwell.2a

# poly
POLY_ENDCAP = 0.13  # poly.8
MV_POLY_ENDCAP = 0.16  # hv.poly.6a, used for the thick-oxide gates as well

# licon
LICON = 0.17  # licon.1
LICON_SPACE = 0.17  # licon.2
LICON_DIFF_ENC_ONE = 0.06  # licon.5c
LICON_TAP_ENC_ONE = 0.12  # licon.7
LICON_POLY_ENC = 0.05  # licon.8
LICON_POLY_ENC_ONE = 0.08  # licon.8a
PSDM_SPACE_POLY_LICON = 0.11  # licon.9
LICON_GATE_SPACE = 0.055  # licon.11
POLY_LICON_DIFF_SPACE = 0.19  # licon.14
NPC_ENC_POLY_LICON = 0.10  # licon.15

# precision resistor contacts
PRES_LICON_WIDTH = 0.19  # licon.1b
PRES_LICON_LENGTH = 2.00  # licon.1c
PRES_LICON_SPACE_LONG = 0.51  # licon.2c
# Magic's cifoutput spaces the slots by 0.52 to meet the contact count of rpm.1g to rpm.1k
PRES_LICON_PITCH_SPACE = 0.52
PRES_LICON_COUNT = dict(zip(RESISTOR_WIDTHS, (1, 1, 2, 4, 8)))  # rpm.1g to rpm.1k

# local interconnect and metals
LI_WIDTH = 0.17  # li.1
LI_ENC_LICON_ONE = 0.08  # li.5
LI_AREA = 0.0561  # li.6
MCON = 0.17  # ct.1
MCON_SPACE = 0.19  # ct.2
MET1_WIDTH = 0.14  # m1.1
MET1_SPACE = 0.14  # m1.2
MET1_ENC_MCON = 0.03  # m1.4
MET1_ENC_MCON_ONE = 0.06  # m1.5
MET1_AREA = 0.083  # m1.6
VIA = 0.15  # via.1a
VIA_SPACE = 0.17  # via.2
MET1_ENC_VIA = 0.055  # via.4a
MET1_ENC_VIA_ONE = 0.085  # via.5a
MET2_WIDTH = 0.14  # m2.1
MET2_SPACE = 0.14  # m2.2
MET2_ENC_VIA = 0.055  # m2.4
MET2_ENC_VIA_ONE = 0.085  # m2.5
MET2_AREA = 0.0676  # m2.6
VIA2 = 0.20  # via2.1a
VIA2_SPACE = 0.20  # via2.2
MET2_ENC_VIA2 = 0.04  # via2.4
MET2_ENC_VIA2_ONE = 0.085  # via2.5
MET3_ENC_VIA2 = 0.065  # m3.4
MET3_WIDTH = 0.30  # m3.1
MET3_SPACE = 0.30  # m3.2
MET3_AREA = 0.24  # m3.6
VIA3 = 0.20  # via3.1
VIA3_SPACE = 0.20  # via3.2
MET3_ENC_VIA3 = 0.06  # via3.4
MET3_ENC_VIA3_ONE = 0.09  # via3.5
MET4_ENC_VIA3 = 0.065  # m4.3
MET4_WIDTH = 0.30  # m4.1
MET4_SPACE = 0.30  # m4.2
MET4_AREA = 0.24  # m4.4a


class CutRule(NamedTuple):
    size: float
    space: float
    below: float
    above: float


# Each enclosure is the larger value the kit asks on two opposite sides, used on all four.
CUT_RULES = {
    "mcon": CutRule(MCON, MCON_SPACE, 0.0, MET1_ENC_MCON_ONE),
    "via": CutRule(VIA, VIA_SPACE, MET1_ENC_VIA_ONE, MET2_ENC_VIA_ONE),
    "via2": CutRule(VIA2, VIA2_SPACE, MET2_ENC_VIA2_ONE, MET3_ENC_VIA2),
    "via3": CutRule(VIA3, VIA3_SPACE, MET3_ENC_VIA3_ONE, MET4_ENC_VIA3),
}

# implants and markers
SDM_ENC_DIFF = 0.125  # nsd.5a, psd.5a, nsd.5b, psd.5b
LVTN_ENC_GATE = 0.18  # lvtn.4b
NWELL_ENC_LVTN = 0.38  # lvtn.10
HVNTM_ENC_DIFF = 0.185  # hvntm.3
LVID_ENC_GATE = 0.10  # Magic cifoutput grows LVID from the native gate by this

# precision resistor (res_xhigh_po)
URPM_WIDTH = 1.27  # urpm.1a
URPM_SPACE = 0.84  # urpm.2
URPM_ENC_PRES = 0.20  # rpm.3
PSDM_ENC_PRES = 0.11  # rpm.4
NPC_ENC_PRES = 0.095  # rpm.5
PRES_SPACE = 0.21  # Magic: poly.2 between precision resistors
# Magic reads the head as poly outside poly.res grown back by this, and reports l with it added
PRES_HEAD_OVERLAP = 0.08

# MIM capacitor (cap_mim_m3_1)
MET3_ENC_CAPM = 0.14  # capm.3
CAPM_ENC_VIA3 = 0.14  # capm.4
