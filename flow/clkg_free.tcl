# ----------------------------------------------------------------------
#  clkg_free.tcl   CLKG net released to the tree builder
# ----------------------------------------------------------------------
unset_dont_touch [get_nets CLKG]
