# ----------------------------------------------------------------------
#  __init__.py     Sizing package of the macro blocks
# ----------------------------------------------------------------------
"""sevnblram sizing: device tables from ngspice sweeps and the per-block sizing scripts."""
