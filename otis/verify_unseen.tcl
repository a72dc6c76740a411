# verify_unseen.tcl -- otis::verify -unseen N ?-seed S? (S2.7): a seeded
# sample of (cell, state, corner) points that learn never saw, each run
# directly (ngspice .op of the full cell netlist) and judged by S4.1.
#
# learn sweeps devices alone and in series stacks, never a cell in one of
# its states, so every state of every built cell at every built corner is
# a point learn never saw.  The population is those points in a canonical
# order (cells in ::otis::netlist::kit_built order, states in
# ::otis::predict::states order, corners in the order of unseen_corners);
# the draw takes N of them without replacement with a generator written
# here (splitmix64) seeded from the seed alone: from the same population
# the same seed gives the same draw on any machine, commit or day, and
# Tcl's rand/srand, whose state other code shares, are not used.
#
# Messages (errorcode {OTIS KIND N}):
#   85  N is not a positive integer
#   86  N is above the population's size
#   87  the seed is not an integer
#   88  the population, or the points to judge, empty or with a
#       malformed or repeated point
#   89  a drawn point the flow cannot serve: a corner that is not built,
#       a cell not confirmed, or a state predict gave no record for

namespace eval ::otis::verify {
    # The built corners, names of ::otis::kit::corners (their card, VDD
    # and temperature are read there).  S5.2 adds ss and ff.
    variable unseen_corners {tt}
    # The seed of the draw when -seed is not given.
    variable unseen_seed 1
}

# The population: every state of every built cell at every built corner,
# in the canonical order.  Each point is a dict {cell C state {PIN 0/1
# ...} corner K}, the state over the pins of its class's leakage state.
# Each cell's record is read as otis::cells reads it (the kit's plain
# netlist of its flavour, parsed, its class confirmed against its pins).
proc ::otis::verify::unseen_population {} {
    variable unseen_corners
    set recs {}
    foreach cell [::otis::netlist::kit_built] {
        set f [::otis::kit::flavour $cell]
        set rec [::otis::netlist::parse [::otis::kit::netlist $f cdl] $cell]
        set fn [::otis::netlist::function $cell]
        set rec [::otis::netlist::check $rec $fn]
        lappend recs $cell $fn
    }
    set out {}
    foreach {cell fn} $recs {
        foreach state [::otis::netlist::cell_states $fn] {
            foreach corner $unseen_corners {
                lappend out [dict create cell $cell state $state corner $corner]
            }
        }
    }
    return $out
}

# The generator: splitmix64 (Steele, Lea and Flood, "Fast splittable
# pseudorandom number generators", 2014), on Tcl's unbounded integers
# taken modulo 2^64.  Its state is one 64-bit integer, kept by the
# caller: Next STATEVAR returns the next 64-bit output and advances the
# state in the variable STATEVAR of the caller.
namespace eval ::otis::verify::prng {
    variable mask 0xFFFFFFFFFFFFFFFF
}
proc ::otis::verify::prng::Next {statevar} {
    variable mask
    upvar 1 $statevar s
    set s [expr {($s + 0x9E3779B97F4A7C15) & $mask}]
    set z $s
    set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & $mask}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $mask}]
    return [expr {$z ^ ($z >> 31)}]
}
# A uniform integer in 0..K-1 (K >= 1), without modulo bias: outputs at
# or above the largest multiple of K below 2^64 are drawn again.
proc ::otis::verify::prng::Below {statevar k} {
    upvar 1 $statevar s
    set top [expr {(1 << 64) - ((1 << 64) % $k)}]
    while 1 {
        set r [Next s]
        if {$r < $top} {return [expr {$r % $k}]}
    }
}
# The generator's first state for SEED, a decimal integer already
# checked: the first 64 bits of the sha256 of its canonical decimal text
# (no sign for 0 and positive numbers, no leading zeros), so that every
# integer, of any size or sign, seeds a state of its own.
proc ::otis::verify::prng::Seed {seed} {
    regexp {^([-+]?)0*([0-9]+)$} $seed -> sign digits
    if {$sign eq "+" || $digits eq "0"} {set sign ""}
    set hex [::sha2::sha256 -hex "otis-unseen-seed:$sign$digits"]
    return [expr {"0x[string range $hex 0 15]" + 0}]
}

# otis::verify::unseen_draw POPULATION N SEED (pure)
#   N distinct points of POPULATION (a list, as unseen_population gives),
#   drawn without replacement by a partial Fisher-Yates shuffle driven by
#   the generator above seeded by SEED alone; in the order drawn.  N is a
#   positive integer (decimal digits) not above the population's size,
#   SEED a decimal integer (any size or sign), or "" for unseen_seed.
proc ::otis::verify::unseen_draw {population n seed} {
    variable unseen_seed
    if {$seed eq ""} {set seed $unseen_seed}
    if {![regexp {^\+?0*([0-9]+)$} $n -> digits] || $digits == 0} {
        ::otis::Error USAGE 85 "otis::verify -unseen: N '$n' is not a positive integer"
    }
    set n [expr {$digits}]
    if {![regexp {^[-+]?[0-9]+$} $seed]} {
        ::otis::Error USAGE 87 "otis::verify -seed: '$seed' is not an integer"
    }
    set size [llength $population]
    if {$size == 0} {
        ::otis::Error GATE 88 "otis::verify -unseen: the population of (cell, state, corner) points is empty"
    }
    set seen [dict create]
    foreach p $population {
        if {[catch {dict size $p}] || ![dict exists $p cell] || ![dict exists $p state] || ![dict exists $p corner]} {
            ::otis::Error GATE 88 "otis::verify -unseen: population point '$p' is not a dict {cell state corner}"
        }
        set k [list [dict get $p cell] [dict get $p state] [dict get $p corner]]
        if {[dict exists $seen $k]} {
            ::otis::Error GATE 88 "otis::verify -unseen: population point '$k' is there twice"
        }
        dict set seen $k 1
    }
    if {$n > $size} {
        ::otis::Error USAGE 86 "otis::verify -unseen: N '$n' is above the number of points to draw from ($size)"
    }
    set s [prng::Seed $seed]
    set idx {}
    for {set i 0} {$i < $size} {incr i} {lappend idx $i}
    for {set i 0} {$i < $n} {incr i} {
        set j [expr {$i + [prng::Below s [expr {$size - $i}]]}]
        set t [lindex $idx $i]
        lset idx $i [lindex $idx $j]
        lset idx $j $t
    }
    return [lmap i [lrange $idx 0 [expr {$n - 1}]] {lindex $population $i}]
}

# otis::verify::unseen_judge RESULTS (pure)
#   S4.1 over the points of RESULTS, a list of dicts {cell state corner
#   when surrogate direct} (powers in pW), by ::otis::verify::s41 for the
#   points of each corner (s41 keys a point by cell and state).  Returns
#   dict:
#     verdict pass|fail (fail when any point misses)
#     points  the points of s41 in the order of RESULTS, each with its
#             corner: {cell key when surrogate direct err_pW rel limit ok
#             corner state}
#     worst   {value index}: the relative error of greatest magnitude,
#             signed, and its point's index in points
#     misses  the number of points past the limit
proc ::otis::verify::unseen_judge {results} {
    if {[llength $results] == 0} {
        ::otis::Error GATE 88 "S4.1 (unseen): no points to judge"
    }
    set entries [dict create]
    set direct [dict create]
    foreach r $results {
        set c [dict get $r corner]
        set cell [dict get $r cell]
        set k [key [dict get $r state]]
        if {[dict exists $direct $c $cell $k]} {
            ::otis::Error GATE 88 "S4.1 (unseen): point $cell ($k) at $c is there twice"
        }
        dict lappend entries $c [dict create cell $cell when [dict get $r when] \
            state [dict get $r state] value [dict get $r surrogate]]
        dict set direct $c $cell $k [dict get $r direct]
    }
    set judged [dict create]
    set verdict pass
    set misses 0
    dict for {c es} $entries {
        set v [s41 $es [dict get $direct $c]]
        dict set judged $c [dict get $v points]
        incr misses [dict get $v misses]
        if {[dict get $v verdict] ne "pass"} {set verdict fail}
    }
    # Back to the order of RESULTS: s41 gives each corner's points in the
    # order of its entries.
    set points {}
    set at [dict create]
    foreach r $results {
        set c [dict get $r corner]
        set i [expr {[dict exists $at $c] ? [dict get $at $c] : 0}]
        dict set at $c [expr {$i + 1}]
        set p [lindex [dict get $judged $c] $i]
        dict set p corner $c
        dict set p state [dict get $r state]
        lappend points $p
    }
    set worst [::otis::stats::worst [lmap p $points {dict get $p rel}]]
    return [dict create verdict $verdict points $points worst $worst misses $misses]
}

# The lines unseen prints for JUDGED (from unseen_judge), the SEED and N
# used and the population's SIZE (pure).
proc ::otis::verify::unseen_lines {judged seed n size} {
    variable limits
    variable unseen_corners
    set lines {}
    lappend lines "otis::verify -unseen (S2.7): $n of $size (cell, state, corner) points, every state of every built cell at the corner(s) of the draw ([join $unseen_corners {, }]), none of which learn saw; powers in pW; surrogate = this OTIS (predict), direct = ngspice .op of the full netlist"
    lappend lines [format "%-22s %-20s %-6s %10s %10s %9s %s" cell state corner surrogate direct err S4.1]
    foreach p [dict get $judged points] {
        lappend lines [format "%-22s %-20s %-6s %10.3f %10.3f %+8.2f%% %s" \
            [dict get $p cell] [dict get $p when] [dict get $p corner] \
            [dict get $p surrogate] [dict get $p direct] [expr {100 * [dict get $p rel]}] \
            [expr {[dict get $p ok] ? "ok" : "MISS"}]]
    }
    set w [dict get $judged worst]
    set wp [lindex [dict get $judged points] [dict get $w index]]
    lappend lines [format "S4.1 worst error %+.2f%% (%s %s at %s: surrogate %.3f pW, direct %.3f pW)" \
        [expr {100 * [dict get $w value]}] [dict get $wp cell] [dict get $wp when] [dict get $wp corner] \
        [dict get $wp surrogate] [dict get $wp direct]]
    lappend lines [format "S4.1 verdict (limit max(%g%%, %g pW) a point): %d miss(es) of %d points; verdict: %s" \
        [expr {100 * [dict get $limits s41_rel]}] [dict get $limits s41_abs_pW] \
        [dict get $judged misses] [llength [dict get $judged points]] [dict get $judged verdict]]
    lappend lines "unseen draw: seed $seed, N $n"
    return $lines
}

# otis::verify::unseen N SEED -- otis::verify -unseen N ?-seed S?
#   Draws N points (SEED, or unseen_seed when SEED is ""); for each built
#   corner among them, in the order of unseen_corners, runs the flow for
#   the drawn cells only (otis::corner with the corner's card, VDD and
#   temperature from ::otis::kit::corners, otis::cells, otis::learn
#   -stacks {1 2 3}, otis::predict) and a direct run of each drawn state
#   (read with its ground at VDD: the power delivered by VDD and by the
#   inputs held high, S2.8); judges by S4.1 (unseen_judge) and prints
#   unseen_lines.  The user's session (::otis::corner, cells, tables,
#   predicted, learn_stats, written) is put back as it was, also when a
#   step fails; the flow's files (learn's tables, the runs' work
#   folders) go to the folder "unseen" of the run folder, so the files of
#   the user's own learn stay as they were, and the decks are looked up
#   in the user's deck cache (OTIS_CACHE, or the cache of the run folder
#   when it is not set); OTIS_RUN_DIR and OTIS_CACHE are put back too.
#   Errors of the flow (a run that fails, a state that does not hold)
#   are raised as they come.  Returns dict {seed n points worst verdict}.
proc ::otis::verify::unseen {n seed} {
    variable unseen_corners
    variable unseen_seed
    if {$seed eq ""} {set seed $unseen_seed}
    set population [unseen_population]
    set drawn [unseen_draw $population $n $seed]
    set n [llength $drawn]
    foreach p $drawn {
        set c [dict get $p corner]
        if {$c ni $unseen_corners || ![dict exists $::otis::kit::corners $c]} {
            ::otis::Error GATE 89 "otis::verify -unseen: drawn corner '$c' is not a built corner ($unseen_corners)"
        }
    }
    set session {corner cells tables predicted left_out learn_stats written}
    foreach v $session {set saved($v) [set ::otis::$v]}
    set envs {OTIS_RUN_DIR OTIS_CACHE}
    foreach e $envs {
        if {[info exists ::env($e)]} {set env_before($e) $::env($e)}
    }
    set results {}
    try {
        # The deck cache stays the user's (a cache in the run folder
        # included): it is named before the run folder moves.
        set ::env(OTIS_CACHE) [::otis::decks::cache_dir]
        set ::env(OTIS_RUN_DIR) [file join [::otis::decks::run_dir] unseen]
        foreach c $unseen_corners {
            set pts {}
            foreach p $drawn {
                if {[dict get $p corner] eq $c} {lappend pts $p}
            }
            if {[llength $pts] == 0} continue
            set kc [dict get $::otis::kit::corners $c]
            otis::corner $c -models [dict get $kc models] -vdd [dict get $kc vdd] -temp [dict get $kc temp]
            # The drawn cells, in kit_built order.
            set names [lmap p $pts {dict get $p cell}]
            set cells {}
            foreach x [::otis::netlist::kit_built] {
                if {$x in $names} {lappend cells $x}
            }
            otis::cells $cells
            otis::learn -stacks {1 2 3}
            otis::predict -states all
            set runs {}
            set jobs {}
            foreach p $pts {
                set cell [dict get $p cell]
                set state [dict get $p state]
                if {![dict exists $::otis::cells $cell]} {
                    ::otis::Error GATE 89 "otis::verify -unseen: drawn cell $cell was not confirmed by otis::cells"
                }
                if {[dict exists $::otis::left_out $cell]} {
                    ::otis::Error GATE 89 "otis::verify -unseen: drawn cell $cell at $c was left out by predict: [dict get $::otis::left_out $cell]"
                }
                set rec [dict get $::otis::cells $cell]
                set k [key $state]
                set srec ""
                foreach r [dict get $::otis::predicted $cell states] {
                    if {[key [dict get $r pins]] eq $k} {set srec $r; break}
                }
                if {$srec eq ""} {
                    ::otis::Error GATE 89 "otis::verify -unseen: predict gave no record for $cell ($k) at $c"
                }
                lappend runs [list $rec $state VDD ""]
                lappend jobs [list $p $rec $srec]
            }
            foreach job $jobs d [direct_runs $runs] {
                lassign $job p rec srec
                set state [dict get $p state]
                lappend results [dict create cell [dict get $p cell] state $state corner $c \
                    when [::otis::liberty::when_of [dict get $rec function states] $state] \
                    surrogate [dict get $srec power] direct [dict get $d power]]
            }
        }
    } finally {
        foreach v $session {set ::otis::$v $saved($v)}
        foreach e $envs {
            if {[info exists env_before($e)]} {
                set ::env($e) $env_before($e)
            } else {
                unset -nocomplain ::env($e)
            }
        }
        # predict's memo holds tables of the flow above: forget it.
        ::otis::predict::begin
    }
    # Back to the order drawn.
    set byk [dict create]
    foreach r $results {
        dict set byk [list [dict get $r cell] [dict get $r state] [dict get $r corner]] $r
    }
    set ordered [lmap p $drawn {
        dict get $byk [list [dict get $p cell] [dict get $p state] [dict get $p corner]]
    }]
    set judged [unseen_judge $ordered]
    puts [join [unseen_lines $judged $seed $n [llength $population]] \n]
    return [dict create seed $seed n $n points [dict get $judged points] \
        worst [dict get $judged worst] verdict [dict get $judged verdict]]
}
