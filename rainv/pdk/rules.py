"""SKY130 design-rule values (um) that rainv's layout generators use, each with its rule id.

Ids follow the SKY130 periphery rules. Where a deck names a rule differently the comment says
so (the KLayout deck calls the implant rules nsdm.x/psdm.x; Magic prints "diff/tap.x" for difftap.x).
Only rules that the generators need are here; the decks remain the authority.
"""
from __future__ import annotations

GRID = 0.005                  # x.1b: manufacturing grid, every vertex on it

# Wells
NWELL_WIDTH = 0.84            # nwell.1: min width
NWELL_SPACE = 1.27            # nwell.2a: min spacing

# Diffusion and tap
DIFF_WIDTH = 0.15             # difftap.1: min width of diff or tap
DIFFTAP_SPACE = 0.27          # difftap.3: min spacing diff/tap to diff/tap
NWELL_ENC_PDIFF = 0.18        # difftap.8: nwell enclosure of p+ diffusion
NDIFF_NWELL_SPACE = 0.34      # difftap.9: n+ diffusion to nwell spacing
NWELL_ENC_NTAP = 0.18         # difftap.10: nwell enclosure of n+ tap
PTAP_NWELL_SPACE = 0.13       # difftap.11: p+ tap to nwell spacing

# Poly
POLY_WIDTH = 0.15             # poly.1a: min width
POLY_SPACE = 0.21             # poly.2: min spacing
POLY_DIFF_SPACE = 0.075       # poly.4: poly (not gate) to diffusion spacing
POLY_TAP_SPACE = 0.055        # poly.5: poly to tap spacing
DIFF_EXT_GATE = 0.25          # poly.7: diffusion extension beyond the gate (S/D length)
POLY_ENDCAP = 0.13            # poly.8: poly extension beyond the diffusion (end cap)

# Contact licon1 (poly/diff/tap -> li1)
LICON_SIZE = 0.17             # licon.1: exact square size
LICON_SPACE = 0.17            # licon.2: min spacing
LICON_DIFF_ENC = 0.04         # licon.5a: diffusion enclosure of licon
LICON_DIFF_ENC_ONE = 0.06     # licon.5c: diffusion enclosure of licon in one direction
LICON_TAP_ENC_ONE = 0.12      # licon.7: tap enclosure of licon in one direction
LICON_POLY_ENC = 0.05         # licon.8: poly enclosure of licon
LICON_POLY_ENC_ONE = 0.08     # licon.8a: poly enclosure of licon in one direction
POLY_LICON_PSDM_SPACE = 0.11  # licon.9: poly licon to psdm spacing (Magic adds psd.5a: 0.235 to pdiff)
DIFF_LICON_GATE_SPACE = 0.055  # licon.11: diffusion licon to gate spacing
DIFF_LICON_NPC_SPACE = 0.09   # licon.13: diffusion licon to npc spacing (KLayout deck: licon.4)
POLY_LICON_DIFF_SPACE = 0.19  # licon.14: poly licon to diffusion spacing
NPC_ENC_POLY_LICON = 0.10     # licon.15: npc enclosure of poly licon

# Nitride poly cut
NPC_WIDTH = 0.27              # npc.1: min width
NPC_SPACE = 0.27              # npc.2: min spacing

# Source/drain implants (nsdm, psdm)
IMPLANT_WIDTH = 0.38          # nsd.1/psd.1: min width (KLayout deck: nsdm.2/psdm.2)
IMPLANT_SPACE = 0.38          # nsd.2/psd.2: min spacing (KLayout deck: nsdm.1/psdm.1)
IMPLANT_ENC_DIFF = 0.125      # nsd.5a/psd.5a: implant enclosure of diffusion or tap

# Local interconnect li1
LI_WIDTH = 0.17               # li.1: min width
LI_SPACE = 0.17               # li.3: min spacing
LI_ENC_LICON_ONE = 0.08       # li.5: li enclosure of licon in one direction (0 in the other)
LI_AREA = 0.0561              # li.6: min area (um^2)

# Contact mcon (li1 -> met1)
MCON_SIZE = 0.17              # ct.1: exact square size
MCON_SPACE = 0.19             # ct.2: min spacing
# ct.4: li1 must cover mcon (enclosure 0)

# Metal 1
MET1_WIDTH = 0.14             # met1.1: min width
MET1_SPACE = 0.14             # met1.2: min spacing
MET1_ENC_MCON = 0.03          # met1.4: met1 enclosure of mcon
MET1_ENC_MCON_ONE = 0.06      # met1.5: met1 enclosure of mcon in one direction
MET1_AREA = 0.083             # met1.6: min area (um^2)

# Via1 (met1 -> met2)
VIA_SIZE = 0.15               # via.1a: exact square size
VIA_SPACE = 0.17              # via.2: min spacing
MET1_ENC_VIA = 0.055          # via.4a: met1 enclosure of via
MET1_ENC_VIA_ONE = 0.085      # via.5a: met1 enclosure of via in one direction

# Metal 2
MET2_WIDTH = 0.14             # met2.1: min width
MET2_SPACE = 0.14             # met2.2: min spacing
MET2_ENC_VIA = 0.055          # met2.4: met2 enclosure of via
MET2_ENC_VIA_ONE = 0.085      # met2.5: met2 enclosure of via in one direction
MET2_AREA = 0.0676            # met2.6: min area (um^2)

# Via2 (met2 -> met3)
VIA2_SIZE = 0.20              # via2.1a: exact square size
VIA2_SPACE = 0.20             # via2.2: min spacing
MET2_ENC_VIA2 = 0.04          # via2.4: met2 enclosure of via2
MET2_ENC_VIA2_ONE = 0.085     # via2.5: met2 enclosure of via2 in one direction (Magic: via2.4a)

# Metal 3
MET3_WIDTH = 0.30             # met3.1: min width
MET3_SPACE = 0.30             # met3.2: min spacing
MET3_ENC_VIA2 = 0.065         # met3.4: met3 enclosure of via2
MET3_AREA = 0.240             # met3.6: min area (um^2)

# Latch-up (Magic's LU rules)
LU_TAP_DISTANCE = 15.0        # LU.2/LU.3: every diffusion closer than this to a tap of its well
