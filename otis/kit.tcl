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
proc ::otis::kit::card {name} {
    set root [require]
    if {[file exists $name] && [file isfile $name]} {
        return [file normalize $name]
    }
    set path [file join $root models ngspice $name]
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

# Read the BSIM-CMG flags of a card's model (S2.5): a dict
# {igcmod 1 igbmod 0 gidlmod 1 iimod 0 ...} for the named model.
proc ::otis::kit::card_params {card model} {
    set f [open $card]
    set text [read $f]
    close $f
    set params [dict create]
    set in 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.model\s+(\S+)\s+(\S+)(.*)$} $line -> name type rest]} {
            set in [string equal -nocase $name $model]
            if {$in} {
                dict set params _type $type
                set line "+$rest"
            }
        }
        if {$in && [string match +* [string trim $line]]} {
            foreach {all k v} [regexp -all -inline {(\w+)\s*=\s*([^\s=]+)} $line] {
                dict set params [string tolower $k] $v
            }
        }
    }
    if {![dict exists $params _type]} {
        ::otis::Error CARD 14 "model '$model' not found in card $card"
    }
    return $params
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
card is checked on the kit; the matching shipped NLDM header must agree
with VDD and temperature when write_lib reads it.}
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
    set ::otis::corner [dict create name $name models $card \
        card [file tail $card] vdd [expr {double($vdd)}] temp [expr {double($temp)}]]
    set ::otis::tables {}
    set ::otis::predicted {}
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

# The specification's corners (S4 values list): card, VDD, temperature.
# tt is built; ss and ff are S5.2 and stand in UNMET.md.
namespace eval ::otis::kit {
    variable corners {
        tt {models 7nm_TT.pm vdd 0.7 temp 25}
        ss {models 7nm_SS.pm vdd 0.63 temp 100}
        ff {models 7nm_FF.pm vdd 0.77 temp 0}
    }
}
