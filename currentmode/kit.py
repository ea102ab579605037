"""IHP SG13G2 kit facts"""

# Kit
KIT = "ihp-sg13g2"
SUPPORTED_KITS = (KIT,)
TECHNOLOGY = "sg13g2"
DBU_UM = 0.001
GRID_UM = 0.005

# Devices, um
NMOS_MODEL = "sg13_lv_nmos"
PMOS_MODEL = "sg13_lv_pmos"
MIN_WIDTH_UM = 0.15
MIN_LENGTH_UM = 0.13

# PCells
PCELL_LIBRARY = "SG13_dev"
PTAP_PCELL = "ptap1"
NTAP_PCELL = "ntap1"
NMOS_PCELL = "nmos"
PMOS_PCELL = "pmos"
PCELL_PSD = 300           # the PMOS PCell's pSD beyond its Activ, at most, nm

# Layers, (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
VIA4 = (66, 0)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
METAL5_TEXT = (67, 25)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_TEXT = (126, 25)
TOPMETAL2 = (134, 0)
VMIM = (129, 0)

# Rules, nm
CONTACT = 160             # Cnt.a
CONTACT_SPACE = 200       # Cnt.b is 180
CONTACT_GATE = 110        # Cnt.f
CONTACT_ACTIV = 70        # Cnt.c
GATE_CONTACT_ACTIV = 140  # Cnt.e, a contact on poly to Activ
ACTIV_SPACE = 210         # Act.b
POLY_ENDCAP = 180         # Gat.c
POLY_ACTIV = 70           # Gat.d
POLY_SPACE = 180          # Gat.b
POLY_OVER_CONTACT = 70    # Cnt.d
METAL1_SPACE = 180        # M1.b
METAL1_MIN_AREA = 90000   # M1.d, nm2
METAL2_WIDTH = 200        # M2.a
METAL2_SPACE = 210        # M2.b
METAL2_MIN_LENGTH = 720   # M2.d, 0.144 um2 at the minimum width
METAL3_WIDTH = 200        # M3.a
METAL3_SPACE = 210        # M3.b
METAL3_MIN_LENGTH = 720   # M3.d, 0.144 um2 at the minimum width
VIA = 190                 # V1.a, V2.a
VIA_SPACE = 220           # V1.b, V2.b
VIA_SIDE = 10             # V1.c, Metal1 beside a Via1
VIA_ENDCAP = 50           # V1.c1, M2.c1, V2.c1, M3.c1
NWELL_TAP = 240           # NW.e
NWELL_PTAP = 240          # NW.f, NWell to a ptap outside it
PSD_TAP = 30              # pSD.c1 and pSD.d1
PSD_SPACE = 310           # pSD.b
NTAP_MIN_WIDTH = 1000     # NBL.a, for an ntap1
VIA3_WIDTH = 190          # V3.a, also its maximum
VIA3_SPACE = 220          # V3.b
VIA3_ENCLOSURE = 5        # V3.c, M4.c
VIA3_ENDCAP = 50          # V3.c1, M4.c1
VIA4_WIDTH = 190          # V4.a, also its maximum
VIA4_SPACE = 220          # V4.b
VIA4_ENCLOSURE = 5        # V4.c, M5.c
VIA4_ENDCAP = 50          # V4.c1, M5.c1
METAL4_WIDTH = 200        # M4.a
METAL4_SPACE = 210        # M4.b
METAL4_MIN_AREA = 144000  # M4.d, nm2
METAL5_WIDTH = 200        # M5.a
METAL5_SPACE = 210        # M5.b
METAL5_MIN_AREA = 144000  # M5.d, nm2
TOPVIA1_WIDTH = 420       # TV1.a, also its maximum
TOPVIA1_SPACE = 420       # TV1.b
TOPVIA1_METAL5 = 100      # TV1.c, Metal5 around a TopVia1
TOPVIA1_TOPMETAL1 = 420   # TV1.d, TopMetal1 around a TopVia1
TOPMETAL1_WIDTH = 1640    # TM1.a
TOPMETAL1_SPACE = 1640    # TM1.b
MIM_WIDTH = 1140          # MIM.a
MIM_SPACE = 600           # MIM.b
MIM_METAL5 = 600          # MIM.c, the bottom plate beyond the MIM
MIM_VIA = 360             # MIM.d, the MIM beyond a Vmim or TopVia1
MIM_TOPMETAL1_SPACE = 600  # MIM.e, TopMetal1 outside the MIM to the MIM
MIM_MIN_AREA = 1300000    # MIM.f, nm2
MIM_MAX_AREA = 5625000000  # MIM.g, nm2
VMIM_WIDTH = 420          # TV1.a, as the cmim PCell draws its Vmim
VMIM_SPACE = 840          # the cmim PCell's gap between its Vmim

# MIM capacitor PCell, drawing a cap_cmim
MIM_PCELL = "cmim"
MIM_MODEL = "cap_cmim"
