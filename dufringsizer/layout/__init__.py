from .cmim import Cmim, cap_cmim
from .mos import Mos, gate_sizes, mos
from .rppd import Rppd, rppd, rppd_chain
from .shapes import label, rect, region
from .taps import GuardRing, guard_ring, ring_closed, tap
from .tech import LAYERS, RULES, LayoutError, new_layout
from .vias import contacts, cut_boxes, via_stack

__all__ = ["Cmim", "GuardRing", "LAYERS", "LayoutError", "Mos", "RULES", "Rppd", "cap_cmim", "contacts", "cut_boxes",
           "gate_sizes", "guard_ring", "label", "mos", "new_layout", "rect", "region", "ring_closed", "rppd", "rppd_chain",
           "tap", "via_stack"]
