# Two commands of the stock global route are wrapped here.
#
# Pin access looks for three access points a pin by default, which took about 4 CPU-minutes.
# It is asked for one, as detailed routing is (DETAILED_ROUTE_ARGS).
rename pin_access stock_pin_access
proc pin_access {args} {
  stock_pin_access -min_access_points 1 {*}$args
}

# The antenna repair tries jumpers before diodes. Two to ten nets repaired that way failed
# again after detailed routing, and the flow then placed diodes and routed a second time, pin
# access included. Diodes alone are asked for, with a margin on the ratio for the nets that
# detailed routing makes longer than their global route.
rename repair_antennas stock_repair_antennas
proc repair_antennas {args} {
  stock_repair_antennas -diode_only -ratio_margin 30 {*}$args
}
