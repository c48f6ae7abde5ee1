source $::env(TIE_PADDING_TCL)

# pin access at its default of three points a pin took two processor minutes on this block, more than
# all the rest of routing, so the flow's own call is held to one point a pin
rename pin_access pin_access_stock
proc pin_access {args} {
  pin_access_stock {*}$args -min_access_points 1
}
