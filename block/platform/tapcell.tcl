# tap_1 is the tap and the endcap. tapcell leaves the first distance of a row without a tap and
# then puts one every twice the distance, staggered between rows, so the endcaps close the ends.
tapcell \
  -distance $::env(TAP_DISTANCE) \
  -tapcell_master $::env(TAP_CELL_NAME) \
  -endcap_master $::env(TAP_CELL_NAME)
