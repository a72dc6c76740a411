# explain.tcl -- otis::explain (S2.5): which paths of a cell state leak,
# and by which mechanism.
#
# (Filled by issue 7.)
namespace eval ::otis::explain {}

otis::Declare explain {
    synopsis {otis::explain CELL STATE ?-full?}
    args {cell state}
    options {{-full flag 0 "print every leaking path (by default those that fit one screen)"}}
    help {Prints, for one state of a chosen cell (STATE in Liberty boolean
syntax over its pins: CLK&!D&QN, CLK * !D * QN), the pin values, the
storage nodes (master and slave) and the nodes driven weakly or left
floating with their solved voltages; each leaking path (its devices,
nodes, current and power), largest first; the total, split into its VDD
and inputs parts (S2.8) and into subthreshold (with DIBL), gate
tunnelling and junction/GIDL (after "Leakage Current in Deep-Submicron
CMOS Circuits", section 2); and the card's flags as read from the card.
Returns the same content as a dict.}
} {
    ::otis::Error NOTBUILT 130 "otis::explain is not built yet"
}
