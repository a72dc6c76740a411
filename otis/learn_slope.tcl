# learn_slope.tcl -- the subthreshold slope of each device kind (S4.7),
# read from the device tables that learn makes, and its check against an
# independent gate-voltage sweep (S4.9).
#
# (Filled by the slope work of issue 7.)
namespace eval ::otis::slope {}
