"""palet_lsdn_1 -- level down-shifter 3.3 V -> 1.2 V, X = A.

Double-height cell.  Ports: A (0..VDDH swing), X (0..VDD), VDD, VSS.

VDDH decision: the cell uses no VDDH device, so VDDH is NOT a port of the
schematic, and the layout has no VDDH stripe (a double-height row's VDDH is
a per-cell Metal2 stripe, not an abutting rail).  The thick PMOS MPI has
source and bulk on VDD: its 3.3 V NWell island is tied to VDD (stick file).

Stage 1: thick-oxide inverter on VDD (its gates see up to 3.6 V):
  sg13_hv_nmos 0.75u / sg13_hv_pmos 2.0u, L 0.45u; A -> AB.  With A at VDDH
  the pmos gate is above its source (VDD): it is simply off; the pmos |Vgs|
  never exceeds VDDH, within thick-oxide rating.
Stage 2: sg13_lv inverter on VDD (0.42u / 0.74u, L 0.13u): AB -> X.
4 transistors (2 sg13_hv, 2 sg13_lv).
"""
import hdl21 as h
from hdl21.prefix import n
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS, HV_NMOS, HV_PMOS
from ihp_hdl21.pdk_data import IhpMosParams, IhpMosHvParams


@h.module
class palet_lsdn_1:
    A, X, VDD, VSS = h.Ports(4)
    AB = h.Signal()

    MNI = HV_NMOS(IhpMosHvParams(w=750 * n, l=450 * n))(d=AB, g=A, s=VSS, b=VSS)
    MPI = HV_PMOS(IhpMosHvParams(w=2000 * n, l=450 * n))(d=AB, g=A, s=VDD, b=VDD)
    MNO = LV_NMOS(IhpMosParams(w=420 * n, l=130 * n))(d=X, g=AB, s=VSS, b=VSS)
    MPO = LV_PMOS(IhpMosParams(w=740 * n, l=130 * n))(d=X, g=AB, s=VDD, b=VDD)
