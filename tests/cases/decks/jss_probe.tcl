# jss_probe.tcl -- runs jss_probe.sp: does the BSIM-CMG junction current
# density jss move any current when the instance gives no junction areas,
# as the kit's netlists give none?  (docs/explain.md cites its figures.)
#
#   TCLLIBPATH=$PWD tclsh tests/cases/decks/jss_probe.tcl
#
# from the repository root, with PDK_ROOT set.  Corner tt (7nm_TT.pm,
# 0.7 V, 25 C).  The copy of the card's nmos_rvt model with jss = 1e3
# (A/m^2) added is made here, in the run folder (cards/, named by the hash
# of its text, as otis::kit::card_copy names its copies; never
# committed); the deck is rendered from jss_probe.sp by string map and
# run by otis::decks::run (bounded and cached as every OTIS deck).  It
# prints the source and body currents of the four circuits (current out
# of the device, read at the 0 V source of that terminal).  A value
# missing from the output, or a line not understood, is an error.

package require otis
package require sha256

otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
set corner [otis::kit::corner]
set card [dict get $corner models]
set jss 1e3
set area 1e-14

# The card's nmos_rvt block: its .model line and what follows up to the
# next .model line or the end.
set f [open $card]
set lines [split [read $f] \n]
close $f
set block {}
set in 0
foreach line $lines {
    if {[regexp -nocase {^\s*\.model\s+(\S+)\s} $line -> name]} {
        set in [expr {[string tolower $name] eq "nmos_rvt"}]
        if {$in} {
            regsub -nocase {nmos_rvt} $line nmos_rvt_jss line
            lappend block $line "+jss = $jss"
            continue
        }
    }
    if {$in} {lappend block $line}
}
if {[llength $block] == 0} {
    error "jss_probe: no .model nmos_rvt in $card"
}
foreach line [lrange $block 2 end] {
    if {[regexp -nocase {\mjss\s*=} $line]} {
        error "jss_probe: the card's nmos_rvt sets jss already ('[string trim $line]'); this probe adds it to a model that does not"
    }
}
set copy "* OTIS probe: copy of nmos_rvt of [file tail $card], renamed nmos_rvt_jss, with jss = $jss added.\n* Made by tests/cases/decks/jss_probe.tcl in the run folder; not a kit file.\n[join $block \n]\n"
set h [string range [::sha2::sha256 -hex $copy] 0 11]
set dir [file join [otis::decks::run_dir] cards]
file mkdir $dir
set jsscard [file join $dir "[file rootname [file tail $card]].nmos_rvt_jss.$h.pm"]
set f [open $jsscard w]
puts -nonewline $f $copy
close $f

set f [open [file join [file dirname [info script]] jss_probe.sp]]
set tpl [read $f]
close $f
set deck [string map [list @CARD@ $card @JSSCARD@ $jsscard @OSDI@ [otis::kit::osdi] \
    @TEMP@ [dict get $corner temp] @VDD@ [dict get $corner vdd] @AREA@ $area] $tpl]
set out [lindex [otis::decks::run [list $deck]] 0]

set f [open [file join $out out.txt]]
set text [read $f]
close $f
set val [dict create]
foreach line [split $text \n] {
    if {[regexp {^\s*i\(v([sb])_([a-d])\)\s*=\s*(\S+)\s*$} $line -> t c x] && [string is double -strict $x]} {
        dict set val $c $t $x
    } elseif {[string trim $line] ne ""} {
        error "jss_probe: out.txt: line not understood: '$line'"
    }
}
set what {
    a "nmos_rvt, card as it is, no junction areas"
    b "nmos_rvt_jss (jss = 1e3), no junction areas"
    c "nmos_rvt_jss (jss = 1e3), adej = asej = 1e-14 m^2"
    d "nmos_rvt, card as it is, adej = asej = 1e-14 m^2"
}
puts "jss probe, [dict get $corner name] ([file tail $card], [dict get $corner vdd] V, [dict get $corner temp] C): 3-fin nmos, drain at [dict get $corner vdd] V, gate, source and body at 0 V; current out of the device in A"
puts [format "  %-52s %-20s %-20s" circuit source body]
foreach {c label} $what {
    foreach t {s b} {
        if {![dict exists $val $c $t]} {
            error "jss_probe: out.txt: no value for i(v${t}_$c)"
        }
    }
    puts [format "  %s %-50s %-20s %-20s" $c $label [dict get $val $c s] [dict get $val $c b]]
}
foreach {x y} {b a c b d a} {
    puts [format "  body, %s - %s: %.6g A" $x $y [expr {[dict get $val $x b] - [dict get $val $y b]}]]
}
puts "  deck and log: $out"
