# verify_function.tcl -- S4.4: the function a Liberty file writes for a
# sequential cell (its ff group, latch group or statetable, and its
# output's function or state_function) against a transient ngspice run of
# the cell's transistor netlist from the kit.
#
#   ::otis::verify::function CELL LIBFILE
#   ::otis::verify::function_prefetch CELLS LIBFILE
#
# (the second runs the decks of many cells' checks in one batch, at
# OTIS_JOBS at a time, into the deck cache, and judges nothing; a
# caller that checks many cells one by one, as otis::verify does, may
# call it first.)
#
# The Liberty's storage group decides the check: an ff group over the
# clock and one data pin, without clear or preset, the edge check (the
# D flip-flops); any other ff group (the scan flops, the set/reset
# flop), a latch group or a statetable the level check (by input
# vectors).  Either way the expected output at each sample comes from
# evaluating the Liberty's own expressions over the inputs the deck
# drives (with the evaluator below, not the writer's code in
# otis/netlist.tcl), never from the cell's class.
#
# Flip-flops (DFFHQN, DFFHQ, DFFLQN, DFFLQ).  The deck
# (otis/decks/transient.sp) drives the cell's clock with a train of
# rising and falling edges and its data pin with a pattern that changes
# between edges, in two stretches: in the first every falling edge sees
# a data value opposite to the one the last rising edge stored (the
# strong test of a positive-edge flop's inactive edge), in the second
# every rising edge sees the opposite of what the last falling edge
# stored (the same for a negative-edge flop); rising and falling edges
# each see both data values in each stretch (the counts are in the
# comment of `data` below).  The output is sampled shortly before and
# well after each clock edge.  The Liberty's clocked_on, next_state and
# output function are evaluated over the same inputs to give the
# expected output at each sample.
#
# Latches (DHL, DLL) and the clock gate (ICG, every drive and the DC
# variants).  The deck (otis/decks/transient_level.sp) steps the inputs
# through a list of vectors, one input changing at a time (latch_vectors
# for a clock and one data pin, gate_vectors for a clock and two; their
# coverage is in their comments below, counted by tests/function.test,
# function-7.1 and 7.2), and the output is sampled once a vector after
# it settles.  A latch group is evaluated level by level (data_in stored
# while enable is 1, held while it is 0), a statetable by its rows (L, H,
# - over the inputs and the present state; next L, H, N), and the
# output's function or state_function over the inputs and the state.  So
# a latch must follow D at its transparent level and hold at the other
# (a D change while closed must not reach Q), and the clock gate must
# pass CLK only when ENA or SE was high before the rising edge, an
# enable change while CLK is high not reaching GCLK until the next low
# phase: each as its Liberty says.
#
# Scan flops (SDFH, SDFL) and the set/reset flop (DFFASRHQN), every drive.
# The level check again, with seq_vectors for a clock and three more
# inputs (deck otis/decks/transient_seq.sp): a walk that makes every
# single-input change from every one of the 16 vectors once, then a D
# flop's edge stimulus with the second and third inputs high (coverage
# in its comment, counted by function-7.21 and 7.22).  The ff group is
# evaluated vector by vector (fn::store_expect): an active edge
# (clocked_on false before, true after) stores next_state; clear alone
# gives IQ 0, preset alone IQ 1, both what clear_preset_var1/2 give IQ
# and IQN; clear and preset override the clock, and after a release the
# storage holds until the next active edge; a release of both at one
# instant leaves it unknown (x, not judged) until the next active edge
# (the Liberty says nothing of it; the stimulus changes one input at a
# time, so it does not happen there).  So a scan flop must take D with
# SE low and SI with SE high at each of the 8 values of D, SE, SI at its
# active edge, D unlike SI among them, and hold across its inactive
# edges; the set/reset flop must be cleared and set at both clock levels
# and across an active edge with D unlike the forced value, give with
# both active what the Liberty writes (QN = IQN = clear_preset_var2),
# and keep the value of the one released last.
#
# What counts as a failure (never a pass), the terms of the verdict in
# fn::judge (edges) and fn::level_judge (levels):
#   - a sample whose simulated output is not within 10% of VDD of a rail,
#     on either side of it (at 0.7 V: outside -0.07..0.07 V and
#     0.63..0.77 V), is undecided;
#   - a sample whose simulated level differs from the Liberty's, where
#     the Liberty defines it (an undecided sample there counts here too);
#   - edges: an edge that the Liberty's clocked_on does not make active
#     (for clocked_on "CLK": every falling edge) across which the
#     simulated level changes (an undecided level on one side counts as
#     a change); levels: an input change across which the Liberty keeps
#     the output's value (defined before and after, the same), after
#     which the simulated output leaves that level (out of its rail
#     band) at any point read every 2 ps up to the next sample;
#   - no sample at which the Liberty defines the output at all;
#   - levels, an ff group: no sample compared at an active edge; with a
#     clear, none compared with clear alone active; with a preset, none
#     with preset alone; with both, none with both active (a
#     clear_preset_var X, or none written, leaves the output undefined
#     there: what both active do is then not written, a fail).
# A check that cannot be made (the cell or Liberty lacks what is needed,
# a statetable has no single next state for a vector the deck drives,
# a clear_preset_var outside L H N T X, ngspice fails, its waveform
# cannot be read or is cut short) is an OTIS error.
#
# Measured, 2026-12-17 (the runs are told in the decks' headers): the
# 48 latches and clock gates passed, 48 of 48 in each of three sessions
# of a script that writes their Liberty by the S1 session and checks
# each (transient_level.sp); and otis::verify of the 72 built cells at tt
# (tests/common.tcl's ::otis_test::pipeline, run by tests/function.test
# with OTIS_JOBS=2) passed this check on all 72, flip-flops included;
# since the 27 below were built, of the 99 (the same, a whole run of
# tests/function.test), 99 of 99.
# The 27 scan and set/reset flops (SDFH, SDFL x1-x4, DFFASRHQN x1, in R,
# L, SL) passed, 27 of 27 in each of two sessions of a script that
# writes their Liberty by the S1 session, runs
# ::otis::verify::function_prefetch of the 27 and checks each
# (transient_seq.sp; the deck text of the first differing only in its
# header); the second, every deck run anew, took 59 s for the 27 runs
# (OTIS_JOBS=2, a machine shared with other jobs) and 8 s for the 27
# checks.  The same script over all 99 built cells (::otis::netlist::
# kit_built), decks from the cache: 99 of 99 passed, the checks 12 s.
# Not checked here: the clock_gating_integrated_cell category and the
# clock_gate_* pin attributes (only the statetable and GCLK's
# state_function are judged); a clear or preset on a latch group is
# evaluated (store_expect) but no built class has one, so none has been
# run against a netlist; releasing clear and preset at one instant (see
# above); setup, hold, recovery and removal times (every input change
# is 250 ps from the next).
#
# Error numbers 70-79, 165 and 166.

namespace eval ::otis::verify::fn {
    # Stimulus timing, in seconds.  A 7 nm flop at 0.7 V switches its
    # output in some tens of ps after the clock edge; half a clock period
    # of 500 ps leaves room for the data to settle (it changes 250 ps
    # after each edge, so 250 ps before the next) and for the output to
    # settle before it is sampled 200 ps after the edge.  tstep and tmax
    # are the transient's print step and longest step; why tmax is 2 ps
    # (a 5 ps step failed on 18 of the 24 flip-flops) is told in the
    # deck template, otis/decks/transient.sp.
    variable timing {
        half   500e-12
        slew   20e-12
        dshift 250e-12
        before 50e-12
        after  200e-12
        cload  1e-15
        tstep  1e-12
        tmax   2e-12
    }
    # Data value at each clock edge, edge 0 first.  Edges alternate
    # rising (even index) and falling (odd index), starting from a low
    # clock; 22 edges, 11 of each kind.  An inactive edge tests the
    # flop's hold only when its data is opposite to the stored value, so
    # the pattern has two stretches, each of which gives each kind of
    # flop both data values at its active edges and a stored value kept
    # and overwritten both ways:
    #   edges 0-13  (0 1 1 0 0 1 0 1 1 0 1 0 0 1): each falling edge
    #     sees the opposite of the value the rising edge before it stored;
    #     rising edges 0-12 see 0 1 0 0 1 1 0, falling edges 1-13 see
    #     1 0 1 1 0 0 1;
    #   edges 14-21 (0 0 1 0 1 1 0 1): each rising edge sees the opposite
    #     of the value the falling edge before it stored; rising edges
    #     14-20 see 0 1 1 0, falling edges 15-21 see 0 0 1 1.
    # Counted over the edges that fn::judge judges (every edge but edge
    # 0):
    #   positive-edge flop (active at the 11 rising edges): 9 of its 11
    #     falling edges see data opposite to the stored value (all 7 of
    #     the first stretch, 2 of the 4 of the second); at the 10 rising
    #     edges after edge 0 the stored value is kept at 0 twice, kept at
    #     1 twice, set 0 to 1 three times and 1 to 0 three times;
    #   negative-edge flop (active at the 11 falling edges): 6 of its 10
    #     judged rising edges see data opposite to the stored value (2 of
    #     the 6 of the first stretch, all 4 of the second); at the 10
    #     falling edges after edge 1 (its first, which stores into an
    #     unknown state) kept at 0 twice, at 1 twice, set 0 to 1 three
    #     times and 1 to 0 three times.
    # tests/function.test (function-1.4) computes these counts from
    # `edges` and asserts them.
    variable data {0 1 1 0 0 1 0 1 1 0 1 0 0 1  0 0 1 0 1 1 0 1}
    # A simulated level within this fraction of VDD from a rail is that
    # rail's logic value; anything else is undecided.
    variable rail_band 0.10
}

# ---------------------------------------------------------------------
# Liberty boolean expressions
# ---------------------------------------------------------------------
# Operators, from the tightest: postfix ' and prefix ! (not), ^ (xor),
# & * or juxtaposition (and), | + (or); parentheses; constants 0 and 1.

proc ::otis::verify::fn::Tokens {text} {
    set toks {}
    set s [string trim $text]
    while {$s ne ""} {
        if {[regexp {^\s+(.*)$} $s -> s]} continue
        if {[regexp {^([A-Za-z_][A-Za-z0-9_.\[\]]*|[01]|[!'&*|+^()])(.*)$} $s -> tok s]} {
            lappend toks $tok
            continue
        }
        ::otis::Error FUNCTION 73 "cannot read boolean expression '$text' at '[string range $s 0 9]'"
    }
    if {[llength $toks] == 0} {
        ::otis::Error FUNCTION 73 "empty boolean expression"
    }
    return $toks
}

# Evaluate TEXT with ENV (dict name -> 0, 1 or x).  Returns 0, 1, or x
# when a name it uses is x.  An unknown name or a syntax error is an
# OTIS error.
proc ::otis::verify::fn::eval_bool {text env} {
    variable P
    set P [dict create toks [Tokens $text] i 0 env $env text $text]
    set v [Or]
    if {[dict get $P i] < [llength [dict get $P toks]]} {
        ::otis::Error FUNCTION 73 "boolean expression '$text': unexpected '[lindex [dict get $P toks] [dict get $P i]]'"
    }
    return $v
}

proc ::otis::verify::fn::Peek {} {
    variable P
    return [lindex [dict get $P toks] [dict get $P i]]
}
proc ::otis::verify::fn::Next {} {
    variable P
    set t [Peek]
    dict incr P i
    return $t
}
proc ::otis::verify::fn::Op2 {op a b} {
    if {$a eq "x" || $b eq "x"} {
        # A known dominant operand decides and/or even so.
        if {$op eq "&" && ($a eq "0" || $b eq "0")} {return 0}
        if {$op eq "|" && ($a eq "1" || $b eq "1")} {return 1}
        return x
    }
    switch -- $op {
        & {return [expr {$a && $b}]}
        | {return [expr {$a || $b}]}
        ^ {return [expr {$a != $b}]}
    }
}
proc ::otis::verify::fn::Not {a} {
    if {$a eq "x"} {return x}
    return [expr {!$a}]
}
proc ::otis::verify::fn::Or {} {
    set v [And]
    while {[Peek] in {| +}} {
        Next
        set v [Op2 | $v [And]]
    }
    return $v
}
proc ::otis::verify::fn::And {} {
    set v [Xor]
    while 1 {
        set t [Peek]
        if {$t in {& *}} {
            Next
        } elseif {$t eq "" || $t in {| + ^ ) '}} {
            break
        }
        # Juxtaposition (a space) is an and as well.
        set v [Op2 & $v [Xor]]
    }
    return $v
}
proc ::otis::verify::fn::Xor {} {
    set v [Unary]
    while {[Peek] eq "^"} {
        Next
        set v [Op2 ^ $v [Unary]]
    }
    return $v
}
proc ::otis::verify::fn::Unary {} {
    variable P
    set t [Next]
    if {$t eq "!"} {
        set v [Not [Unary]]
    } elseif {$t eq "("} {
        set v [Or]
        if {[Next] ne ")"} {
            ::otis::Error FUNCTION 73 "boolean expression '[dict get $P text]': '(' not closed"
        }
    } elseif {$t in {0 1}} {
        set v $t
    } elseif {[regexp {^[A-Za-z_]} $t]} {
        if {![dict exists [dict get $P env] $t]} {
            ::otis::Error FUNCTION 73 "boolean expression '[dict get $P text]': unknown name '$t' (known: [join [dict keys [dict get $P env]] {, }])"
        }
        set v [dict get [dict get $P env] $t]
    } else {
        ::otis::Error FUNCTION 73 "boolean expression '[dict get $P text]': unexpected '[expr {$t eq "" ? "end" : $t}]'"
    }
    while {[Peek] eq "'"} {
        Next
        set v [Not $v]
    }
    return $v
}

# ---------------------------------------------------------------------
# The Liberty's view of the cell
# ---------------------------------------------------------------------

# The function view of CELL in the Liberty dict LIB (as read by
# ::otis::liberty::read), by the kind of its storage group:
#   ff          {kind ff vars {IQ IQN} clocked_on .. next_state ..
#                inputs {..} output PIN function TEXT}
#   latch       {kind latch vars {IQ IQN} enable .. data_in ..
#                inputs {..} output PIN function TEXT}
# (an ff or latch group's clear, preset, clear_preset_var1 and
# clear_preset_var2, where the Liberty writes them, are in its view under
# those names; a clear_preset_var is one of L, H, N, T, X, and is written
# only beside both a clear and a preset: else an OTIS error 165)
#   statetable  {kind statetable vars {NODE} table_inputs {..} table
#                {{{L|H|- ..} PRESENT NEXT} ..} inputs {..} output PIN
#                function TEXT}
# (a statetable's output has a state_function; its internal node is a
# pin of direction internal, allowed only as the statetable's node).
proc ::otis::verify::fn::lib_view {lib cell path} {
    if {![dict exists $lib cells $cell]} {
        ::otis::Error LIBERTY 78 "$path has no cell $cell (it has: [join [dict keys [dict get $lib cells]] {, }])"
    }
    set rec [dict get $lib cells $cell]
    set seq [expr {[dict exists $rec seq] ? [dict get $rec seq] : ""}]
    if {$seq eq "" || ![dict exists $seq kind]} {
        ::otis::Error LIBERTY 78 "$path: cell $cell has no ff, latch or statetable group"
    }
    set kind [dict get $seq kind]
    set vars [dict get $seq vars]
    switch -- $kind {
        ff - latch {
            set need [expr {$kind eq "ff" ? {clocked_on next_state} : {enable data_in}}]
            set cp {}
            foreach k {clear preset} {
                if {[dict exists $seq $k]} {
                    if {[string trim [dict get $seq $k]] eq ""} {
                        ::otis::Error LIBERTY 78 "$path: cell $cell: $kind group has an empty $k"
                    }
                    lappend cp $k [dict get $seq $k]
                }
            }
            foreach k {clear_preset_var1 clear_preset_var2} {
                if {![dict exists $seq $k]} continue
                set v [string trim [dict get $seq $k] "\" "]
                if {$v ni {L H N T X}} {
                    ::otis::Error LIBERTY 165 "$path: cell $cell: $kind attribute $k is '$v', not one of L, H, N, T, X"
                }
                if {![dict exists $cp clear] || ![dict exists $cp preset]} {
                    ::otis::Error LIBERTY 165 "$path: cell $cell: $kind group has $k without both a clear and a preset"
                }
                lappend cp $k $v
            }
            foreach k $need {
                if {![dict exists $seq $k] || [string trim [dict get $seq $k]] eq ""} {
                    ::otis::Error LIBERTY 78 "$path: cell $cell: $kind group has no $k"
                }
            }
            if {[llength $vars] != 2} {
                ::otis::Error LIBERTY 78 "$path: cell $cell: $kind group names '$vars', not two variables"
            }
            set fattrs {function}
        }
        statetable {
            if {[llength $vars] != 1} {
                ::otis::Error FUNCTION 72 "$path: cell $cell: statetable of [llength $vars] internal nodes '$vars'; the function check covers one"
            }
            if {[llength [dict get $seq table]] == 0} {
                ::otis::Error LIBERTY 78 "$path: cell $cell: statetable has no rows"
            }
            set need {}
            set fattrs {state_function function}
        }
        default {
            ::otis::Error FUNCTION 72 "$path: cell $cell has a $kind group; the function check covers ff, latch and statetable groups"
        }
    }
    set inputs {}
    set outputs {}
    dict for {pin attrs} [dict get $rec pins] {
        set dir [expr {[dict exists $attrs direction] ? [dict get $attrs direction] : ""}]
        switch -- $dir {
            input {lappend inputs $pin}
            output {
                set text ""
                foreach a $fattrs {
                    if {[dict exists $attrs $a] && [string trim [dict get $attrs $a]] ne ""} {
                        set text [dict get $attrs $a]
                        break
                    }
                }
                if {$text eq ""} {
                    ::otis::Error LIBERTY 78 "$path: cell $cell: output pin $pin has no [join $fattrs { or }]"
                }
                lappend outputs $pin $text
            }
            internal {
                if {$kind ne "statetable" || $pin ni $vars} {
                    ::otis::Error FUNCTION 72 "$path: cell $cell: internal pin $pin is not the node of a statetable; the function check covers input and output pins"
                }
            }
            default {
                ::otis::Error FUNCTION 72 "$path: cell $cell: pin $pin has direction '$dir'; the function check covers input and output pins"
            }
        }
    }
    if {[llength $outputs] != 2} {
        ::otis::Error FUNCTION 72 "$path: cell $cell has [expr {[llength $outputs] / 2}] output pins; the function check covers one"
    }
    set tail [list inputs $inputs output [lindex $outputs 0] function [lindex $outputs 1]]
    switch -- $kind {
        ff {
            return [dict create kind $kind vars $vars \
                clocked_on [dict get $seq clocked_on] next_state [dict get $seq next_state] {*}$cp {*}$tail]
        }
        latch {
            return [dict create kind $kind vars $vars \
                enable [dict get $seq enable] data_in [dict get $seq data_in] {*}$cp {*}$tail]
        }
        statetable {
            set tin [dict get $seq inputs]
            foreach p $tin {
                if {$p ni $inputs} {
                    ::otis::Error LIBERTY 78 "$path: cell $cell: statetable input $p is not an input pin (inputs: [join $inputs {, }])"
                }
            }
            return [dict create kind $kind vars $vars \
                table_inputs $tin table [dict get $seq table] {*}$tail]
        }
    }
}

# ---------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------

# The edges of the stimulus: list of dicts {t T kind rise|fall clk_before
# clk_after d D}.
proc ::otis::verify::fn::edges {} {
    variable timing
    variable data
    set half [dict get $timing half]
    set out {}
    set k 0
    foreach d $data {
        set rise [expr {$k % 2 == 0}]
        lappend out [dict create t [expr {($k + 1) * $half}] \
            kind [expr {$rise ? "rise" : "fall"}] \
            clk_before [expr {$rise ? 0 : 1}] clk_after [expr {$rise ? 1 : 0}] d $d]
        incr k
    }
    return $out
}

# PWL source text for NODE from a list of {time level} steps (level 0/1)
# with transitions of `slew` starting at each step time.
proc ::otis::verify::fn::Pwl {name node steps vdd} {
    variable timing
    set slew [dict get $timing slew]
    lassign [lindex $steps 0] t0 l0
    set pts [list 0 [expr {$l0 * $vdd}]]
    set level $l0
    foreach step [lrange $steps 1 end] {
        lassign $step t l
        if {$l == $level} continue
        lappend pts [format %.6g $t] [expr {$level * $vdd}] \
            [format %.6g [expr {$t + $slew}]] [expr {$l * $vdd}]
        set level $l
    }
    return "v$name $node 0 PWL([join $pts { }])"
}

# Deck text for CELL (kit subckt text SUBCKT, its pin order PINS) with
# clock pin CLK and data pin DATA, output OUT, at corner CORNER.
proc ::otis::verify::fn::deck {cell subckt pins clk data out corner} {
    variable timing
    set vdd [dict get $corner vdd]
    set edges [edges]
    set clk_steps [list [list 0 0]]
    set d_steps [list [list 0 [dict get [lindex $edges 0] d]]]
    foreach e $edges {
        lappend clk_steps [list [dict get $e t] [dict get $e clk_after]]
        lappend d_steps [list [expr {[dict get $e t] - [dict get $timing dshift]}] [dict get $e d]]
    }
    set sources [join [list [Pwl [string tolower $clk] $clk $clk_steps $vdd] \
        [Pwl [string tolower $data] $data $d_steps $vdd]] \n]
    set tstop [expr {[dict get [lindex $edges end] t] + [dict get $timing after] + 4 * [dict get $timing slew]}]
    set map [dict create \
        CELL $cell CORNER [dict get $corner name] CARD [dict get $corner models] \
        VDD [dict get $corner vdd] TEMP [dict get $corner temp] \
        CLOAD [format %gf [expr {[dict get $timing cload] * 1e15}]] \
        SUBCKT $subckt SOURCES $sources NODES [join $pins] \
        LOADS "cload_[string tolower $out] $out 0 [format %gf [expr {[dict get $timing cload] * 1e15}]]" \
        OSDI [::otis::kit::osdi] \
        TSTEP [format %g [dict get $timing tstep]] TSTOP [format %.6g $tstop] \
        TMAX [format %g [dict get $timing tmax]] \
        VECTORS "v($clk) v($data) v($out)"]
    return [list [::otis::decks::render transient.sp $map] $tstop]
}

# ---------------------------------------------------------------------
# Waveform
# ---------------------------------------------------------------------

# Value of column COL at time T in ROWS (sorted by time in column 0),
# straight-line between rows; before the first row or after the last,
# that row's value.
proc ::otis::verify::fn::At {rows col t} {
    set first [lindex $rows 0]
    set last [lindex $rows end]
    if {$t <= [lindex $first 0]} {return [lindex $first $col]}
    if {$t >= [lindex $last 0]} {return [lindex $last $col]}
    return [::otis::table::interp1 [lmap r $rows {lindex $r 0}] [lmap r $rows {lindex $r $col}] $t 1]
}

# Logic level of voltage V at supply VDD: 0, 1 or x (undecided).
proc ::otis::verify::fn::level {v vdd} {
    variable rail_band
    set band [expr {$rail_band * $vdd}]
    if {abs($v) <= $band} {return 0}
    if {abs($v - $vdd) <= $band} {return 1}
    return x
}

# Read the waveform OUTFILE that the deck's wrdata wrote, for the cell's
# clock CLK, data DATA and output OUT, from a deck that stops at TSTOP, at
# supply VDD.  Returns dict {rows ROWS cols {PIN column ...}}.  Each of
# these is an OTIS error 75, never a value: a file that cannot be read
# (missing, a row of the wrong length, a value that is not a number), a
# first column that is not time, a missing v(PIN) column, fewer than two
# rows, times that go backwards, a waveform that ends before TSTOP, and an
# input whose level at a sample time is not what the deck drives (a check
# that the columns were read as meant).
proc ::otis::verify::fn::read_wave {outfile clk data out tstop vdd} {
    variable timing
    set w [ReadCols $outfile [list $clk $data $out] $tstop]
    set checks {}
    foreach e [edges] {
        set ta [expr {[dict get $e t] + [dict get $timing after]}]
        lappend checks [list $ta $clk [dict get $e clk_after]] [list $ta $data [dict get $e d]]
    }
    CheckInputs $outfile $w $checks $vdd
    return $w
}

# The waveform OUTFILE with a column v(PIN) for each of PINS, ending at
# TSTOP or later: dict {rows ROWS cols {PIN column ...}}; each fault that
# read_wave names, but the inputs' levels, is an OTIS error 75.
proc ::otis::verify::fn::ReadCols {outfile pins tstop} {
    if {[catch {::otis::decks::read_wrdata $outfile} w opts]} {
        if {[lindex [dict get $opts -errorcode] 0] eq "OTIS"} {
            ::otis::Error RUN 75 "waveform of the function check cannot be read: $w"
        }
        return -options $opts $w
    }
    set names [lmap n [dict get $w names] {string tolower $n}]
    set rows [dict get $w rows]
    set cols {}
    foreach pin $pins {
        set i [lsearch -exact $names "v([string tolower $pin])"]
        if {$i < 0} {
            ::otis::Error RUN 75 "$outfile: no column v($pin) (columns: [join $names])"
        }
        dict set cols $pin $i
    }
    if {[lindex $names 0] ne "time" || [llength $rows] < 2} {
        ::otis::Error RUN 75 "$outfile: not a transient waveform (columns: [join $names], [llength $rows] rows)"
    }
    set last -Inf
    foreach r $rows {
        if {[lindex $r 0] < $last} {
            ::otis::Error RUN 75 "$outfile: time goes back from $last s to [lindex $r 0] s"
        }
        set last [lindex $r 0]
    }
    if {[lindex $rows end 0] < $tstop * (1 - 1e-6)} {
        ::otis::Error RUN 75 "$outfile: waveform ends at [lindex $rows end 0] s, before the deck's stop time $tstop s"
    }
    return [dict create rows $rows cols $cols]
}

# Each of CHECKS, {T PIN LEVEL}, must find PIN at LEVEL (0 or 1) at time
# T in the waveform W (of ReadCols); else an OTIS error 75.
proc ::otis::verify::fn::CheckInputs {outfile w checks vdd} {
    set rows [dict get $w rows]
    set cols [dict get $w cols]
    # Each input's column as a function of time (Column: a bisection, not
    # a pass over every row for each check).
    set wave [dict create]
    foreach c $checks {
        set pin [lindex $c 1]
        if {![dict exists $wave $pin]} {
            dict set wave $pin [Column $rows [dict get $cols $pin]]
        }
    }
    foreach c $checks {
        lassign $c t pin want
        set got [level [{*}[dict get $wave $pin] $t] $vdd]
        if {$got ne $want} {
            ::otis::Error RUN 75 "$outfile: input $pin is '$got' at $t s where the deck drives $want"
        }
    }
}

# ---------------------------------------------------------------------
# The judgement (no simulator here: WAVE is a function of time)
# ---------------------------------------------------------------------

# judge VIEW CLK DATA WAVE VDD
#   VIEW   the Liberty view (lib_view)
#   CLK DATA  the cell's clock and data pin names
#   WAVE   a command prefix: {*}$WAVE T returns the output voltage at T
#   VDD    the supply
# Returns the result dict of ::otis::verify::function (without deck
# facts).
proc ::otis::verify::fn::judge {view clk data wave vdd} {
    variable timing
    lassign [dict get $view vars] iq iqn
    set state x
    set samples {}
    set mismatches 0
    set undecided 0
    set compared 0
    set inactive 0
    set inactive_changed 0
    set active 0
    set first 1
    foreach e [edges] {
        set t [dict get $e t]
        set d [dict get $e d]
        set cb [dict get $e clk_before]
        set ca [dict get $e clk_after]
        # Liberty: is this edge active?
        set co_b [eval_bool [dict get $view clocked_on] [dict create $clk $cb $data $d $iq $state $iqn [Not $state]]]
        set co_a [eval_bool [dict get $view clocked_on] [dict create $clk $ca $data $d $iq $state $iqn [Not $state]]]
        set is_active [expr {$co_b eq "0" && $co_a eq "1"}]
        if {$co_b eq "x" || $co_a eq "x"} {
            ::otis::Error FUNCTION 73 "clocked_on '[dict get $view clocked_on]' does not depend on the pins alone"
        }
        set state_b $state
        if {$is_active} {
            incr active
            set state [eval_bool [dict get $view next_state] [dict create $clk $cb $data $d $iq $state $iqn [Not $state]]]
        }
        set rows {}
        foreach {when tt clkv st} [list before [expr {$t - [dict get $timing before]}] $cb $state_b \
                                        after  [expr {$t + [dict get $timing after]}]  $ca $state] {
            if {$first && $when eq "before"} continue
            set env [dict create $clk $clkv $data $d $iq $st $iqn [Not $st]]
            set lib [eval_bool [dict get $view function] $env]
            set v [{*}$wave $tt]
            set sim [level $v $vdd]
            if {$sim eq "x"} {
                incr undecided
            }
            if {$lib ne "x"} {
                incr compared
                if {$sim ne $lib} {incr mismatches}
            }
            set rec [list [format %.4g $tt] $clkv $d $sim $lib [format %.4f $v]]
            lappend samples $rec
            lappend rows $rec
        }
        # An edge that the Liberty does not make active must change
        # nothing in the simulation.
        if {!$is_active && !$first} {
            incr inactive
            lassign $rows b a
            if {[lindex $b 3] ne [lindex $a 3]} {incr inactive_changed}
        }
        set first 0
    }
    set ok [expr {$compared > 0 && $mismatches == 0 && $undecided == 0 && $inactive_changed == 0}]
    return [dict create verdict [expr {$ok ? "pass" : "fail"}] samples $samples \
        mismatches $mismatches undecided $undecided compared $compared \
        active_edges $active inactive_edges $inactive inactive_changed $inactive_changed]
}

# ---------------------------------------------------------------------
# Latches and the clock gate: a level-sensitive check
# ---------------------------------------------------------------------
# The stimulus is a list of input vectors, each held for `step`; from
# one vector to the next exactly one input changes (so that no data
# change races a clock edge: each is a full step from the other), with
# the same `slew` as the flop check.  The output is sampled once a
# vector, `settle` after the change that starts it (vector 0: `settle`
# after time 0, from the operating point).  The Liberty's storage group
# is evaluated over the same vectors in order (fn::level_expect): a
# latch stores data_in while enable is 1 and holds while it is 0; a
# statetable takes the row that matches the inputs and the present
# state, its next state L, H or N (hold), until the state is stable.
# The output's function (or state_function) over the inputs and the
# state gives the expected level at each sample.

namespace eval ::otis::verify::fn {
    # step: how long each vector is held; settle: from the change to the
    # sample; scan: the grid on which the output is read between a change
    # and its sample where the Liberty keeps the output's value (the
    # fifth term of level_judge).  The measured delays (the header of
    # otis/decks/transient_level.sp) leave the margin.
    variable level_timing {
        step   250e-12
        settle 200e-12
        scan   2e-12
    }
    # The vectors {CLK D} for a cell with a clock and one data input (the
    # latches; the same stimulus whatever the enable's sense).  D changes
    # while CLK is high and while it is low, up and down, with the value
    # held by a latch closed at that level 0 and 1; CLK rises and falls
    # with D 0 and 1, and opens each latch onto a held value equal and
    # opposite to D both ways (counted in tests/function.test,
    # function-7.1).
    variable latch_vectors {
        {0 0} {0 1} {1 1} {1 0} {1 1} {1 0} {0 0} {0 1} {0 0} {1 0} {1 1}
        {0 1} {0 0} {0 1} {0 0} {1 0} {1 1} {1 0} {0 0} {0 1} {1 1} {1 0}
    }
    # The vectors {CLK A B} for a cell with a clock and two more inputs
    # (the clock gate: A ENA, B SE, in the order of the class's pins).
    # CLK rises with {A B} at 00, 10, 01, 00, 11 and 00 again, each set
    # while CLK was low; while CLK is high A and B each rise with the
    # gate closed (output low) and fall with it open (output high), and
    # the next rising edge shows the new value; while CLK is low A and B
    # each rise and fall, and a pulse of each that ends before the edge
    # (counted in function-7.2).
    variable gate_vectors {
        {0 0 0} {1 0 0} {1 1 0} {0 1 0} {1 1 0} {1 0 0} {0 0 0} {1 0 0} {1 0 1}
        {0 0 1} {1 0 1} {1 0 0} {0 0 0} {1 0 0} {0 0 0} {0 1 0} {0 1 1} {1 1 1}
        {1 0 1} {1 0 0} {0 0 0} {0 1 0} {0 0 0} {0 0 1} {0 0 0} {1 0 0}
    }
}

namespace eval ::otis::verify::fn {
    # The vectors {CLK A B C} for a cell with a clock and three more
    # inputs (the scan flops: A D, B SE, C SI; the set/reset flop: A D,
    # B RESETN, C SETN; in the order of the class's pins), 86 in all, one
    # input changing at a time.  Vectors 0-64: a walk over the 16 vectors
    # that makes each of the 64 single-input changes from each vector
    # exactly once (an Euler circuit of the 4-cube, each edge taken both
    # ways), from and back to all 0.  So the clock rises and falls once
    # with each of the 8 values of {A B C}, and each of A, B, C rises and
    # falls once under each of the 8 values of the clock and the other
    # two.
    # Vectors 65-85: B and C rise (65, 66), then with both high the clock
    # and A alone (67-85), as a D flop's edge stimulus: A changes while
    # the clock is high and while it is low, the clock rises with A equal
    # to and unlike the value stored, and falls with A unlike it (for
    # the set/reset flop these are its only edges free of clear and
    # preset but two of the walk's; for the scan flops, SE high, A is D
    # changing where SI alone is stored).
    # Among the many Euler circuits this one was picked (by a seeded
    # search over random circuits, a script not kept in the project,
    # 2026-12-17) for what the stored value makes of them; counted in
    # tests/function.test (function-7.21, 7.22):
    #   a flop that stores SE ? SI : D at its active edge (rising or
    #     falling) sees all 8 values of {D SE SI} at its active edges, and
    #     of its inactive edges 6 (rising active) or 7 (falling active)
    #     see a value of SE ? SI : D opposite to the stored one, with the
    #     stored value 0 and 1 and SE 0 and 1 among them;
    #   the set/reset flop (clear !RESETN, preset !SETN): clear alone
    #     asserted with 1 stored at both clock levels, preset alone with
    #     0 stored at both clock levels, each active across a rising
    #     clock edge with D 0 and 1, both active at both clock levels, and
    #     each released first from both; free of both, 9 rising edges
    #     (setting 0 to 1 three times, 1 to 0 four times, keeping 0 and 1
    #     once each) and 9 falling edges, 5 of them with D unlike the
    #     stored value.
    variable seq_vectors {
        {0 0 0 0} {1 0 0 0} {1 1 0 0} {0 1 0 0} {0 1 1 0} {0 0 1 0} {1 0 1 0} {1 1 1 0} {1 1 0 0} {1 1 0 1}
        {1 1 1 1} {0 1 1 1} {1 1 1 1} {1 1 1 0} {0 1 1 0} {0 1 0 0} {1 1 0 0} {1 1 1 0} {1 0 1 0} {0 0 1 0}
        {0 1 1 0} {0 1 1 1} {0 0 1 1} {1 0 1 1} {1 1 1 1} {1 0 1 1} {0 0 1 1} {0 0 0 1} {1 0 0 1} {1 1 0 1}
        {0 1 0 1} {0 1 0 0} {0 1 0 1} {0 1 1 1} {0 1 1 0} {1 1 1 0} {1 1 1 1} {1 1 0 1} {1 1 0 0} {1 0 0 0}
        {1 0 1 0} {1 0 1 1} {1 0 0 1} {1 0 0 0} {1 0 0 1} {1 0 1 1} {1 0 1 0} {1 0 0 0} {0 0 0 0} {0 0 1 0}
        {0 0 0 0} {0 0 0 1} {0 1 0 1} {0 0 0 1} {0 0 1 1} {0 0 1 0} {0 0 1 1} {0 1 1 1} {0 1 0 1} {1 1 0 1}
        {1 0 0 1} {0 0 0 1} {0 0 0 0} {0 1 0 0} {0 0 0 0} {0 0 1 0} {0 0 1 1} {1 0 1 1} {0 0 1 1} {0 1 1 1}
        {1 1 1 1} {1 0 1 1} {0 0 1 1} {1 0 1 1} {1 1 1 1} {0 1 1 1} {1 1 1 1} {0 1 1 1} {1 1 1 1} {1 0 1 1}
        {0 0 1 1} {1 0 1 1} {0 0 1 1} {1 0 1 1} {1 1 1 1} {0 1 1 1}
    }
}

# The stimulus for a cell with clock CLK and the other inputs OTHERS:
# dict {pins {CLK ..} vectors {..} deck TEMPLATE}.  One other input:
# latch_vectors; two: gate_vectors (both in the deck template
# transient_level.sp); three: seq_vectors (transient_seq.sp); any other
# number is not covered (OTIS error 72).
proc ::otis::verify::fn::level_stimulus {clk others} {
    variable latch_vectors
    variable gate_vectors
    variable seq_vectors
    set deck transient_level.sp
    switch -- [llength $others] {
        1 {set v $latch_vectors}
        2 {set v $gate_vectors}
        3 {set v $seq_vectors; set deck transient_seq.sp}
        default {
            ::otis::Error FUNCTION 72 "inputs other than the clock are '$others'; the level check has a stimulus for one, two or three"
        }
    }
    return [dict create pins [concat [list $clk] $others] vectors $v deck $deck]
}

# Start time of vector K, and the time of its sample.
proc ::otis::verify::fn::vector_t {k} {
    variable level_timing
    return [expr {$k * [dict get $level_timing step]}]
}
proc ::otis::verify::fn::sample_t {k} {
    variable level_timing
    return [expr {[vector_t $k] + [dict get $level_timing settle]}]
}

# The environment of the Liberty's expressions: the inputs PINS at LEVELS
# and the state variables of VIEW at STATE (0, 1 or x; a second
# variable, as a latch's IQN, is its inverse).
proc ::otis::verify::fn::Env {view pins levels state} {
    set env [dict create]
    foreach p $pins l $levels {dict set env $p $l}
    set vars [dict get $view vars]
    dict set env [lindex $vars 0] $state
    if {[llength $vars] > 1} {dict set env [lindex $vars 1] [Not $state]}
    return $env
}

# One step of the Liberty's storage: the next state from STATE under the
# inputs PINS at LEVELS.
proc ::otis::verify::fn::Next_state {view pins levels state} {
    switch -- [dict get $view kind] {
        latch {
            set env [Env $view $pins $levels $state]
            set e [eval_bool [dict get $view enable] $env]
            set d [eval_bool [dict get $view data_in] $env]
            if {$e eq "1"} {return $d}
            if {$e eq "0" || $d eq $state} {return $state}
            return x
        }
        statetable {
            if {$state eq "x"} {
                set n0 [Table_next $view $pins $levels 0]
                set n1 [Table_next $view $pins $levels 1]
                return [expr {$n0 eq $n1 ? $n0 : "x"}]
            }
            return [Table_next $view $pins $levels $state]
        }
    }
    ::otis::Error FUNCTION 72 "the level check covers latch and statetable groups, not [dict get $view kind]"
}

# The statetable's next state from STATE (0 or 1): the rows that match
# the inputs (L 0, H 1, - either) and the present state (L, H, -) must
# exist and agree; next L 0, H 1, N STATE, X or - unknown (x).  A table
# with no row for the inputs, with rows that disagree, or a symbol
# outside these is an OTIS error 166.
proc ::otis::verify::fn::Table_next {view pins levels state} {
    set ins [dict get $view table_inputs]
    set vals {}
    foreach p $ins {
        set i [lsearch -exact $pins $p]
        if {$i < 0} {
            ::otis::Error FUNCTION 166 "statetable input $p is not driven by the stimulus (pins: [join $pins {, }])"
        }
        lappend vals [lindex $levels $i]
    }
    set found {}
    foreach row [dict get $view table] {
        lassign $row lv present next
        set ok 1
        foreach l $lv v $vals {
            switch -- $l {
                L {if {$v ne "0"} {set ok 0}}
                H {if {$v ne "1"} {set ok 0}}
                - {}
                default {::otis::Error FUNCTION 166 "statetable row '$row': input symbol '$l' is not covered (L, H, -)"}
            }
        }
        switch -- $present {
            L {if {$state ne "0"} {set ok 0}}
            H {if {$state ne "1"} {set ok 0}}
            - {}
            default {::otis::Error FUNCTION 166 "statetable row '$row': present-state symbol '$present' is not covered (L, H, -)"}
        }
        if {!$ok} continue
        switch -- $next {
            L {lappend found 0}
            H {lappend found 1}
            N {lappend found $state}
            X - - {lappend found x}
            default {::otis::Error FUNCTION 166 "statetable row '$row': next-state symbol '$next' is not covered (L, H, N, X, -)"}
        }
    }
    set found [lsort -unique $found]
    set at [join [lmap p $ins v $vals {string cat $p = $v}] " "]
    if {[llength $found] == 0} {
        ::otis::Error FUNCTION 166 "statetable has no row for $at with [lindex [dict get $view vars] 0] = $state"
    }
    if {[llength $found] > 1} {
        ::otis::Error FUNCTION 166 "statetable rows for $at with [lindex [dict get $view vars] 0] = $state disagree: next [join $found { or }]"
    }
    return [lindex $found 0]
}

# The state the storage settles to under the inputs (a latch's data_in
# or a statetable's row may name the state itself): steps from STATE
# until it repeats; a state that does not settle in four steps is an
# OTIS error 166.
proc ::otis::verify::fn::Settle {view pins levels state} {
    for {set i 0} {$i < 4} {incr i} {
        set next [Next_state $view $pins $levels $state]
        if {$next eq $state} {return $state}
        set state $next
    }
    ::otis::Error FUNCTION 166 "the [dict get $view kind] of the Liberty does not settle for [join [lmap p $pins l $levels {string cat $p = $l}] { }]"
}

# The Liberty over the vectors VECTORS of the inputs PINS: a list, one
# per vector, of {state output} (x where the Liberty leaves them
# unknown: the state before it is first set, and what depends on it).
# An ff group, and a latch group with a clear or preset, go to
# store_expect (whose rows carry a third item).
proc ::otis::verify::fn::level_expect {view pins vectors} {
    if {[dict get $view kind] eq "ff" || [dict exists $view clear] || [dict exists $view preset]} {
        return [store_expect $view $pins $vectors]
    }
    set state x
    set out {}
    foreach v $vectors {
        set state [Settle $view $pins $v $state]
        lappend out [list $state [eval_bool [dict get $view function] [Env $view $pins $v $state]]]
    }
    return $out
}

# The environment of the Liberty's expressions with the two variables
# of an ff or latch group at IQ and IQN (0, 1 or x each: with both clear
# and preset active they need not be each other's inverse).
proc ::otis::verify::fn::Env2 {view pins levels iq iqn} {
    set env [dict create]
    foreach p $pins l $levels {dict set env $p $l}
    lassign [dict get $view vars] v1 v2
    dict set env $v1 $iq
    dict set env $v2 $iqn
    return $env
}

# What a clear_preset_var (L, H, N, T, X) gives its variable, whose value
# before is OLD.
proc ::otis::verify::fn::Cp_var {v old} {
    switch -- $v {
        L {return 0}
        H {return 1}
        N {return $old}
        T {return [Not $old]}
        X {return x}
    }
    ::otis::Error LIBERTY 165 "clear_preset_var '$v' is not one of L, H, N, T, X"
}

# The Liberty's ff group, or a latch group with a clear or preset, over
# the vectors VECTORS of the inputs PINS: a list, one per vector, of
# {{IQ IQN} output what}, x where the Liberty leaves a value unknown.
# WHAT names what set the storage at that vector: edge (an active edge
# of an ff: clocked_on false at the vector before, true at this one;
# the storage takes next_state over this vector's inputs, which one
# input changing at a time leaves the same as at the edge but for the
# clock), clear (clear alone active: IQ 0, IQN 1), preset (preset alone:
# IQ 1, IQN 0), both (each variable what its clear_preset_var gives:
# L 0, H 1, N kept, T inverted, X unknown; with no clear_preset_var
# written, unknown), released (see below), or "" (the storage holds, or
# a latch group's enable makes it take data_in as level_expect does).
# Clear and preset override the clock: an active edge while either is
# active stores nothing (the storage is what they give), and after
# their release the storage holds their value until the next active
# edge.  Releasing both at the same vector (both active at the vector
# before, neither at this one) leaves the stored value undefined: in a
# real circuit it is whichever way the storage falls, and the Liberty
# says nothing of it.  So the storage is x there (released) and the
# output is not judged until an active edge, or a clear or preset,
# sets it again.  (The stimuli of this file change one input at a time,
# so with clear and preset on two pins this does not happen in them.)
# A clocked_on, clear or preset that is unknown (x) over the pins
# driven is an OTIS error 73.
proc ::otis::verify::fn::store_expect {view pins vectors} {
    set kind [dict get $view kind]
    set iq x
    set iqn x
    set prev ""
    set prev_cp {0 0}
    set out {}
    foreach v $vectors {
        set env [Env2 $view $pins $v $iq $iqn]
        set cp {}
        foreach k {clear preset} {
            if {[dict exists $view $k]} {
                set a [eval_bool [dict get $view $k] $env]
                if {$a eq "x"} {
                    ::otis::Error FUNCTION 73 "$k '[dict get $view $k]' does not depend on the pins alone"
                }
                lappend cp $a
            } else {
                lappend cp 0
            }
        }
        set what ""
        switch -- [join $cp ""] {
            11 {
                set what both
                set n1 x
                set n2 x
                if {[dict exists $view clear_preset_var1]} {set n1 [Cp_var [dict get $view clear_preset_var1] $iq]}
                if {[dict exists $view clear_preset_var2]} {set n2 [Cp_var [dict get $view clear_preset_var2] $iqn]}
                set iq $n1
                set iqn $n2
            }
            10 {set what clear; set iq 0; set iqn 1}
            01 {set what preset; set iq 1; set iqn 0}
            default {
                if {$prev_cp eq {1 1}} {
                    set what released
                    set iq x
                    set iqn x
                } elseif {$kind eq "ff"} {
                    if {$prev ne ""} {
                        set co [lmap l [list $prev $v] {
                            eval_bool [dict get $view clocked_on] [Env2 $view $pins $l $iq $iqn]
                        }]
                        if {"x" in $co} {
                            ::otis::Error FUNCTION 73 "clocked_on '[dict get $view clocked_on]' does not depend on the pins alone"
                        }
                        if {$co eq {0 1}} {
                            set what edge
                            set iq [eval_bool [dict get $view next_state] $env]
                            set iqn [Not $iq]
                        }
                    }
                } else {
                    # A latch: its enable and data_in, as level_expect.
                    set iq [Settle $view $pins $v $iq]
                    set iqn [Not $iq]
                }
            }
        }
        set f [eval_bool [dict get $view function] [Env2 $view $pins $v $iq $iqn]]
        lappend out [list [list $iq $iqn] $f $what]
        set prev $v
        set prev_cp $cp
    }
    return $out
}

# level_judge VIEW STIM WAVE VDD
#   VIEW   the Liberty view (lib_view) of a latch, a statetable, or an
#          ff group that the edge check does not take
#   STIM   the stimulus (level_stimulus): dict {pins vectors ..}
#   WAVE   a command prefix: {*}$WAVE T returns the output voltage at T
#   VDD    the supply
# Returns dict {verdict pass|fail kind K inputs PINS samples {{t LEVELS..
# sim lib v} ..} vectors N mismatches N undecided N compared N
# held_changes N held_changed N}.  The verdict is pass when all of:
#   - no sample is undecided (outside the rail band, as for the flops);
#   - no sample where the Liberty defines the output has another level;
#   - some sample is compared;
#   - across no change where the Liberty keeps the output's value (its
#     value before and after the change defined and the same: a latch's
#     data changing while it is closed, the gate's enables changing
#     while CLK is high, CLK rising with the gate closed ...) does the
#     simulated output leave that level, read every `scan` from the
#     change to the sample after it (held_changed counts them).
# For an ff group, or a group with a clear or preset (store_expect), the
# result also holds active_edges N edge_compared N clear_compared N
# preset_compared N both_compared N: the vectors at which the Liberty
# makes an edge active, and the samples compared (the Liberty defining
# the output) at an active edge, with clear alone, preset alone, and
# both active.  The verdict then also asks, as the terms above, that
#   - some sample at an active edge is compared (an ff group);
#   - some sample with clear alone active is compared, where the group
#     has a clear; some with preset alone, where it has a preset; and
#     some with both, where it has both (a clear_preset_var of X, or
#     none written, leaves the output undefined with both active: a
#     fail, since what both active do is then not written).
proc ::otis::verify::fn::level_judge {view stim wave vdd} {
    variable level_timing
    set pins [dict get $stim pins]
    set vectors [dict get $stim vectors]
    set expect [level_expect $view $pins $vectors]
    set scan [dict get $level_timing scan]
    set samples {}
    set mismatches 0
    set undecided 0
    set compared 0
    set held 0
    set held_changed 0
    set store [expr {[dict get $view kind] eq "ff" || [dict exists $view clear] || [dict exists $view preset]}]
    set cover [dict create active_edges 0 edge_compared 0 clear_compared 0 preset_compared 0 both_compared 0]
    set prev x
    set k 0
    foreach v $vectors e $expect {
        set lib [lindex $e 1]
        if {$store} {
            set what [lindex $e 2]
            if {$what eq "edge"} {dict incr cover active_edges}
            if {$lib ne "x" && $what in {edge clear preset both}} {dict incr cover ${what}_compared}
        }
        set t [sample_t $k]
        set volts [{*}$wave $t]
        set sim [level $volts $vdd]
        if {$sim eq "x"} {incr undecided}
        if {$lib ne "x"} {
            incr compared
            if {$sim ne $lib} {incr mismatches}
        }
        lappend samples [list [format %.4g $t] {*}$v $sim $lib [format %.4f $volts]]
        if {$k > 0 && $lib ne "x" && $lib eq $prev} {
            incr held
            set t0 [vector_t $k]
            set n [expr {int(round(($t - $t0) / $scan))}]
            for {set i 0} {$i <= $n} {incr i} {
                if {[level [{*}$wave [expr {$t0 + $i * $scan}]] $vdd] ne $lib} {
                    incr held_changed
                    break
                }
            }
        }
        set prev $lib
        incr k
    }
    set ok [expr {$compared > 0 && $mismatches == 0 && $undecided == 0 && $held_changed == 0}]
    if {$store} {
        set need {}
        if {[dict get $view kind] eq "ff"} {lappend need edge}
        foreach k {clear preset} {
            if {[dict exists $view $k]} {lappend need $k}
        }
        if {[dict exists $view clear] && [dict exists $view preset]} {lappend need both}
        foreach k $need {
            if {[dict get $cover ${k}_compared] == 0} {set ok 0}
        }
    }
    set result [dict create verdict [expr {$ok ? "pass" : "fail"}] kind [dict get $view kind] \
        inputs $pins samples $samples vectors [llength $vectors] \
        mismatches $mismatches undecided $undecided compared $compared \
        held_changes $held held_changed $held_changed]
    if {$store} {
        set result [dict merge $result $cover]
    }
    return $result
}

# Deck text for the level check of CELL (kit subckt text SUBCKT, its pin
# order PINS) under the stimulus STIM, output OUT, at corner CORNER:
# {text tstop}.  The template is otis/decks/transient_level.sp.
proc ::otis::verify::fn::level_deck {cell subckt pins stim out corner} {
    variable timing
    variable level_timing
    set vdd [dict get $corner vdd]
    set vectors [dict get $stim vectors]
    set sources {}
    set i 0
    foreach pin [dict get $stim pins] {
        set steps {}
        set k 0
        foreach v $vectors {
            lappend steps [list [vector_t $k] [lindex $v $i]]
            incr k
        }
        lappend sources [Pwl [string tolower $pin] $pin $steps $vdd]
        incr i
    }
    set tstop [vector_t [llength $vectors]]
    set cload [format %gf [expr {[dict get $timing cload] * 1e15}]]
    set map [dict create \
        CELL $cell CORNER [dict get $corner name] CARD [dict get $corner models] \
        VDD $vdd TEMP [dict get $corner temp] CLOAD $cload \
        SUBCKT $subckt SOURCES [join $sources \n] NODES [join $pins] \
        LOADS "cload_[string tolower $out] $out 0 $cload" \
        OSDI [::otis::kit::osdi] \
        TSTEP [format %g [dict get $timing tstep]] TSTOP [format %.6g $tstop] \
        TMAX [format %g [dict get $timing tmax]] \
        VECTORS [join [lmap p [concat [dict get $stim pins] [list $out]] {string cat v( $p )}]]]
    set template transient_level.sp
    if {[dict exists $stim deck]} {set template [dict get $stim deck]}
    return [list [::otis::decks::render $template $map] $tstop]
}

# Read the level check's waveform OUTFILE (inputs and OUT of STIM, stop
# time TSTOP): as read_wave, the inputs checked at each sample against
# the vector the deck drives.
proc ::otis::verify::fn::read_level_wave {outfile stim out tstop vdd} {
    set pins [dict get $stim pins]
    set w [ReadCols $outfile [concat $pins [list $out]] $tstop]
    set checks {}
    set k 0
    foreach v [dict get $stim vectors] {
        foreach p $pins l $v {
            lappend checks [list [sample_t $k] $p $l]
        }
        incr k
    }
    CheckInputs $outfile $w $checks $vdd
    return $w
}

# A waveform column as a function of time, for level_judge: the value of
# column COL of ROWS at T, straight-line between rows (as At, by a
# bisection: level_judge reads the output some thousands of times).
proc ::otis::verify::fn::Column {rows col} {
    return [list ::otis::verify::fn::AtColumn [lmap r $rows {lindex $r 0}] [lmap r $rows {lindex $r $col}]]
}
proc ::otis::verify::fn::AtColumn {times values t} {
    if {$t <= [lindex $times 0]} {return [lindex $values 0]}
    if {$t >= [lindex $times end]} {return [lindex $values end]}
    set i [lsearch -bisect -real $times $t]
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    if {$t1 == $t0} {return [lindex $values $i+1]}
    set a [lindex $values $i]
    set b [lindex $values $i+1]
    return [expr {$a + ($b - $a) * ($t - $t0) / double($t1 - $t0)}]
}

# ---------------------------------------------------------------------
# ::otis::verify::function CELL LIBFILE
# ---------------------------------------------------------------------

# Returns, for a Liberty with an ff group, dict {verdict pass|fail samples
# {{t clk d qn_sim qn_lib qn_v} ..} mismatches N undecided N compared N
# active_edges N inactive_edges N inactive_changed N output PIN runs N
# out PATH}.  qn_sim is the simulated level (0, 1, or x when undecided),
# qn_lib the Liberty's (x before the Liberty's first active edge, not
# compared), qn_v the simulated voltage.  For a latch or a statetable
# (fn::level_judge): dict {verdict samples {{t LEVELS.. sim lib v} ..}
# mismatches undecided compared kind inputs vectors held_changes
# held_changed output runs out}, LEVELS the inputs' levels in the order
# of `inputs`; the same for an ff group that the edge check does not
# take (more than one input beside the clock, or a clear or preset),
# with active_edges edge_compared clear_compared preset_compared
# both_compared as well (fn::level_judge).  runs is the number of
# ngspice runs made (0 when the same deck's result was in the cache).
proc ::otis::verify::function {cell libfile} {
    set p [fn::prepare $cell [fn::read_lib $libfile] $libfile]
    dict with p {}

    # One ngspice run (none when the same deck ran before).
    set before $::otis::decks::runs
    if {[catch {::otis::decks::run [list $text]} msg opts]} {
        if {[lindex [dict get $opts -errorcode] 0] eq "OTIS"} {
            ::otis::Error RUN 76 "function check of $cell: $msg"
        }
        return -options $opts $msg
    }
    set dir [lindex $msg 0]
    set runs [expr {$::otis::decks::runs - $before}]
    set outfile [file join $dir out.txt]
    set vdd [dict get $corner vdd]
    if {$edge} {
        set w [fn::read_wave $outfile $clk $data $out $tstop $vdd]
        set result [fn::judge $view $clk $data \
            [fn::Column [dict get $w rows] [dict get $w cols $out]] $vdd]
        set terms "[dict get $result inactive_changed] of [dict get $result inactive_edges] inactive clock edges changed $out"
    } else {
        set w [fn::read_level_wave $outfile $stim $out $tstop $vdd]
        set result [fn::level_judge $view $stim \
            [fn::Column [dict get $w rows] [dict get $w cols $out]] $vdd]
        set terms "$out left its level across [dict get $result held_changed] of [dict get $result held_changes] input changes that keep its Liberty value"
        if {[dict exists $result active_edges]} {
            append terms [format "; compared at %d of %d active edges, with clear alone %d, preset alone %d, both %d times" \
                [dict get $result edge_compared] [dict get $result active_edges] [dict get $result clear_compared] \
                [dict get $result preset_compared] [dict get $result both_compared]]
        }
    }
    dict set result output $out
    dict set result runs $runs
    dict set result out $outfile
    ::otis::Msg 79 "$cell against [file tail $libfile] (S4.4): [dict get $result verdict]; [llength [dict get $result samples]] samples of $out, [dict get $result compared] compared, [dict get $result mismatches] mismatched, [dict get $result undecided] undecided; $terms"
    return $result
}

# The Liberty file PATH as ::otis::liberty::read reads it.  The file
# read last is kept with its text: a file of the same text (read anew
# each time, so a file rewritten in place is read again) is not parsed
# again, which spares otis::verify a parse of the whole library for each
# cell it checks.
proc ::otis::verify::fn::read_lib {path} {
    variable last_lib
    if {[catch {
        set f [open $path rb]
        set text [::read $f]
        close $f
    }]} {
        # Let the reader raise its own error.
        return [::otis::liberty::read $path]
    }
    if {[info exists last_lib] && [dict get $last_lib text] eq $text} {
        return [dict get $last_lib lib]
    }
    set lib [::otis::liberty::read $path]
    set last_lib [dict create text $text lib $lib]
    return $lib
}

# What the check of CELL against the Liberty dict LIB (read from PATH)
# runs: dict {view clk data out edge stim text tstop corner}, edge 1 for
# the edge check (an ff group), 0 for the level check (stim its
# stimulus); text the deck.  Every fault that stops the check before
# ngspice runs is raised here.
proc ::otis::verify::fn::prepare {cell lib path} {
    set corner [::otis::kit::corner]
    if {![dict exists $::otis::cells $cell]} {
        ::otis::Error ORDER 77 "cell $cell is not among the confirmed cells: call otis::cells first"
    }
    set rec [dict get $::otis::cells $cell]
    set fn [dict get $rec function]
    set flavour [expr {[dict exists $rec flavour] ? [dict get $rec flavour] : [::otis::kit::flavour $cell]}]
    if {![dict exists $fn clock]} {
        ::otis::Error FUNCTION 72 "$cell has no clock pin in its function record"
    }
    set clk [dict get $fn clock]

    # The Liberty's view, checked against the cell's pins.
    set view [lib_view $lib $cell $path]
    set want_in {}
    set want_out {}
    dict for {pin dir} [dict get $fn pins] {
        if {$dir eq "input"} {lappend want_in $pin} else {lappend want_out $pin}
    }
    if {[lsort [dict get $view inputs]] ne [lsort $want_in] || [list [dict get $view output]] ne $want_out} {
        ::otis::Error LIBERTY 78 "$path: cell $cell has inputs '[dict get $view inputs]' and output '[dict get $view output]'; the kit cell has inputs '$want_in' and outputs '$want_out'"
    }
    set data [lsearch -all -inline -not -exact $want_in $clk]
    # The edge check: an ff group over the clock and one data pin,
    # without clear or preset; any other ff group (the scan flops, the
    # set/reset flop) and every latch group or statetable: the level
    # check, its stimulus by the number of inputs.
    set edge [expr {[dict get $view kind] eq "ff" && [llength $data] == 1
        && ![dict exists $view clear] && ![dict exists $view preset]}]
    set out [dict get $view output]

    # The kit's netlist, its pin order, the deck.
    set subckt [::otis::verify::subckt_text $cell $flavour]
    set first [lindex [split $subckt \n] 0]
    set pins [lrange [regexp -all -inline {\S+} $first] 2 end]
    set need [concat $want_in $want_out VDD VSS]
    # Compared without case: the kit's netlist spells some pins otherwise
    # than its Liberty (RESETn, SETn for RESETN, SETN), and ngspice reads
    # node names without case, so the deck's sources on RESETN reach the
    # subckt's RESETn.
    if {[lsort [string tolower $pins]] ne [lsort [string tolower $need]]} {
        ::otis::Error NETLIST 74 "$cell: kit subckt pins '$pins' are not the cell's pins and supplies '$need'"
    }
    set stim ""
    if {$edge} {
        lassign [deck $cell $subckt $pins $clk $data $out $corner] text tstop
    } else {
        set stim [level_stimulus $clk $data]
        lassign [level_deck $cell $subckt $pins $stim $out $corner] text tstop
    }
    return [dict create view $view clk $clk data $data out $out edge $edge \
        stim $stim text $text tstop $tstop corner $corner]
}

# ::otis::verify::function_prefetch CELLS LIBFILE
# Runs the decks of the function checks of CELLS against LIBFILE in one
# batch (at most OTIS_JOBS ngspice runs at a time), so that the checks
# that follow, one a cell, find them in the deck cache; returns the
# number of ngspice runs made.  It judges nothing and raises nothing: a
# cell whose check cannot be prepared, or a batch in which a run fails,
# is left to ::otis::verify::function, which raises the error (a run
# that failed here runs again there).
proc ::otis::verify::function_prefetch {cells libfile} {
    if {[catch {fn::read_lib $libfile} lib]} {return 0}
    set texts {}
    foreach cell $cells {
        if {![catch {fn::prepare $cell $lib $libfile} p]} {
            lappend texts [dict get $p text]
        }
    }
    set before $::otis::decks::runs
    catch {::otis::decks::run $texts}
    return [expr {$::otis::decks::runs - $before}]
}
