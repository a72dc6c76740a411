# reference.tcl -- an independent reference for the leakage power of one
# state of an ASAP7 sequential cell, by direct ngspice runs of the kit's
# full netlist.
#
# It uses none of the product's code (no `package require otis`, nothing
# sourced from otis/) and none of its deck templates: the decks are
# ref_tran.sp and ref_op.sp beside this file.  What it shares with the
# product is the kit alone: the .cdl netlist, the card and bsimcmg.osdi,
# each read where it lies under $PDK_ROOT/asap7.  So a fault in the
# product's own deck renderer (a temperature, VDD or card written wrong)
# shows as a difference between the product and this reference.
#
#   source tests/cases/corners/reference.tcl
#   ::reference::power CARD VDD TEMP CELL STATE DIR
#
# CARD   absolute path of a .pm card (e.g. .../models/ngspice/7nm_FF.pm)
# VDD    supply in V;  TEMP  temperature in C (written as .option temp=)
# CELL   e.g. DFFHQNx1_ASAP7_75t_R; the suffix _R, _L or _SL picks the .cdl
# STATE  dict pin -> 0/1 over every non-supply pin, inputs and the
#        output, e.g. {CLK 0 D 1 QN 0}
# DIR    a folder of the caller's own; the decks, logs and outputs go there
#
# Returns {power_pW P vdd_side_pW A vss_side_pW B}: A is VDD x (the
# current delivered by VDD and by the inputs held high), B is VDD x (the
# current taken at VSS and at the inputs held low), P their mean.  Any
# failure is a Tcl error with errorcode REFERENCE: a cell of no supported
# class (DFFHQNx*, DFFLQNx*, DHLx*, DLLx*, ICGx*), a state that is not
# whole or not consistent with the cell's function, an ngspice run that
# fails, a .op that does not converge, an output that is not within 5% of
# VDD of its wanted rail (at the end of the transient or in either .op),
# a node that went from one rail to the other between the transient and
# the .op, or the two sides disagreeing by more than max(0.2%, 0.5 pW).
# ::reference::last holds notes of the last call (run times, the reltol
# each .op took, how far the nodes moved).
#
# Method.
# 1) A transient of the kit's netlist, its transistors placed flat
#    (ref_tran.sp): the inputs are PWL sources that walk a sequence that
#    stores the wanted bit (a flop: D at the bit, the active clock edge,
#    then CLK and D to their final levels; a latch: D at the bit while
#    transparent, then closed, then D to its final level; a clock gate:
#    ENA at the bit while CLK is low, CLK raised, then ENA and SE to their
#    final levels), ending with every input at its final level, held for
#    1 ms so that the nodes between off devices come near their DC values.
# 2) Two .op runs of the same circuit (ref_op.sp) with DC sources at the
#    final levels and every node that no source drives given as .nodeset
#    its voltage at the end of the transient, by Newton alone (no gmin or
#    source stepping, which start afresh and can lose the state): one with
#    the deck's 0 V at VSS, which reads the VSS side, one with the deck's
#    0 V at VDD, which reads the VDD side, each at 0 V sources (see the
#    comment in step 2 below for why).  abstol 1e-16 A, vntol 1e-9 V, and
#    reltol the first of 1e-6, 1e-5, 1e-4, 3e-4, 1e-3 at which Newton
#    converges: the nodes between off devices of the R and L cells at low
#    leakage wander from one iteration to the next by more than 1e-5 of
#    their voltage (the rounding described there, over a conductance of
#    1e-10 S), so those states converge only at 1e-4 or 3e-4; the power
#    read then moved by less than 0.05 pW between reltol 1e-4 and 1e-3.

namespace eval ::reference {
    variable here [file dirname [file normalize [info script]]]
    # timing of the transient (s): one step of the sequence, an input
    # edge, the hold after the last step, and the longest time step while
    # an edge passes through the cell
    variable tstep_len 200e-12
    variable tedge 20e-12
    variable thold 1e-3
    variable tfine 2e-12
    # the .op's tolerances: reltol from the first of these at which
    # Newton converges from the .nodeset (no gmin or source stepping, no
    # pseudo-transient: those start afresh and can leave the state)
    variable reltols {1e-6 1e-5 1e-4 3e-4 1e-3}
    variable abstol 1e-16
    variable vntol 1e-9
    # the shunt of the Norton drives (ohm)
    variable rnorton 1.0
    # seconds an ngspice run may take before it is stopped (an error)
    variable timeout 600
    # the two sides must agree within max(rel x mean, abs pW)
    variable side_rel 0.002
    variable side_abs 0.5
    # filled by each call, for the curious: run times, node moves, etc.
    variable last {}
}

proc ::reference::fail {args} {
    return -code error -errorcode {REFERENCE} [join $args " "]
}

# The cell's class from its name, and the class's pins: inputs in order,
# the output pin.
proc ::reference::classify {cell} {
    if {![regexp {^(.+)_ASAP7_75t_(R|L|SL)$} $cell -> base flavour]} {
        fail "reference: cell $cell is not an ASAP7 7.5-track cell name (NAME_ASAP7_75t_R, _L or _SL)"
    }
    switch -regexp -- $base {
        {^DFFHQNx[0-9]+$}  {set class dffh; set ins {CLK D};      set out QN}
        {^DFFLQNx[0-9]+$}  {set class dffl; set ins {CLK D};      set out QN}
        {^DHLx[0-9]+$}     {set class dhl;  set ins {CLK D};      set out Q}
        {^DLLx[0-9]+$}     {set class dll;  set ins {CLK D};      set out Q}
        {^ICGx[0-9pDC]+$}  {set class icg;  set ins {CLK ENA SE}; set out GCLK}
        default {
            fail "reference: cell $cell is of no class this reference supports\
                (DFFHQNx*, DFFLQNx*, DHLx*, DLLx*, ICGx*)"
        }
    }
    return [list $class $flavour $ins $out]
}

# The cell's subckt from the kit's .cdl: {pins devices} where devices is a
# list of {name d g s b model params}.
proc ::reference::read_cell {cell flavour} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "reference: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_$flavour.cdl]
    if {![file readable $path]} {
        fail "reference: cannot read the kit's netlist $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set pins {}
    set devices {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {$inside} {fail "reference: continuation lines in $cell of $path are not supported"}
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [string toupper [lindex $words 0]]
        if {$key eq ".SUBCKT"} {
            if {[lindex $words 1] eq $cell} {
                set inside 1
                set found 1
                set pins [lrange $words 2 end]
            }
            continue
        }
        if {!$inside} continue
        if {$key eq ".ENDS"} break
        if {![string match -nocase M* [lindex $words 0]] || [llength $words] < 6} {
            fail "reference: unexpected line in $cell of $path: $line"
        }
        lassign $words name d g s b model
        set params {}
        foreach p [lrange $words 6 end] {
            # the OSDI device takes no w= (its width comes from nfin)
            if {[string match -nocase w=* $p]} continue
            lappend params $p
        }
        lappend devices [list $name $d $g $s $b $model $params]
    }
    if {!$found} {fail "reference: cell $cell is not in $path"}
    if {[llength $devices] == 0} {fail "reference: cell $cell of $path has no transistors"}
    return [list $pins $devices $path]
}

# The sequence of input vectors that writes the state: a list of dicts
# input -> level, the last one the state's final inputs.
proc ::reference::sequence {class cell st out} {
    set o [dict get $st $out]
    set c [dict get $st CLK]
    switch -- $class {
        dffh - dffl {
            # QN = !Q; Q takes D at the active clock edge
            set q [expr {!$o}]
            set d [dict get $st D]
            set active [expr {$class eq "dffh" ? 1 : 0}]
            set idle [expr {!$active}]
            set seq [list [dict create CLK $idle D $q] [dict create CLK $active D $q]]
            if {$c == $idle} {lappend seq [dict create CLK $idle D $q]}
            lappend seq [dict create CLK $c D $d]
        }
        dhl - dll {
            # Q = D while the clock is at its transparent level
            set open [expr {$class eq "dhl" ? 1 : 0}]
            set d [dict get $st D]
            if {$c == $open} {
                if {$o != $d} {
                    fail "reference: state [list $st] of $cell is not consistent:\
                        the latch is transparent (CLK $c), so $out must equal D"
                }
                set seq [list [dict create CLK $open D [expr {!$d}]] [dict create CLK $open D $d]]
            } else {
                set seq [list [dict create CLK $open D $o] [dict create CLK [expr {!$open}] D $o] \
                    [dict create CLK $c D $d]]
            }
        }
        icg {
            # a latch transparent while CLK is low stores ENA|SE;
            # GCLK = CLK & stored
            set e [dict get $st ENA]
            set s [dict get $st SE]
            if {$c == 0} {
                if {$o != 0} {
                    fail "reference: state [list $st] of $cell is not consistent:\
                        GCLK = CLK & stored, so GCLK must be 0 while CLK is 0"
                }
                set seq [list [dict create CLK 0 ENA [expr {!($e || $s)}] SE 0] \
                    [dict create CLK 0 ENA $e SE $s]]
            } else {
                set seq [list [dict create CLK 0 ENA $o SE 0] [dict create CLK 1 ENA $o SE 0] \
                    [dict create CLK 1 ENA $e SE $s]]
            }
        }
    }
    # drop a step that repeats the one before it
    set out_seq {}
    set prev {}
    foreach v $seq {
        if {$v ne $prev} {lappend out_seq $v}
        set prev $v
    }
    return $out_seq
}

proc ::reference::fill {template map} {
    variable here
    set f [open [file join $here $template] r]
    set text [read $f]
    close $f
    set text [string map $map $text]
    if {[regexp {@[A-Z]+@} $text m]} {
        fail "reference: placeholder $m of $template left unfilled"
    }
    return $text
}

# Run one deck in dir.  A non-zero status, a timeout, or a log line that
# tells of a failed run is an error.  With op 1, returns {converged log}:
# converged 0 when the operating point could not be found (the caller may
# try again); otherwise returns the log.
proc ::reference::run {dir name text {op 0}} {
    variable timeout
    variable last
    set deck [file join $dir $name.sp]
    set logf [file join $dir $name.log]
    set f [open $deck w]
    puts -nonewline $f $text
    close $f
    file delete -force $logf
    set t0 [clock milliseconds]
    set old [pwd]
    cd $dir
    set status [catch {exec timeout $timeout ngspice -b $name.sp >& $name.log} msg opt]
    cd $old
    dict incr last runs
    dict set last time_$name [expr {([clock milliseconds] - $t0) / 1000.0}]
    set log ""
    if {[file readable $logf]} {
        set f [open $logf r]
        set log [read $f]
        close $f
    }
    if {$status} {
        set code [dict get $opt -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            fail "reference: ngspice run $deck stopped after $timeout s"
        }
        fail "reference: ngspice run $deck failed ($code): [join [lrange [split $log \n] end-8 end] \n]"
    }
    if {$op && [regexp {operating point could not be simulated} $log]} {
        return [list 0 $log]
    }
    # The transient's own starting point: a singular matrix there (a node
    # between off devices with a card whose gate tunnelling is switched
    # off) that gmin or source stepping then gets past is not a failure:
    # the transient writes the state afresh, and only its end is used.
    if {!$op} {
        regsub -all -line {^Warning: singular matrix:.*\n(?=(?:.*\n){0,3}?Note: (?:Dynamic gmin|True gmin|Source|source) stepping completed)} $log "" log
    }
    foreach pat {
        {simulation\(s\) aborted} {Timestep too small} {[Ss]ingular matrix}
        {[Nn]o convergence} {doAnalyses:.*failed} {^Error} {[Uu]nknown (model|subckt|device)}
        {Could not find} {can't find}
    } {
        if {[regexp -line -- $pat $log line]} {
            fail "reference: ngspice run $deck: '[string trim $line]' (log $logf)"
        }
    }
    if {$op} {
        # the .op is Newton alone (optran 1 0 0 in ref_op.sp)
        if {[regexp -line {gmin stepping|source stepping|Transient op} $log line]} {
            fail "reference: ngspice run $deck: '[string trim $line]': not Newton alone (log $logf)"
        }
        return [list 1 $log]
    }
    return $log
}

# wrdata output: {names values-of-last-row}
proc ::reference::read_table {path what} {
    if {![file readable $path]} {
        fail "reference: $what wrote no output ($path): the run did not complete"
    }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[llength $lines] < 2} {
        fail "reference: $what output $path has no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set row [regexp -all -inline {\S+} [lindex $lines end]]
    if {[llength $row] != [llength $names]} {
        fail "reference: $what output $path: [llength $names] names but [llength $row] values"
    }
    foreach v $row {
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            fail "reference: $what output $path holds a value that is not a number: $v"
        }
    }
    return [list $names $row]
}

# One transient run of ref_tran.sp; returns a dict node -> voltage at its
# last time point over the nodes free.
proc ::reference::tran_run {dir name common sources tstop free map} {
    set out [file join $dir $name.txt]
    file delete -force $out
    set tvec [lmap n $free {format v(%s) $n}]
    set text [fill ref_tran.sp [concat $common $map [list @SOURCES@ [join $sources \n] \
        @TSTOP@ $tstop @OUT@ $out @VECTORS@ [join $tvec " "]]]]
    run $dir $name $text
    lassign [read_table $out "transient $name"] names row
    set tend [lindex $row 0]
    if {abs($tend - $tstop) > 1e-6 * $tstop} {
        fail "reference: transient $name ([file join $dir $name.sp]) stopped at $tend s, not at $tstop s"
    }
    set v {}
    foreach n $free {
        set i [lsearch -exact -nocase $names v($n)]
        if {$i < 0} {fail "reference: transient output $out has no v($n) (names: $names)"}
        dict set v $n [lindex $row $i]
    }
    return $v
}

proc ::reference::power {card vdd temp cell state dir} {
    variable tstep_len
    variable tedge
    variable thold
    variable tfine
    variable reltols
    variable rnorton
    variable abstol
    variable vntol
    variable side_rel
    variable side_abs
    variable last
    set last {}
    set t_start [clock milliseconds]

    # -- arguments
    if {[file pathtype $card] ne "absolute" || ![file readable $card]} {
        fail "reference: card '$card' is not an absolute path of a readable file"
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        fail "reference: VDD '$vdd' is not a positive number"
    }
    if {![string is double -strict $temp]} {
        fail "reference: temperature '$temp' is not a number"
    }
    if {[catch {dict size $state}]} {
        fail "reference: state '$state' is not a dict pin -> 0/1"
    }
    lassign [classify $cell] class flavour ins out
    lassign [read_cell $cell $flavour] pins devices cdl
    foreach p {VDD VSS} {
        if {$p ni $pins} {fail "reference: cell $cell has no pin $p"}
    }
    set signal [lmap p $pins {if {$p in {VDD VSS}} continue; set p}]
    if {[lsort $signal] ne [lsort [concat $ins [list $out]]]} {
        fail "reference: cell $cell has pins $signal, not the pins of its class ($ins $out)"
    }
    set st {}
    foreach p $signal {
        if {![dict exists $state $p]} {
            fail "reference: state [list $state] of $cell gives no level for pin $p"
        }
        set v [dict get $state $p]
        if {$v ni {0 1}} {fail "reference: state [list $state] of $cell: pin $p is '$v', not 0 or 1"}
        dict set st $p $v
    }
    foreach p [dict keys $state] {
        if {$p ni $signal} {fail "reference: state [list $state] names $p, which is not a signal pin of $cell"}
    }
    set seq [sequence $class $cell $st $out]
    set osdi [file join $::env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]
    if {![file readable $osdi]} {fail "reference: cannot read $osdi"}
    file mkdir $dir
    set dir [file normalize $dir]
    if {[regexp {\s} $dir] || [regexp {\s} $card]} {
        fail "reference: paths with white space are not supported ($dir, $card)"
    }

    # -- the flat netlist: every transistor at the top level, the kit's
    # node names, N prefix for the OSDI device, w= dropped
    set nodes {}
    set lines [list "* $cell from $cdl: [llength $devices] transistors, placed flat"]
    foreach dv $devices {
        lassign $dv name d g s b model params
        foreach n [list $d $g $s $b] {
            if {[string tolower $n] in {0 gnd}} {
                fail "reference: node $n of $cell would be taken as ngspice's ground"
            }
            if {$n ni $nodes} {lappend nodes $n}
        }
        lappend lines [join [concat [list N$name $d $g $s $b $model] $params] " "]
    }
    set netlist [join $lines \n]
    foreach p $pins {
        if {$p ni $nodes} {fail "reference: pin $p of $cell connects to no transistor"}
    }
    set lower [lmap n $nodes {string tolower $n}]
    if {[llength [lsort -unique $lower]] != [llength $lower]} {
        fail "reference: node names of $cell differ only in case (ngspice does not tell them apart)"
    }
    # nodes that no source drives: the output and the internal nodes
    set free [lmap n $nodes {if {$n in $pins && $n ne $out} continue; set n}]
    set stxt [join [lmap p $signal {format "%s=%s" $p [dict get $st $p]}] " "]
    set common [list @CARD@ $card @VDD@ $vdd @TEMP@ $temp @CELL@ $cell @STATE@ $stxt \
        @NETLIST@ $netlist @OSDI@ $osdi]

    # -- 1) transient: write the state
    set sources {}
    set nstep [llength $seq]
    foreach p $ins {
        set lv [dict get [lindex $seq 0] $p]
        set pwl [list 0 [expr {$lv * $vdd}]]
        for {set k 1} {$k < $nstep} {incr k} {
            set nv [dict get [lindex $seq $k] $p]
            if {$nv != $lv} {
                set t [expr {$k * $tstep_len}]
                lappend pwl $t [expr {$lv * $vdd}] [expr {$t + $tedge}] [expr {$nv * $vdd}]
                set lv $nv
            }
        }
        lappend sources "vin_$p $p 0 pwl([join $pwl { }])"
    }
    # Time points: the PWL corners are breakpoints, and so are those of
    # a source that drives nothing but a resistor (vbrk), every tfine
    # through each step of the sequence in which an input changes.  So
    # the steps are at most tfine wherever an edge passes through the
    # cell, and grow freely in the hold after the last step, which lasts
    # thold: long enough for the nodes between off devices (time
    # constants up to microseconds) to come to their DC values.  Newton
    # from the end of a short transient diverged on such nodes in some
    # states (DFFHQNx3_SL, ICGx5p33DC_SL), a node swinging past the
    # rails from one iteration to the next.
    set brk {}
    for {set k 1} {$k < $nstep} {incr k} {
        set t0 [expr {$k * $tstep_len}]
        for {set t $t0} {$t < $t0 + $tstep_len - 0.5 * $tfine} {set t [expr {$t + $tfine}]} {
            lappend brk [format %.6g $t] 0
        }
    }
    set tstop [expr {$nstep * $tstep_len + $thold}]
    lappend brk [format %.6g [expr {$nstep * $tstep_len}]] 0 $tstop 0
    set tvec [lmap n $free {format v(%s) $n}]
    set vend [tran_run $dir tran $common $sources $tstop $free [list \
        @BREAKS@ "vbrk brk 0 pwl(0 0 [join $brk { }])\nrbrk brk 0 1" \
        @TSTEP@ $tfine @TMAX@ [expr {$tstop / 50.0}]]]
    set want [expr {[dict get $st $out] * $vdd}]
    set vo [dict get $vend $out]
    if {abs($vo - $want) > 0.05 * $vdd} {
        fail "reference: state [list $state] of $cell did not come out: after the transient\
            $out = $vo V, wanted $want V (within [expr {0.05 * $vdd}] V)"
    }

    # -- 2) two .op runs, each with DC sources at the final levels and
    # the transient's end as .nodeset: one with the deck's 0 V at VSS,
    # where the current taken at VSS and at the inputs held low is read,
    # and one with the deck's 0 V at VDD (every voltage less VDD), where
    # the current delivered by VDD and by the inputs held high is read.
    # Each current is read at a 0 V source, whose terminal sits at the
    # deck's 0 V.  Why: the OSDI device's source/drain resistances are
    # clamped at 1 mohm, and ngspice sums terms of 1000 S x (node voltage)
    # at each node, each rounded to about 1e-16 of itself; read at a
    # source at 0.7 V, a branch current wanders by up to 1 pA from one
    # Newton iteration to the next (about 1% of a 100 pW state), and
    # Newton does not converge at all where its tolerance is below that.
    # The rail and the inputs that are not read in a run are held by
    # Norton drives (a current source of V/R into a shunt of R, rnorton
    # above, 1 ohm: the drop across R at the cell's leakage is below
    # 1e-9 V), which leave no branch current to converge.
    set ops {}
    foreach ground {VSS VDD} {
        set shift [expr {$ground eq "VDD" ? -$vdd : 0.0}]
        # {name node level(0/1)} of every source; read: at the deck's 0 V
        set all [list [list rail_VDD VDD 1] [list rail_VSS VSS 0]]
        foreach p $ins {lappend all [list in_$p $p [dict get $st $p]]}
        set sources {}
        set ovec {}
        foreach s $all {
            lassign $s name node level
            set v [expr {$level * $vdd + $shift}]
            if {($ground eq "VSS" && $level == 0) || ($ground eq "VDD" && $level == 1)} {
                lappend sources "v$name $node 0 dc 0"
                lappend ovec i(v$name)
            } else {
                lappend sources "i$name 0 $node dc [format %.12g [expr {$v / $rnorton}]]" \
                    "r$name $node 0 $rnorton"
            }
        }
        set ovec [concat $ovec $tvec]
        set nodeset [join [lmap n $free {format "v(%s)=%.9g" $n [expr {[dict get $vend $n] + $shift}]}] " "]
        set name op_[string tolower $ground]
        set op_out [file join $dir $name.txt]
        set done 0
        set tried {}
        foreach rt $reltols {
            file delete -force $op_out
            set text [fill ref_op.sp [concat $common [list @SOURCES@ [join $sources \n] \
                @GROUND@ $ground @NODESET@ $nodeset @RELTOL@ $rt @ABSTOL@ $abstol @VNTOL@ $vntol \
                @OUT@ $op_out @VECTORS@ [join $ovec " "]]]]
            lassign [run $dir $name $text 1] conv log
            lappend tried $rt
            if {$conv} {set done 1; break}
        }
        if {!$done} {
            fail "reference: $cell [list $state]: the .op with 0 V at $ground did not converge by\
                Newton from the transient's end at reltol [join $tried {, }] (log [file join $dir $name.log])"
        }
        dict set last reltol_$ground $rt
        lassign [read_table $op_out ".op (0 V at $ground)"] names row
        # wrdata puts a scale column first: take the last values, in order
        if {[llength $row] < [llength $ovec]} {
            fail "reference: .op output has [llength $row] values for [llength $ovec] vectors"
        }
        set row [lrange $row end-[expr {[llength $ovec] - 1}] end]
        set names [lrange $names end-[expr {[llength $ovec] - 1}] end]
        if {[string tolower $names] ne [string tolower $ovec]} {
            fail "reference: .op output $op_out names $names, not $ovec"
        }
        set val [dict create]
        foreach v $ovec x $row {dict set val $v $x}
        set vop {}
        foreach n $free {dict set vop $n [expr {[dict get $val v($n)] - $shift}]}
        set vo [dict get $vop $out]
        if {abs($vo - $want) > 0.05 * $vdd} {
            fail "reference: state [list $state] of $cell did not hold in the .op (0 V at $ground):\
                $out = $vo V, wanted $want V (within [expr {0.05 * $vdd}] V)"
        }
        # a node that was at one rail at the end of the transient and is at
        # the other in the .op: the .op found another state
        foreach n $free {
            set a [dict get $vend $n]
            set b [dict get $vop $n]
            if {(abs($a) < 0.05 * $vdd && abs($b - $vdd) < 0.05 * $vdd) ||
                (abs($a - $vdd) < 0.05 * $vdd && abs($b) < 0.05 * $vdd)} {
                fail "reference: state [list $state] of $cell: node $n went from $a V at the end of\
                    the transient to $b V in the .op (0 V at $ground): another state"
            }
        }
        dict set ops $ground [list $val $vop]
    }
    lassign [dict get $ops VSS] val_lo vop_lo
    lassign [dict get $ops VDD] val_hi vop_hi
    # both .op runs solve the same circuit: their nodes must agree
    set worst 0.0
    foreach n $free {
        set d [expr {abs([dict get $vop_lo $n] - [dict get $vop_hi $n])}]
        if {$d > $worst} {set worst $d; set wn $n}
    }
    dict set last max_node_diff_V $worst
    if {$worst > 0.05 * $vdd} {
        fail "reference: $cell [list $state]: the two .op runs differ at node $wn by $worst V"
    }
    set moved 0.0
    foreach n $free {
        set moved [expr {max($moved, abs([dict get $vop_lo $n] - [dict get $vend $n]))}]
    }
    dict set last max_node_move_V $moved

    # -- power, both ways.  i(v) is the current into the source's +
    # terminal (from its node, through the source, to node 0): at VSS and
    # at the inputs held low the current taken there, at VDD and at the
    # inputs held high less the current delivered.
    set hi [expr {-[dict get $val_hi i(vrail_VDD)]}]
    set lo [dict get $val_lo i(vrail_VSS)]
    foreach p $ins {
        if {[dict get $st $p]} {
            set hi [expr {$hi - [dict get $val_hi i(vin_$p)]}]
        } else {
            set lo [expr {$lo + [dict get $val_lo i(vin_$p)]}]
        }
    }
    set a [expr {$vdd * $hi * 1e12}]
    set b [expr {$vdd * $lo * 1e12}]
    set p [expr {($a + $b) / 2.0}]
    if {$a <= 0 || $b <= 0} {
        fail "reference: $cell [list $state]: power not positive (VDD side $a pW, VSS side $b pW)"
    }
    if {abs($a - $b) > max($side_rel * $p, $side_abs)} {
        fail "reference: $cell [list $state]: the VDD side ($a pW) and the VSS side ($b pW) disagree"
    }
    dict set last wall_s [expr {([clock milliseconds] - $t_start) / 1000.0}]
    return [dict create power_pW $p vdd_side_pW $a vss_side_pW $b]
}
