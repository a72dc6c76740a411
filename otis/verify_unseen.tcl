# verify_unseen.tcl -- otis::verify -unseen N ?-seed S? (S2.7): a seeded
# sample of (cell, state, corner) points that learn never saw, each run
# directly and judged by S4.1.
#
# (Filled by the -unseen work of issue 7.)
proc ::otis::verify::unseen {n seed} {
    ::otis::Error NOTBUILT 85 "otis::verify -unseen is not built yet (UNMET.md); otis::verify without it runs every state"
}
