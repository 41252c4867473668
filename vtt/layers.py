"""SG13G2 GDS layers that the generators draw."""

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)
PR_BOUNDARY = (189, 4)

# Device layers kept from the kit's generators; wells and implants are drawn per row.
DEVICE = (ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2)

METALS = {"Metal1": (METAL1, METAL1_PIN, METAL1_TEXT),
          "Metal2": (METAL2, METAL2_PIN, METAL2_TEXT)}
