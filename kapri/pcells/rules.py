"""SG13G2 layers and the design rules that the generators build on, in nm."""

# LAYERS (GDS number, datatype)
ACTIV = (1, 0)
ACTIV_TEXT = (1, 0)  # Magic reads a text on drawn Activ as a diffusion label
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
NWELL = (31, 0)
PR_BOUNDARY = (189, 4)

DBU = 0.001

# FRONT END
ACT_WIDTH = 150            # Act.a
ACT_SPACE = 210            # Act.b
ACT_SD_EXT = 230           # Act.c
ACT_AREA = 122000          # Act.d, 0.122 um2 in nm2
GAT_LENGTH = 130           # L of sg13_lv devices
GAT_SPACE = 180            # Gat.b
GAT_ACT_SPACE = 70         # Gat.d
GAT_ENDCAP = 180           # Gat.c
CNT_SIZE = 160             # Cnt.a
CNT_SPACE = 180            # Cnt.b
CNT_ACT_ENC = 70           # Cnt.c
CNT_GAT_ENC = 70           # Cnt.d
CNT_GATE_ACT_SPACE = 140   # Cnt.e
CNT_GATE_SPACE = 110       # Cnt.f
NW_PACT_ENC = 310          # NW.c
NW_NACT_SPACE = 310        # NW.d
PSD_PACT_ENC = 180         # pSD.c
PSD_NGATE_SPACE = 300      # pSD.j

# BACK END
M1_WIDTH = 160             # M1.a
M1_SPACE = 180             # M1.b
M1_WIDE_SPACE = 220        # M1.e
M1_CNT_ENDCAP = 50         # M1.c1
M1_AREA = 90000            # M1.d, 0.09 um2 in nm2
V1_SIZE = 190              # V1.a
V1_SPACE = 220             # V1.b
V1_M1_ENC = 10             # V1.c
V1_M1_ENDCAP = 50          # V1.c1
M2_WIDTH = 200             # M2.a
M2_SPACE = 210             # M2.b
M2_WIDE_SPACE = 240        # M2.e, beside a line wider than 0.39 um over 1 um
V1_M2_ENC = 5              # M2.c
V1_M2_ENDCAP = 50          # M2.c1

# DERIVED PITCHES
CNT_PITCH = CNT_SIZE + CNT_SPACE
END_DIFF = CNT_GATE_SPACE + CNT_SIZE + CNT_ACT_ENC        # contacted diffusion at a stack end
MID_DIFF = 2 * CNT_GATE_SPACE + CNT_SIZE                  # contacted diffusion between two gates
SERIES_DIFF = GAT_SPACE                                   # uncontacted diffusion between two gates
POLY_PAD = CNT_SIZE + 2 * CNT_GAT_ENC                     # poly landing of a gate contact
