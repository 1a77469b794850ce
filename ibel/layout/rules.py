"""Drawing values for SG13G2, in nm, from the kit's default DRC rule values."""

GRID = 5

# ROW
SITE_WIDTH = 480
ROW_HEIGHT = 3780
RAIL_HALF = 220  # Metal1 rails, centred on the row edges
TAP_HALF = 150  # tap diffusion under each rail
TAP_PITCH = 480
TAP_FIRST = 160
NWELL_BOTTOM = 1750
NWELL_OVERHANG = 240
NWELL_TOP = ROW_HEIGHT + 390

# DIFFUSION AND POLY
GATE_ENDCAP = 180  # Gat.c
ACTIV_EXTENSION = 230  # Act.c
PSD_NFET_GATE_SPACE = 300  # pSD.j
TAP_PSD_GROWTH = 30  # Magic grows pSD this far around substrate taps
POLY_SPACE = 180  # Gat.b
NWELL_ENCLOSE_PDIFF = 310  # NW.c
NWELL_SPACE_NDIFF = 310  # NW.d

# CONTACTS
CONT = 160  # Cnt.a
CONT_SPACE = 180  # Cnt.b
CONT_ACTIV_ENCLOSE = 70  # Cnt.c
CONT_GATE_SPACE = 110  # Cnt.f
M1_CONT_ENDCAP = 50  # M1.c1

# METAL AND VIAS
VIA = 190  # V1.a, V2.a
MAGIC_VIA_BORDER = 5  # Magic draws a via area this much larger than its cut
M1_SPACE = 180  # M1.b
M1_MIN_AREA = 90000  # M1.d, in nm2
M2_SPACE = 210  # M2.b
MN_MIN_AREA = 144000  # Mn.d, in nm2
POLY_ACTIV_SPACE = 70  # Gat.d
PC_ACTIV_SPACE = 140  # Cnt.e
TAP_FET_SPACE = 330  # pSD.i + pSD.d1, and pSD.j + pSD.c1
VIA3_SPACE = 220  # V3.b
VIA3_ENDCAP = 50  # V3.c1, M4.c1
M4_PITCH = 480  # the tech LEF's Metal4 routing pitch, offset 0
M4_WIDE_SPACE = 240  # M4.e
