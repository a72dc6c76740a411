# otis.tcl -- package entry: namespace, command declarations, messages.
#
# Each user command is declared once with otis::Declare: its synopsis,
# positional arguments, options and help text.  The declaration drives
# argument parsing (unknown options are rejected), `otis::help` and the
# command list of the README (a test compares the two).
#
# Every error is raised through otis::Error with a numbered message and
# -errorcode {OTIS <KIND> <number>}.

package require Tcl 8.6-
package require sha256

namespace eval ::otis {
    variable version 0.1
    variable home [file dirname [file normalize [info script]]]
    # Declarations: name -> dict {synopsis args options help}
    variable declared [dict create]
    # Session state.
    variable corner {}        ;# dict, set by otis::corner
    variable cells {}         ;# dict cell -> parsed cell record
    variable tables {}        ;# dict key -> table record, set by learn
    variable predicted {}     ;# dict cell -> list of state records
    variable left_out {}      ;# dict cell -> why predict left it out
    variable written {}       ;# path of the last merged Liberty
    variable learn_stats {}   ;# dict runs cached wall
    namespace export corner cells learn predict explain write_lib verify help
    namespace ensemble create -command ::otis
}

# otis::Error KIND NUMBER MESSAGE
#   Raise an OTIS error: message "OTIS-NUMBER: MESSAGE",
#   errorcode {OTIS KIND NUMBER}.
proc ::otis::Error {kind number message} {
    return -code error -level 2 -errorcode [list OTIS $kind $number] \
        "OTIS-$number: $message"
}

# otis::Msg NUMBER TEXT -- print an informational, numbered message.
proc ::otis::Msg {number text} {
    puts "OTIS-$number: $text"
}

# otis::Declare NAME SPEC BODY
#   SPEC is a dict with keys:
#     synopsis  the one-line usage
#     args      list of positional argument names (may be empty)
#     options   list of {-name kind default help}; kind is one of
#               required (takes a value, must be given),
#               value (takes a value, default used when absent),
#               flag (no value; 1 when given)
#     help      one paragraph
#   BODY runs with each positional argument and each option (without
#   its dash) as a local variable.
proc ::otis::Declare {name spec body} {
    variable declared
    foreach key {synopsis args options help} {
        if {![dict exists $spec $key]} {
            error "declaration of $name lacks $key"
        }
    }
    if {[dict exists $declared $name]} {
        error "command $name declared twice"
    }
    dict set declared $name $spec
    set vars {}
    foreach a [dict get $spec args] {
        lappend vars [string trim $a ?]
    }
    foreach opt [dict get $spec options] {
        lappend vars [string range [lindex $opt 0] 1 end]
    }
    proc ::otis::_impl_$name $vars $body
    proc ::otis::$name {args} [format {
        tailcall ::otis::_impl_%1$s {*}[::otis::ParseArgs %1$s $args]
    } $name]
}

# otis::ParseArgs NAME ARGLIST -> list of values in declaration order.
proc ::otis::ParseArgs {name arglist} {
    variable declared
    set spec [dict get $declared $name]
    set positional {}
    set given [dict create]
    set optnames {}
    foreach opt [dict get $spec options] {
        lappend optnames [lindex $opt 0]
    }
    for {set i 0} {$i < [llength $arglist]} {incr i} {
        set a [lindex $arglist $i]
        if {[string match -* $a] && ![string is double -strict $a]} {
            set idx [lsearch -exact $optnames $a]
            if {$idx < 0} {
                Error USAGE 2 "otis::$name: unknown option '$a'; usage: [dict get $spec synopsis]"
            }
            set kind [lindex [dict get $spec options] $idx 1]
            if {$kind eq "flag"} {
                dict set given $a 1
            } else {
                incr i
                if {$i >= [llength $arglist]} {
                    Error USAGE 3 "otis::$name: option '$a' needs a value; usage: [dict get $spec synopsis]"
                }
                dict set given $a [lindex $arglist $i]
            }
        } else {
            lappend positional $a
        }
    }
    # Positional arguments; a name written ?name? is optional ("" when absent).
    set declared_args [dict get $spec args]
    set nreq [llength [lsearch -all -inline -not -glob $declared_args {\?*\?}]]
    set nmax [llength $declared_args]
    if {[llength $positional] < $nreq || [llength $positional] > $nmax} {
        Error USAGE 4 "otis::$name: expected [expr {$nreq == $nmax ? $nmax : "$nreq to $nmax"}] argument(s), got [llength $positional]; usage: [dict get $spec synopsis]"
    }
    set values $positional
    while {[llength $values] < $nmax} {
        lappend values ""
    }
    foreach opt [dict get $spec options] {
        lassign $opt oname kind default
        if {[dict exists $given $oname]} {
            lappend values [dict get $given $oname]
        } elseif {$kind eq "required"} {
            Error USAGE 5 "otis::$name: option '$oname' is required; usage: [dict get $spec synopsis]"
        } elseif {$kind eq "flag"} {
            lappend values 0
        } else {
            lappend values $default
        }
    }
    return $values
}

# otis::help ?COMMAND? -- declared here, like every other command.
otis::Declare help {
    synopsis {otis::help ?COMMAND?}
    args {?command?}
    options {}
    help {Prints the synopsis, options and help of each declared command.}
} {
    variable declared
    set names [expr {$command eq "" ? [lsort [dict keys $declared]] : [list $command]}]
    set out {}
    foreach n $names {
        if {![dict exists $declared $n]} {
            Error USAGE 6 "otis::help: no command '$n'"
        }
        set spec [dict get $declared $n]
        append out [dict get $spec synopsis] \n
        foreach opt [dict get $spec options] {
            lassign $opt oname kind default text
            append out [format "    %-10s %-8s %s" $oname $kind $text] \n
        }
        append out "    [dict get $spec help]" \n
    }
    puts -nonewline $out
    return $out
}

# The flow, one file a step.
foreach part {kit netlist table decks learn learn_slope predict explain liberty verify verify_function verify_unseen stats} {
    source [file join $::otis::home $part.tcl]
}
unset part

package provide otis $::otis::version
