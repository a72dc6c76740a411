# kit.tcl -- the ASAP7 kit on this machine, and otis::corner (S2.1).
#
# The kit is found as $PDK_ROOT/asap7 and nowhere else; the shipped
# Liberty under $FLOW_HOME.  Neither has a default: an unset variable is
# an error.  Nothing of the kit is copied into the repository.

namespace eval ::otis::kit {}

# Kit root folder: $PDK_ROOT/asap7.
proc ::otis::kit::root {} {
    if {![info exists ::env(PDK_ROOT)]} {
        ::otis::Error KIT 10 "PDK_ROOT is not set: the kit is looked for as \$PDK_ROOT/asap7"
    }
    return [file join $::env(PDK_ROOT) asap7]
}

# Check that the kit is on the machine; return its root.
proc ::otis::kit::require {} {
    set root [root]
    foreach sub {models/ngspice models/osdi/bsimcmg.osdi netlist} {
        if {![file exists [file join $root $sub]]} {
            ::otis::Error KIT 10 "kit '$root' is not on this machine (no $sub)"
        }
    }
    return $root
}

proc ::otis::kit::osdi {} {
    return [file join [require] models osdi bsimcmg.osdi]
}

# Resolve a model card: a name of the kit's models/ngspice, or a path.
# A bare name that the kit has is the kit's card, whatever file of that
# name the current folder holds; any other name is taken as a path.
proc ::otis::kit::card {name} {
    set root [require]
    set path [file join $root models ngspice $name]
    if {[file tail $name] eq $name && [file isfile $path]} {
        return [file normalize $path]
    }
    if {[file exists $name] && [file isfile $name]} {
        return [file normalize $name]
    }
    if {![file isfile $path]} {
        set known [lsort [glob -nocomplain -tails -directory [file join $root models ngspice] *.pm]]
        ::otis::Error CARD 11 "unknown model card '$name' (the kit's models/ngspice has: [join $known {, }])"
    }
    return [file normalize $path]
}

# Liberty flavour letter of a cell name's suffix (R, L, SL) and its
# device threshold flavour (rvt, lvt, slvt).
proc ::otis::kit::flavour {cell} {
    if {![regexp {_ASAP7_75t_(R|L|SL)$} $cell -> f]} {
        ::otis::Error CELL 12 "cell '$cell' has no ASAP7 flavour suffix (_R, _L, _SL)"
    }
    return $f
}
proc ::otis::kit::vt {flavour} {
    return [dict get {R rvt L lvt SL slvt} $flavour]
}
proc ::otis::kit::netlist {flavour {ext cdl}} {
    return [file join [require] netlist asap7sc7p5t_28_$flavour.$ext]
}

# The shipped NLDM Liberty of a flavour and corner (read for its header
# and, in verify, for comparison values only).  EXT is lib, or lib.gz for
# the groups shipped compressed (SIMPLE, INVBUF, ...).
proc ::otis::kit::shipped_lib {flavour corner {group SEQ} {ext lib}} {
    if {![info exists ::env(FLOW_HOME)]} {
        ::otis::Error KIT 13 "FLOW_HOME is not set: the shipped Liberty is looked for under \$FLOW_HOME/platforms/asap7/lib/NLDM"
    }
    set dir [file join $::env(FLOW_HOME) platforms asap7 lib NLDM]
    set vt [string toupper [vt $flavour]]
    set c [string toupper $corner]
    set hits [lsort [glob -nocomplain -directory $dir asap7sc7p5t_${group}_${vt}_${c}_nldm_*.$ext]]
    if {[llength $hits] == 0} {
        ::otis::Error KIT 13 "no shipped $group $vt $c NLDM Liberty under $dir"
    }
    return [lindex $hits end]
}

# The kit's cell LEF of a flavour, as the flow installs it under
# $FLOW_HOME/platforms/asap7/lef (the 1x LEF: sizes in um).
proc ::otis::kit::lef {flavour} {
    if {![info exists ::env(FLOW_HOME)]} {
        ::otis::Error KIT 13 "FLOW_HOME is not set: the kit's LEF is looked for under \$FLOW_HOME/platforms/asap7/lef"
    }
    set dir [file join $::env(FLOW_HOME) platforms asap7 lef]
    set hits [lsort [glob -nocomplain -directory $dir asap7sc7p5t_28_${flavour}_1x_*.lef]]
    if {[llength $hits] == 0} {
        ::otis::Error KIT 36 "no LEF of flavour $flavour (asap7sc7p5t_28_${flavour}_1x_*.lef) under $dir"
    }
    return [lindex $hits end]
}

# Area of CELL in um^2: SIZE width BY height of its MACRO in the LEF of
# its flavour.  A cell without a MACRO, or a MACRO without one SIZE of
# two positive numbers, is an error naming the cell and the file.
proc ::otis::kit::area {cell} {
    variable sizes
    set path [lef [flavour $cell]]
    if {![info exists sizes($path)]} {
        set f [open $path]
        set text [read $f]
        close $f
        set d [dict create]
        set macro ""
        foreach line [split $text \n] {
            if {[regexp {^\s*MACRO\s+(\S+)} $line -> macro]} {
                dict set d $macro {}
            } elseif {$macro ne "" && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> w h]} {
                dict lappend d $macro [list $w $h]
            } elseif {[regexp {^\s*END\s+(\S+)} $line -> name] && $name eq $macro} {
                set macro ""
            }
        }
        set sizes($path) $d
    }
    if {![dict exists $sizes($path) $cell]} {
        ::otis::Error KIT 36 "$cell: no MACRO in [file tail $path]"
    }
    set s [dict get $sizes($path) $cell]
    if {[llength $s] != 1} {
        ::otis::Error KIT 36 "$cell: [llength $s] SIZE lines in its MACRO of [file tail $path], not one"
    }
    lassign [lindex $s 0] w h
    if {![finite $w] || ![finite $h] || $w <= 0 || $h <= 0} {
        ::otis::Error KIT 36 "$cell: SIZE '$w BY $h' in [file tail $path] is not two positive numbers"
    }
    return [expr {double($w) * double($h)}]
}

# The text of a card file, or CARD 38.
proc ::otis::kit::Card_text {card} {
    if {[catch {open $card} f]} {
        ::otis::Error CARD 38 "card $card cannot be read: $f"
    }
    set text [read $f]
    close $f
    return $text
}

# The models that the text of a card sets, as written in it: a dict
# lower-case model name -> {name NAME type TYPE params {param value ...}}
# (each parameter of its .model line and of the "+" lines that follow it,
# up to the next .model line; parameter names in lower case, values as
# written), in the order of the card.
proc ::otis::kit::card_models {text} {
    set models [dict create]
    set in ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.model\s+(\S+)\s+(\S+)(.*)$} $line -> name type rest]} {
            set in [string tolower $name]
            dict set models $in [dict create name $name type $type params [dict create]]
            set line "+$rest"
        }
        if {$in ne "" && [string match +* [string trim $line]]} {
            foreach {all k v} [regexp -all -inline {(\w+)\s*=\s*([^\s=]+)} $line] {
                dict set models $in params [string tolower $k] $v
            }
        }
    }
    return $models
}

# Read the BSIM-CMG flags of a card's model (S2.5): a dict
# {_type nmos igcmod 1 igbmod 0 gidlmod 1 iimod 0 ...} for the named
# model (its parameters as card_models reads them).  MODELS, when given,
# is card_models of CARD's text, read once by a caller that asks for
# several models.
proc ::otis::kit::card_params {card model {models ""}} {
    if {$models eq ""} {
        set models [card_models [Card_text $card]]
    }
    set k [string tolower $model]
    if {![dict exists $models $k]} {
        ::otis::Error CARD 14 "model '$model' not found in card $card"
    }
    return [dict merge [dict create _type [dict get $models $k type]] [dict get $models $k params]]
}

# The leakage mechanisms that OTIS splits (S2.5, S4.9), after "Leakage
# Current in Deep-Submicron CMOS Circuits", section 2, each with the
# BSIM-CMG card parameters that switch it on, and the values a card copy
# sets to switch it off.  Subthreshold leakage (with DIBL, section 2.2)
# is not among them: it is what remains of the total.
#   gate: gate tunnelling (section 2.3): igcmod (gate to channel, and
#     gate to source/drain overlap), igbmod (gate to body).
#   junction: junction/GIDL (sections 2.1 and 2.5): gidlmod (gate-induced
#     drain and source leakage) and the junction diodes' saturation and
#     trap-assisted tunnelling current densities.
# A mechanism is off in a card only when the card itself sets every flag
# of it to 0 and every current density of it to 0 (a parameter the card
# does not set takes the model's default, which OTIS does not assume).
namespace eval ::otis::kit {
    variable mechanisms {
        gate {
            label "gate tunnelling"
            flags {igcmod igbmod}
            densities {}
        }
        junction {
            label "junction/GIDL"
            flags {gidlmod}
            densities {jss jsd jsws jswd jswgs jswgd jtss jtsd jtssws jtsswd jtsswgs jtsswgd}
        }
    }
    # Flags that OTIS reads and prints but does not split: impact
    # ionisation (iimod), a current of a conducting channel, not a
    # leakage of an off device.
    variable other_flags {iimod}
}

# The card's switches of each mechanism, for the models MODELS of CARD:
# dict {models {model {param value ...} ...} mechanisms {mech {on 0|1
# set {param value ...}} ...} other {iimod {model value ...}}}.  A
# mechanism is on when, in any of the models, a flag of it is not 0 or a
# current density of it is not set to 0 (set: what the card sets, over
# all models, as "value" or "value1/value2" where models differ).  A
# flag that a model does not set is an error: OTIS does not guess the
# model's default.
proc ::otis::kit::card_flags {card models} {
    variable mechanisms
    variable other_flags
    set out [dict create models [dict create] mechanisms [dict create] other [dict create]]
    set read [card_models [Card_text $card]]
    foreach model $models {
        set p [card_params $card $model $read]
        set mine [dict create]
        dict for {mech m} $mechanisms {
            foreach k [concat [dict get $m flags] [dict get $m densities]] {
                if {[dict exists $p $k]} {dict set mine $k [dict get $p $k]}
            }
        }
        foreach k $other_flags {
            if {[dict exists $p $k]} {dict set mine $k [dict get $p $k]}
        }
        dict set out models $model $mine
    }
    dict for {mech m} $mechanisms {
        set on 0
        set set [dict create]
        foreach k [concat [dict get $m flags] [dict get $m densities]] {
            set vals {}
            foreach model $models {
                set mine [dict get $out models $model]
                if {![dict exists $mine $k]} {
                    if {$k in [dict get $m flags]} {
                        ::otis::Error CARD 37 "card $card: model $model does not set $k; OTIS reads the [dict get $m label] flags from the card and does not assume the model's default"
                    }
                    # a density not set: the model's default applies
                    set on 1
                    continue
                }
                set v [dict get $mine $k]
                if {![finite $v]} {
                    ::otis::Error CARD 37 "card $card: model $model has $k = '$v', not a number"
                }
                if {$v != 0} {set on 1}
                if {$v ni $vals} {lappend vals $v}
            }
            if {[llength $vals]} {dict set set $k [join $vals /]}
        }
        dict set out mechanisms $mech [dict create on $on set $set]
    }
    foreach k $other_flags {
        foreach model $models {
            set mine [dict get $out models $model]
            if {![dict exists $mine $k]} {
                ::otis::Error CARD 37 "card $card: model $model does not set $k; OTIS reads it from the card and does not assume the model's default"
            }
            dict set out other $k $model [dict get $mine $k]
        }
    }
    return $out
}

# A copy of CARD with mechanism MECH switched off in every model (its
# flags and current densities set to 0: a parameter the model sets is
# given the value 0 where it stands, one it does not set is added on a
# line of its own after the .model line).  A file that the card reads
# by a relative path (.include, .inc, .lib FILE SECTION) is named in the
# copy by its absolute path in the card's folder, so that the copy reads
# the same files as the card (::otis::decks::Absolute).  The copy is
# made in the run folder, under cards/, named by the card, the mechanism
# and the hash of its text (so a deck that names it names its content);
# it is never committed.  The copy is read back and judged against the
# card (copy_check): it must be the card with MECH switched off and
# nothing else changed, else the copy is an error.  Returns its path.
proc ::otis::kit::card_copy {card mech} {
    variable mechanisms
    if {![dict exists $mechanisms $mech]} {
        ::otis::Error CARD 38 "no mechanism '$mech' (OTIS splits: [join [dict keys $mechanisms] {, }])"
    }
    set m [dict get $mechanisms $mech]
    set params [concat [dict get $m flags] [dict get $m densities]]
    set text [Card_text $card]
    set text [::otis::decks::Absolute $text [file dirname [file normalize $card]]]
    set out {}
    set models {}
    set lines [split $text \n]
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set line [lindex $lines $i]
        if {![regexp -nocase {^\s*\.model\s+(\S+)\s} $line -> name]} {
            lappend out $line
            continue
        }
        # The block of this model: its .model line and what follows up
        # to the next .model line or the end.
        set j [expr {$i + 1}]
        while {$j < $n && ![regexp -nocase {^\s*\.model\s} [lindex $lines $j]]} {incr j}
        set block [join [lrange $lines $i [expr {$j - 1}]] \n]
        set added {}
        foreach k $params {
            set re "(?i)(\\m$k\\s*=\\s*)\[^\\s=\]+"
            if {[regexp $re $block]} {
                regsub -all $re $block {\10} block
            } else {
                lappend added "+$k = 0"
            }
        }
        set blines [split $block \n]
        lappend out [lindex $blines 0]
        if {[llength $added]} {
            lappend out "* OTIS card copy: [dict get $m label] switched off (the model does not set these)" {*}$added
        }
        lappend out {*}[lrange $blines 1 end]
        lappend models $name
        set i [expr {$j - 1}]
    }
    if {[llength $models] == 0} {
        ::otis::Error CARD 38 "card $card has no .model line"
    }
    set copy "* OTIS card copy of [file tail $card]: [dict get $m label] switched off ([join $params {, }] = 0).\n* Made by otis::learn and otis::verify in the run folder; not a kit file.\n[join $out \n]"
    set h [string range [::sha2::sha256 -hex $copy] 0 11]
    set dir [file join [::otis::decks::run_dir] cards]
    file mkdir $dir
    set path [file join $dir "[file rootname [file tail $card]].no-$mech.$h.pm"]
    if {![file isfile $path]} {
        set tmp $path.tmp[pid]
        set f [open $tmp w]
        puts -nonewline $f $copy
        close $f
        file rename -force $tmp $path
    }
    copy_check $card $path $mech
    return $path
}

# Judges COPY as a card copy of CARD with mechanism MECH switched off
# (S2.5, S4.9), from the two files as they are, read anew: the same
# models of the same types; in each, every parameter of MECH 0 in the
# copy (set or added), and every other parameter set in both to the same
# value as written, none added or left out; the same files read (each
# path taken in the folder of the file that names it: a copy names the
# card's files by absolute path); and the same lines besides (comments,
# blank lines and the lines that read a file aside).  A copy made from
# another card, or with anything else changed, is CARD 39 naming the
# first differences.  Returns {models N params N switched {param ...}}:
# the models and the parameters compared, and those of MECH.
proc ::otis::kit::copy_check {card copy mech} {
    variable mechanisms
    if {![dict exists $mechanisms $mech]} {
        ::otis::Error CARD 38 "no mechanism '$mech' (OTIS splits: [join [dict keys $mechanisms] {, }])"
    }
    set m [dict get $mechanisms $mech]
    set off [concat [dict get $m flags] [dict get $m densities]]
    set parts {}
    foreach path [list $card $copy] {
        set text [Card_text $path]
        set reads {}
        foreach {kind p} [::otis::decks::Reads $text [file dirname [file normalize $path]]] {
            lappend reads $p
        }
        set rest {}
        set in 0
        foreach line [split $text \n] {
            set t [string trim $line]
            if {[regexp -nocase {^\.model\s} $t]} {set in 1; continue}
            if {$t eq "" || [string index $t 0] eq "*"} continue
            if {$in && [string index $t 0] eq "+"} continue
            if {[regexp -nocase -line $::otis::decks::read_re $line]} continue
            lappend rest $t
        }
        lappend parts [dict create models [card_models $text] reads $reads rest $rest]
    }
    lassign $parts a b
    set diffs {}
    set nparams 0
    dict for {k ma} [dict get $a models] {
        set name [dict get $ma name]
        if {![dict exists $b models $k]} {
            lappend diffs "model $name is not in the copy"
            continue
        }
        set mb [dict get $b models $k]
        if {![string equal -nocase [dict get $ma type] [dict get $mb type]]} {
            lappend diffs "model $name is [dict get $mb type] in the copy, [dict get $ma type] in the card"
        }
        set pa [dict get $ma params]
        set pb [dict get $mb params]
        dict for {p v} $pa {
            if {$p in $off} continue
            incr nparams
            if {![dict exists $pb $p]} {
                lappend diffs "$name: $p = $v in the card, not set in the copy"
            } elseif {[dict get $pb $p] ne $v} {
                lappend diffs "$name: $p = [dict get $pb $p] in the copy, $v in the card"
            }
        }
        dict for {p v} $pb {
            if {$p ni $off && ![dict exists $pa $p]} {
                lappend diffs "$name: $p = $v in the copy, not set in the card"
            }
        }
        foreach p $off {
            if {![dict exists $pb $p]} {
                lappend diffs "$name: $p not set in the copy, not 0"
            } elseif {![finite [dict get $pb $p]] || [dict get $pb $p] != 0} {
                lappend diffs "$name: $p = [dict get $pb $p] in the copy, not 0"
            }
        }
    }
    dict for {k mb} [dict get $b models] {
        if {![dict exists $a models $k]} {
            lappend diffs "model [dict get $mb name] is in the copy, not in the card"
        }
    }
    if {[dict get $a reads] ne [dict get $b reads]} {
        lappend diffs "the copy reads {[join [dict get $b reads] {, }]}, the card {[join [dict get $a reads] {, }]}"
    }
    if {[dict get $a rest] ne [dict get $b rest]} {
        set ra [dict get $a rest]
        set rb [dict get $b rest]
        for {set i 0} {$i < max([llength $ra], [llength $rb])} {incr i} {
            if {[lindex $ra $i] ne [lindex $rb $i]} break
        }
        lappend diffs "line '[lindex $rb $i]' of the copy is '[lindex $ra $i]' in the card"
    }
    if {[dict size [dict get $a models]] == 0} {
        lappend diffs "the card has no .model line"
    }
    if {[llength $diffs]} {
        set more [expr {[llength $diffs] > 4 ? " ([llength $diffs] differences in all)" : ""}]
        ::otis::Error CARD 39 "card copy $copy is not card $card with [dict get $m label] switched off: [join [lrange $diffs 0 3] {; }]$more"
    }
    return [dict create models [dict size [dict get $a models]] params $nparams switched $off]
}

# otis::corner NAME -models CARD -vdd V -temp T
otis::Declare corner {
    synopsis {otis::corner NAME -models CARD -vdd V -temp T}
    args {name}
    options {
        {-models required {} "a card of the kit's models/ngspice (7nm_TT.pm), or a path"}
        {-vdd required {} "supply voltage in V, positive"}
        {-temp required {} "temperature in C, -55 to 150"}
    }
    help {Sets the corner that learn, predict, write_lib and verify use. The
card is checked on the kit. The names tt, ss and ff (in any case) are the
specification's corners, each with its card of the kit, VDD and
temperature (tt: 7nm_TT.pm, 0.7 V, 25 C; ss: 7nm_SS.pm, 0.63 V, 100 C;
ff: 7nm_FF.pm, 0.77 V, 0 C); one of them given with another card (a
path to a file other than the kit's own card too), VDD or temperature is
an error naming both. Any other name is a point of the user's own, for
any card, VDD and temperature: learn, predict, explain run there (learn
stops with OTIS-95 at cold points where a model's slope cannot be read:
at 0.7 V from -20 C with 7nm_TT.pm, -15 C with 7nm_SS.pm, -24 C with
7nm_FF.pm, UNMET.md); write_lib and verify's fixed list do not (S5.2,
UNMET.md).}
} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        ::otis::Error USAGE 15 "corner name '$name' is not a plain word"
    }
    if {![::otis::kit::finite $vdd] || $vdd <= 0} {
        ::otis::Error VALUE 16 "VDD '$vdd' is not a positive number of volts"
    }
    if {![::otis::kit::finite $temp] || $temp < -55 || $temp > 150} {
        ::otis::Error VALUE 17 "temperature '$temp' is outside -55..150 C"
    }
    set card [::otis::kit::card $models]
    ::otis::kit::named_corner $name $models $card $vdd $temp
    set ::otis::corner [dict create name $name models $card \
        card [file tail $card] vdd [expr {double($vdd)}] temp [expr {double($temp)}]]
    set ::otis::tables {}
    set ::otis::predicted {}
    set ::otis::left_out {}
    return $::otis::corner
}

# A finite number (not NaN, not infinite)?
proc ::otis::kit::finite {x} {
    if {![string is double -strict $x]} {return 0}
    if {[catch {expr {double($x)}} v]} {return 0}
    return [expr {$v == $v && abs($v) < 1e300}]
}

# The corner that is set, or an error.
proc ::otis::kit::corner {} {
    if {$::otis::corner eq ""} {
        ::otis::Error ORDER 18 "no corner set: call otis::corner first"
    }
    return $::otis::corner
}

# The specification's corners (S2.1, and S4's list of values): card,
# VDD, temperature.  tests/spec.test compares them with the
# specification's text.
namespace eval ::otis::kit {
    variable corners {
        tt {models 7nm_TT.pm vdd 0.7 temp 25}
        ss {models 7nm_SS.pm vdd 0.63 temp 100}
        ff {models 7nm_FF.pm vdd 0.77 temp 0}
    }
}

# The specification's corner of NAME (tt, ss or ff, in any case: the
# shipped Liberty is looked up by the name in upper case, so TT is tt),
# or "" for a name of the user's own.
proc ::otis::kit::spec_corner {name} {
    variable corners
    set key [string tolower $name]
    if {[dict exists $corners $key]} {return $key}
    return ""
}

# The specification's corner of the corner that is set, for WHAT (a
# command that needs one: a shipped Liberty of that corner to read), or
# an error before anything is run or written: at a point of the user's
# own the kit ships no Liberty, and a library there (its header taken
# from the card's corner, with the point's own nom_voltage,
# nom_temperature, voltage_map and operating_conditions) is S5.2, not
# built (UNMET.md).
proc ::otis::kit::require_spec_corner {what} {
    set c [corner]
    set key [spec_corner [dict get $c name]]
    if {$key eq ""} {
        ::otis::Error CORNER 141 "$what: corner [dict get $c name] ([dict get $c card], [dict get $c vdd] V, [dict get $c temp] C) is a point of the user's own, and $what needs the kit's shipped Liberty of the corner, which the kit has for tt, ss and ff only; a library at another point is S5.2, not built (UNMET.md); learn, predict and explain run there"
    }
    return $key
}

# S2.1: a name of the specification's corners binds its card, VDD and
# temperature.  MODELS is the card as given, CARD the path it resolved
# to; VDD and TEMP are numbers already checked.  The card must be the
# kit's own file of that name (a copy elsewhere, edited or not, is
# another card); VDD and the temperature must equal the specification's
# values as numbers (0.70 is 0.7).  An error names the value given and
# the value the specification binds.
proc ::otis::kit::named_corner {name models card vdd temp} {
    variable corners
    set key [spec_corner $name]
    if {$key eq ""} return
    set want [dict get $corners $key]
    set wcard [dict get $want models]
    set kitcard [file normalize [file join [require] models ngspice $wcard]]
    set what "but $name is the specification's corner $key: the kit's $wcard, [dict get $want vdd] V, [dict get $want temp] C (S2.1); a point with other values needs a name of its own"
    if {$card ne $kitcard} {
        set given [expr {$models eq $wcard ? "'$models' ($card)" : "'$models'"}]
        ::otis::Error CORNER 19 "corner $name: card $given given, $what"
    }
    if {double($vdd) != double([dict get $want vdd])} {
        ::otis::Error CORNER 19 "corner $name: VDD '$vdd' V given, $what"
    }
    if {double($temp) != double([dict get $want temp])} {
        ::otis::Error CORNER 19 "corner $name: temperature '$temp' C given, $what"
    }
}
