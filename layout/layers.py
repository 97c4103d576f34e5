# ----------------------------------------------------------------------
#  layers.py    SG13G2 GDS layer and datatype numbers
# ----------------------------------------------------------------------
# Numbers from the kit's KLayout layer properties (sg13g2.lyp).

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
NSD         = (7, 0)
PSD         = (14, 0)
CONT        = (6, 0)
NWELL       = (31, 0)
THICKGATEOX = (44, 0)
SALBLOCK    = (28, 0)
METAL1      = (8, 0)
VIA1        = (19, 0)
METAL2      = (10, 0)
VIA2        = (29, 0)
METAL3      = (30, 0)
VIA3        = (49, 0)
METAL4      = (50, 0)
MIM         = (36, 0)
VMIM        = (129, 0)
PRBOUNDARY  = (189, 0)

# pin shapes and labels (datatype 2 pin, 1 label, 25 text)
METAL1_PIN   = (8, 2)
METAL1_LABEL = (8, 1)
METAL1_TEXT  = (8, 25)
METAL2_PIN   = (10, 2)
METAL2_LABEL = (10, 1)
METAL2_TEXT  = (10, 25)
METAL3_PIN   = (30, 2)
METAL3_LABEL = (30, 1)
METAL3_TEXT  = (30, 25)
