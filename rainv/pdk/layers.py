"""GDS (layer, datatype) pairs of the SKY130 layers that rainv draws.

Drawing shapes sit on the layer's drawing datatype. A pin is drawn twice at the same place: a shape
on datatype 16 (Magic takes ports from it) and a text on datatype 5 (KLayout takes names from it).
"""
from __future__ import annotations

NWELL = (64, 20)
DIFF = (65, 20)         # diffusion of transistors
TAP = (65, 44)          # substrate and well taps
POLY = (66, 20)
LICON = (66, 44)        # contact poly/diff/tap -> li1
LI = (67, 20)           # local interconnect li1
MCON = (67, 44)         # contact li1 -> met1
MET1 = (68, 20)
VIA = (68, 44)          # via1: met1 -> met2
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)         # n+ source/drain implant
PSDM = (94, 20)         # p+ source/drain implant
NPC = (95, 20)          # nitride poly cut, required around poly contacts

LI_PIN = (67, 16)
LI_LABEL = (67, 5)
MET1_PIN = (68, 16)
MET1_LABEL = (68, 5)
MET2_PIN = (69, 16)
MET2_LABEL = (69, 5)

# Metal drawing layer -> its (pin shape, label text) pair.
PIN_OF = {
    LI: (LI_PIN, LI_LABEL),
    MET1: (MET1_PIN, MET1_LABEL),
    MET2: (MET2_PIN, MET2_LABEL),
}
