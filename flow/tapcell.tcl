# Tap cells per docs/conventions.md (tap policy): OpenROAD `tapcell -distance 14`,
# i.e. tap cells at most 28 um apart in a row and every diffusion within 14 um of a tap
# (Magic LU.2/LU.3 want 15 um); every row gets at least one tap (nwell.4).
tapcell \
  -distance 14 \
  -tapcell_master "$::env(TAP_CELL_NAME)"
