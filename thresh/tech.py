# SG13G2 layers, grid and rules

# Layers as (layer, datatype), named as in the kit's layer map
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)
PRBOUNDARY = (189, 4)

# Database unit and manufacturing grid, um
# Every feature must lie on the 5 nm grid (SG13G2 Layout Rules, section 3.1).
DBU = 0.001
GRID = 0.005

# Rule values in um from SG13G2 Layout Rules, Rev. 0.4, each named after its rule (ACT_B is Act.b).

# 5.1 NWell
NW_A = 0.62    # NW.a   min. NWell width
NW_C = 0.31    # NW.c   min. NWell enclosure of P+Activ
NW_D = 0.31    # NW.d   min. NWell space to external N+Activ
NW_E = 0.24    # NW.e   min. NWell enclosure of an NWell tie (N+Activ)
NW_F = 0.24    # NW.f   min. NWell space to a substrate tie (P+Activ)

# 5.5 Activ
ACT_A = 0.15   # Act.a  min. Activ width
ACT_B = 0.21   # Act.b  min. Activ space or notch
ACT_C = 0.23   # Act.c  min. Activ drain/source extension
ACT_D = 0.122  # Act.d  min. Activ area, um2

# 5.8 GatPoly
GAT_A = 0.13   # Gat.a  min. GatPoly width (Gat.a1/a2: 1.2 V channel length)
GAT_B = 0.18   # Gat.b  min. GatPoly space or notch
GAT_C = 0.18   # Gat.c  min. GatPoly extension over Activ (end cap)
GAT_D = 0.07   # Gat.d  min. GatPoly space to Activ
GAT_E = 0.09   # Gat.e  min. GatPoly area, um2

# 5.10 pSD
PSD_A = 0.31   # pSD.a  min. pSD width
PSD_B = 0.31   # pSD.b  min. pSD space or notch
PSD_C = 0.18   # pSD.c  min. pSD enclosure of P+Activ in NWell
PSD_C1 = 0.03  # pSD.c1 min. pSD enclosure of P+Activ in PWell
PSD_D = 0.18   # pSD.d  min. pSD space to unrelated N+Activ in PWell
PSD_D1 = 0.03  # pSD.d1 min. pSD space to N+Activ in NWell
PSD_I = 0.30   # pSD.i  min. pSD enclosure of PFET gate
PSD_J = 0.30   # pSD.j  min. pSD space to NFET gate

# 5.14 Cont
CNT_A = 0.16   # Cnt.a  min. and max. Cont width
CNT_B = 0.18   # Cnt.b  min. Cont space
CNT_C = 0.07   # Cnt.c  min. Activ enclosure of Cont
CNT_D = 0.07   # Cnt.d  min. GatPoly enclosure of Cont
CNT_E = 0.14   # Cnt.e  min. Cont on GatPoly space to Activ
CNT_F = 0.11   # Cnt.f  min. Cont on Activ space to GatPoly
CNT_G2 = 0.09  # Cnt.g2 min. pSD overlap of Cont on pSD-Activ

# 5.16 Metal1
M1_A = 0.16    # M1.a   min. Metal1 width
M1_B = 0.18    # M1.b   min. Metal1 space or notch
M1_C = 0.00    # M1.c   min. Metal1 enclosure of Cont
M1_C1 = 0.05   # M1.c1  min. Metal1 endcap enclosure of Cont
M1_D = 0.09    # M1.d   min. Metal1 area, um2
M1_E = 0.22    # M1.e   min. Metal1 space when one line is wider than 0.3 um over a run of more than 1 um

# Derived device pitches, um
SD_END = round(CNT_C + CNT_A + CNT_F, 3)        # 0.34: contacted end diffusion (Cnt.c + Cnt.a + Cnt.f, above Act.c)
SD_SHARED = round(2 * CNT_F + CNT_A, 3)         # 0.38: contacted diffusion between two gates
W_MIN = round(CNT_A + 2 * CNT_C, 3)             # 0.30: narrowest device with contacts on every source and drain
L_MIN = GAT_A                                   # 0.13
POLY_PAD = round(CNT_A + 2 * CNT_D, 3)          # 0.30: GatPoly square around a poly contact

# Double-height row template, um (architecture document, section Double-height template)
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
CELL_HEIGHT = 2 * ROW_HEIGHT
RAIL_HALF = 0.22                                # Metal1 rails are 0.44 um tall, centred on y = 0, 3.78, 7.56
TAP_HALF = 0.15                                 # tap Activ is 0.30 um tall, centred on the rails
TAP_PSD_HALF = round(TAP_HALF + PSD_C1, 3)      # pSD over a substrate tap: 0.18
PSD_OVERHANG = 0.07                             # pSD reaches 0.07 um past the cell sides, as in the kit's rows
NWELL_OVERHANG = 0.24                           # NWell reaches 0.24 um past the cell sides (NW.e)
NWELL_Y = (1.75, 5.81)                          # one NWell band over the middle VDD rail
PMOS_PSD_Y = ((1.75, 3.60), (3.96, 5.81))       # pSD over the two PMOS bands (pSD.d1 to the VDD tap)
PMOS_Y = ((2.06, 3.30), (4.26, 5.50))           # where PMOS Activ may lie (NW.c, pSD.i)
NMOS_Y = ((0.40, 1.44), (6.12, 7.16))           # where NMOS Activ may lie (NW.d, Gat.c + Gat.d to the taps)
VSS_RAILS_Y = (0.0, CELL_HEIGHT)
VDD_RAIL_Y = ROW_HEIGHT


def nm(value_um):
    """Convert um to database units, refusing values off the grid."""
    units = round(value_um / DBU)
    if units % round(GRID / DBU):
        raise ValueError(f"{value_um} um is off the {GRID} um grid")
    return units


def on_grid(value_um):
    return abs(value_um / GRID - round(value_um / GRID)) < 1e-6
