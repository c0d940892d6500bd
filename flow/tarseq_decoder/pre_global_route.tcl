# The flow finds pin access before global routing with three access points a
# pin. The detailed router is given one (DETAILED_ROUTE_ARGS), which takes a
# small part of the time, so the same is done here.
rename pin_access stock_pin_access
proc pin_access {args} {
  stock_pin_access -min_access_points 1 {*}$args
}
