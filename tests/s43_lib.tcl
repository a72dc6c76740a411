# s43_lib.tcl -- helpers of the S4.3 tests (the tools read what OTIS
# writes), sourced by tests/s43.test after common.tcl, and used there by
# the flip-flops' tests (the small design tests/cases/design/flops.v) and
# by those of tests/s43_gating.tcl (the latches and the clock gate,
# tests/cases/design/latches.v) and tests/s43_scan.tcl (the scan and
# set/reset flops, tests/cases/design/scan_sr.v).  The work folder, s43
# of the run folder, is emptied here; tests/s43.test deletes it at its
# end.
#
# What is here: running sta and yosys under a time bound (run, sta,
# yosys_run, with Debian's OpenSTA too), the map of a design (map_design)
# and the first look at its instances (inst_info), reading Liberty text
# with regexps (group_span, group_info, cell_info, lib_cells), Liberty
# boolean functions (fn_pins, fn_eval, p_fn, scan_roles), Verilog
# without comments (verilog_text), Yosys netlists (instances, retype),
# the leakage OpenSTA is to report from the pin probabilities (p_when,
# leakage), OpenSTA's report_power per instance and its pin
# probabilities under activity settings (sta_power, sta_activity), the
# S4.3 verdict over rows (judge, show, apart_summary), planted Liberty
# copies (plant_value, plant_flop, inst_case, inst_plants, garbled_lib),
# stand-in tools (standin, with_standin), the SDC judged by
# tests/spec.test's checks (sdc_check, sdc_plants) and the values made
# once (memo).

namespace eval ::otis_test::s43 {
    # Work folder in the run folder: the kit's combinational Liberty is
    # decompressed here at run time; the planted copies, the tool scripts,
    # the stand-in tools and yosys's scratch files live here too.
    variable tmp [file join $::env(OTIS_RUN_DIR) s43]
    variable design [file join $::otis_test::tests cases design]
    variable limit [dict get $::otis::verify::limits s43_rel]
    # The flip-flop classes, by {edge output}: edge from clocked_on (pos
    # "CLK", neg "!CLK"), output IQ or IQN from the output pin's function.
    variable classes {
        {pos IQN} DFFHQN
        {pos IQ}  DFFHQ
        {neg IQN} DFFLQN
        {neg IQ}  DFFLQ
    }
    # The latch classes, by the sense of the latch group's enable: pos
    # (enable "PIN", transparent while the pin is high), neg ("!PIN").
    variable latch_classes {
        pos DHL
        neg DLL
    }
    # The scan flip-flop classes, by {edge output}, for an ff group whose
    # next_state is a selector: one pin (select) that takes one pin
    # (data) while low and another (scan) while high, read from the
    # function's truth table (scan_roles).
    variable scan_classes {
        {pos IQN} SDFH
        {neg IQN} SDFL
    }
    # The set/reset flip-flop classes, by {edge output}, for an ff group
    # with a plain next_state pin and both clear and preset, each one
    # pin active low ("!PIN").
    variable sr_classes {
        {pos IQN} DFFASRHQN
    }
    variable cache [dict create]
    # Each sta or yosys run is ended by coreutils timeout: TERM after
    # tool_limit seconds, KILL tool_kill seconds later.  A run ended so
    # is a failure.  The tests of the bound (s43-t.*) set both low.
    variable tool_limit 600
    variable tool_kill 10
    file delete -force $tmp
    file mkdir $tmp
}

# Path of an executable on PATH, or "".
proc ::otis_test::s43::which {name} {
    foreach dir [split $::env(PATH) :] {
        set p [file join $dir $name]
        if {$dir ne "" && [file isfile $p] && [file executable $p]} {
            return $p
        }
    }
    return ""
}

# Run a command under the bound (coreutils timeout, tool_limit and
# tool_kill); dict rc out.  rc is the exit status, -1 when the command
# could not start (timeout itself missing included), died on a signal or
# was ended by the bound; out then says which.  Each of these has rc != 0,
# so the callers fail on it.
proc ::otis_test::s43::run {args} {
    variable tool_limit
    variable tool_kill
    set name [file tail [lindex $args 0]]
    set t0 [clock milliseconds]
    set failed [catch {exec timeout -k $tool_kill $tool_limit {*}$args 2>@1} out opts]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {!$failed} {
        return [dict create rc 0 out $out]
    }
    set code [dict get $opts -errorcode]
    if {$secs >= $tool_limit} {
        return [dict create rc -1 out "$name did not end within the bound of $tool_limit s (ended after [format %.1f $secs] s, $code): $out"]
    }
    switch -- [lindex $code 0] {
        CHILDSTATUS {
            return [dict create rc [lindex $code 2] out $out]
        }
        CHILDKILLED {
            return [dict create rc -1 out "$name killed by signal [lindex $code 2]: $out"]
        }
    }
    return [dict create rc -1 out "$name could not run ($code): $out"]
}

namespace eval ::otis_test::s43 {
    # The sta that `sta` runs: "" for the one on PATH; Debian's while
    # with_debian_sta runs (sta_env: the environment it needs, NAME ->
    # VALUE).
    variable sta_exe ""
    variable sta_env {}
}

# Run an OpenSTA script; dict rc out.  No sta: rc -1.
proc ::otis_test::s43::sta {text} {
    variable tmp
    variable sta_exe
    variable sta_env
    set exe $sta_exe
    if {$exe eq ""} {
        set exe [which sta]
        if {$exe eq ""} {
            return [dict create rc -1 out "sta not found on PATH"]
        }
    }
    set script [::otis_test::spit [file join $tmp sta_[clock clicks].tcl] $text]
    return [with_env $sta_env [list run $exe -no_init -no_splash -exit $script]]
}

# Run SCRIPT in the caller with the environment ENVSET (NAME -> VALUE,
# the value "-" unsetting NAME); restores the environment before.
proc ::otis_test::s43::with_env {envset script} {
    set saved {}
    dict for {name value} $envset {
        lappend saved $name [expr {[info exists ::env($name)] ? $::env($name) : "-"}]
        if {$value eq "-"} {unset -nocomplain ::env($name)} else {set ::env($name) $value}
    }
    try {
        return [uplevel 1 $script]
    } finally {
        foreach {name value} [lreverse $saved] {
            if {$value eq "-"} {unset -nocomplain ::env($name)} else {set ::env($name) $value}
        }
    }
}

# Debian 13's OpenSTA (package opensta), as `.ci/run` would install it
# where sta is missing, unpacked into the work folder: `apt-get download`
# of opensta and of each package it depends on (apt-cache depends) that
# dpkg does not show installed, `dpkg -x` of each into a prefix there;
# the prefix's library folders go first on LD_LIBRARY_PATH.  Where
# `apt-cache depends` or the download fails (no package lists yet),
# `apt-get update` is run once and that step tried again.  NAME: the folder of the work folder it goes
# into.  Returns a dict exe env version packages; any step that fails is
# an error (the cases that need it fail).
proc ::otis_test::s43::debian_sta {{name debian_opensta}} {
    variable tmp
    variable cache
    if {[dict exists $cache debian_sta $name]} {return [dict get $cache debian_sta $name]}
    foreach tool {apt-get apt-cache dpkg dpkg-query ldd} {
        if {[which $tool] eq ""} {error "$tool not found on PATH: cannot fetch Debian's opensta"}
    }
    set dir [file join $tmp $name]
    set debs [file join $dir debs]
    set root [file join $dir root]
    file delete -force $dir
    file mkdir $debs $root
    set updated 0
    set r [run apt-cache depends opensta]
    if {[dict get $r rc] != 0 || ![regexp {(?n)^opensta$} [dict get $r out]]} {
        set u [run apt-get update]
        set updated 1
        if {[dict get $u rc] != 0} {
            error "apt-cache depends opensta failed ([dict get $r out]) and apt-get update failed: [dict get $u out]"
        }
        set r [run apt-cache depends opensta]
    }
    if {[dict get $r rc] != 0 || ![regexp {(?n)^opensta$} [dict get $r out]]} {
        error "apt-cache depends opensta: exit [dict get $r rc]: [dict get $r out]"
    }
    set packages opensta
    foreach line [split [dict get $r out] \n] {
        if {![regexp {^\s*\|?Depends:\s*(\S+)\s*$} $line -> dep]} continue
        if {[string match <*> $dep]} {
            error "opensta depends on the virtual package $dep: not handled here"
        }
        set q [run dpkg-query -W -f "\${db:Status-Status}\n" $dep]
        if {[dict get $q rc] != 0
            || [lsort -unique [split [string trim [dict get $q out]] \n]] ne "installed"} {
            lappend packages $dep
        }
    }
    set here [pwd]
    cd $debs
    try {
        set d [run apt-get download {*}$packages]
        if {[dict get $d rc] != 0 && !$updated} {
            set u [run apt-get update]
            if {[dict get $u rc] != 0} {
                error "apt-get download $packages failed ([dict get $d out]) and apt-get update failed: [dict get $u out]"
            }
            set d [run apt-get download {*}$packages]
        }
    } finally {
        cd $here
    }
    if {[dict get $d rc] != 0} {
        error "apt-get download $packages: exit [dict get $d rc]: [dict get $d out]"
    }
    set files [lsort [glob -nocomplain -directory $debs *.deb]]
    if {[llength $files] != [llength $packages]} {
        error "apt-get download $packages left [llength $files] .deb file(s): $files"
    }
    foreach f $files {
        set x [run dpkg -x $f $root]
        if {[dict get $x rc] != 0} {error "dpkg -x $f: [dict get $x out]"}
    }
    set exe [file join $root usr bin sta]
    if {![file isfile $exe] || ![file executable $exe]} {
        error "the opensta package holds no usr/bin/sta"
    }
    set libs {}
    foreach sub {usr/lib/x86_64-linux-gnu lib/x86_64-linux-gnu usr/lib lib} {
        if {[file isdirectory [file join $root $sub]]} {lappend libs [file join $root $sub]}
    }
    set env {}
    if {[llength $libs]} {
        if {[info exists ::env(LD_LIBRARY_PATH)] && $::env(LD_LIBRARY_PATH) ne ""} {
            lappend libs $::env(LD_LIBRARY_PATH)
        }
        dict set env LD_LIBRARY_PATH [join $libs :]
    }
    set l [with_env $env [list run ldd $exe]]
    if {[dict get $l rc] != 0 || [regexp {not found} [dict get $l out]]} {
        error "ldd $exe: [dict get $l out]"
    }
    set v [with_env $env [list run $exe -version]]
    set version [string trim [dict get $v out]]
    if {[dict get $v rc] != 0 || $version eq ""} {
        error "$exe -version: exit [dict get $v rc]: [dict get $v out]"
    }
    set rec [dict create exe $exe env $env version $version packages $packages]
    dict set cache debian_sta $name $rec
    return $rec
}

# Run SCRIPT in the caller with `sta` running Debian's OpenSTA
# (debian_sta); restores the sta before.
proc ::otis_test::s43::with_debian_sta {script} {
    variable sta_exe
    variable sta_env
    set d [debian_sta]
    set saved [list $sta_exe $sta_env]
    set sta_exe [dict get $d exe]
    set sta_env [dict get $d env]
    try {
        return [uplevel 1 $script]
    } finally {
        lassign $saved sta_exe sta_env
    }
}

# (a) OpenSTA reads FILE alone.  Returns the list of problems: every
# output line with Warning or Error, a non-zero exit, no end marker.
proc ::otis_test::s43::sta_read {file} {
    set problems {}
    if {![file isfile $file]} {
        lappend problems "no file $file"
    }
    set r [sta "read_liberty [list $file]\nputs \"S43-READ \[llength \[get_libs *\]\]\"\n"]
    if {[dict get $r rc] != 0} {
        lappend problems "sta exit [dict get $r rc]: [string range [dict get $r out] 0 300]"
    }
    foreach line [split [dict get $r out] \n] {
        if {[regexp -nocase {\m(warning|error)\M} $line]} {
            lappend problems $line
        }
    }
    if {[dict get $r rc] == 0 && ![regexp {S43-READ 1\M} [dict get $r out]]} {
        lappend problems "sta did not read one library: [dict get $r out]"
    }
    return $problems
}

# The kit's shipped combinational Liberty (SIMPLE, INVBUF; RVT) of the
# corner, decompressed into the work folder.  Read where it lies.
proc ::otis_test::s43::comb_libs {corner} {
    variable tmp
    variable cache
    if {[dict exists $cache comb $corner]} {
        return [dict get $cache comb $corner]
    }
    set out {}
    foreach group {SIMPLE INVBUF} {
        set gz [::otis::kit::shipped_lib R $corner $group lib.gz]
        set f [open $gz rb]
        set data [zlib gunzip [read $f]]
        close $f
        set lib [file join $tmp [file rootname [file tail $gz]]]
        set f [open $lib wb]
        puts -nonewline $f $data
        close $f
        lappend out $lib
    }
    dict set cache comb $corner $out
    return $out
}

# Corner name of an OTIS library (otis_tt -> tt; a library of one
# flavour, otis_tt_R, otis_tt_L or otis_tt_SL -> tt too).
proc ::otis_test::s43::corner_of {lib} {
    set name [dict get [otis::liberty::read $lib] library]
    if {![regexp {^otis_([A-Za-z][A-Za-z0-9_]*?)(?:_(?:R|L|SL))?$} $name -> c]} {
        error "library name '$name' is not otis_<corner> or otis_<corner>_<flavour>"
    }
    return $c
}

# The text of the group that starts at index A of TEXT (at its name),
# through its closing brace: {start end} indices.
proc ::otis_test::s43::group_span {text a} {
    set open [string first "\{" $text $a]
    if {$open < 0} {error "no group at $a"}
    set depth 0
    for {set i $open} {$i < [string length $text]} {incr i} {
        switch -- [string index $text $i] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {return [list $a $i]}
            }
        }
    }
    error "group at $a is not closed"
}

# What the text of one cell group GROUP says of the cell, read here with
# regexps (not with OTIS's reader): a dict
#   kind    ff, latch or gate (a clock_gating_integrated_cell attribute),
#           "" otherwise
#   edge    of an ff group: pos (clocked_on "PIN") or neg (clocked_on
#           "!PIN"), "" if no ff group or no such clocked_on
#   sense   of a latch group: pos (enable "PIN", transparent while PIN is
#           high) or neg (enable "!PIN"), "" otherwise
#   clock   the clocked_on pin, or the latch group's enable pin
#   data    the next_state or data_in pin ("" unless one plain pin); of
#           a scan ff, the pin its next_state takes while select is low
#   next_state  of an ff group, its next_state function as written
#   select, scan  of an ff group whose next_state is a selector
#           (scan_roles): the select pin and the pin taken while it is
#           high ("" otherwise)
#   clear, preset  of an ff group: {pin active} of its clear and preset,
#           each written "PIN" (active 1) or "!PIN" (active 0); "" when
#           absent or not one pin
#   cpv     of an ff group: {clear_preset_var1 clear_preset_var2} as
#           written ("" each when absent)
#   out     IQ or IQN: the ff or latch variable the one output pin's
#           function names exactly ("" otherwise)
#   output  that output pin
#   pins    every pin name
#   gate    of a clock gate: role -> pin, for each pin whose group sets
#           clock_gate_ROLE_pin true (ROLE clock, enable, test, out)
#   category  of a clock gate: its clock_gating_integrated_cell value
#   class   DFFHQN, DFFHQ, DFFLQN or DFFLQ by edge and out, for an ff
#           with a plain next_state pin and no clear or preset; SDFH or
#           SDFL (scan_classes) by edge and out, for an ff whose
#           next_state is a selector, without clear or preset; DFFASRHQN
#           (sr_classes) by edge and out, for an ff with a plain
#           next_state pin and both clear and preset active low; DHL or
#           DLL by sense, with out IQ; ICG for a clock gate with one pin
#           of each role, a statetable and no other pin than those and
#           internal ones ("" otherwise)
proc ::otis_test::s43::group_info {group} {
    variable classes
    variable latch_classes
    variable scan_classes
    variable sr_classes
    set info [dict create kind "" edge "" sense "" clock "" data "" out "" output "" \
        pins {} gate {} category "" class "" next_state "" select "" scan "" \
        clear "" preset "" cpv {"" ""}]
    set vars {}
    if {[regexp {\n\s*ff\s*\(\s*"?(\w+)"?\s*,\s*"?(\w+)"?\s*\)\s*\{([^{}]*)\}} $group -> v1 v2 body]} {
        dict set info kind ff
        set vars [list $v1 $v2]
        if {[regexp {\mclocked_on\s*:\s*"\s*(!?)\s*(\w+)\s*"\s*;} $body -> neg clk]} {
            dict set info edge [expr {$neg eq "!" ? "neg" : "pos"}]
            dict set info clock $clk
        }
        if {[regexp {\mnext_state\s*:\s*"([^"]*)"\s*;} $body -> ns]} {
            dict set info next_state [string trim $ns]
            if {[regexp {^\s*(\w+)\s*$} $ns -> d]} {
                dict set info data $d
            } elseif {![catch {scan_roles $ns} roles] && [llength $roles] == 3} {
                lassign $roles sel d sc
                dict set info select $sel
                dict set info data $d
                dict set info scan $sc
            }
        }
        foreach key {clear preset} {
            if {[regexp "\\m$key\\s*:\\s*\"\\s*(!?)\\s*(\\w+)\\s*\"\\s*;" $body -> neg pin]} {
                dict set info $key [list $pin [expr {$neg eq "!" ? 0 : 1}]]
            }
        }
        set cpv {}
        foreach key {clear_preset_var1 clear_preset_var2} {
            set v ""
            regexp "\\m$key\\s*:\\s*\"?(\\w+)\"?\\s*;" $body -> v
            lappend cpv $v
        }
        dict set info cpv $cpv
    } elseif {[regexp {\n\s*latch\s*\(\s*"?(\w+)"?\s*,\s*"?(\w+)"?\s*\)\s*\{([^{}]*)\}} $group -> v1 v2 body]} {
        dict set info kind latch
        set vars [list $v1 $v2]
        if {[regexp {\menable\s*:\s*"\s*(!?)\s*(\w+)\s*"\s*;} $body -> neg en]} {
            dict set info sense [expr {$neg eq "!" ? "neg" : "pos"}]
            dict set info clock $en
        }
        if {[regexp {\mdata_in\s*:\s*"\s*(\w+)\s*"\s*;} $body -> d]} {
            dict set info data $d
        }
    } elseif {[regexp {\n\s*clock_gating_integrated_cell\s*:\s*"?(\w*)"?\s*;} $group -> cat]} {
        dict set info kind gate
        dict set info category $cat
    }
    set outs {}
    set roles {}
    set others {}
    foreach {all name} [regexp -all -indices -inline {\n\s*pin\s*\(\s*"?(\w+)"?\s*\)\s*\{} $group] {
        set pin [string range $group {*}$name]
        dict lappend info pins $pin
        lassign [group_span $group [lindex $all 0]] a b
        set p [string range $group $a $b]
        if {[regexp {\mdirection\s*:\s*"?output"?\s*;} $p]} {
            set fn ""
            regexp {\mfunction\s*:\s*"([^"]*)"\s*;} $p -> fn
            lappend outs $pin [string trim $fn]
        }
        set mine [regexp -all -inline {\mclock_gate_(clock|enable|test|out)_pin\s*:\s*"?true"?\s*;} $p]
        foreach {x role} $mine {lappend roles $role $pin}
        if {![llength $mine] && ![regexp {\mdirection\s*:\s*"?internal"?\s*;} $p]} {
            lappend others $pin
        }
    }
    if {[llength $vars] == 2 && [llength $outs] == 2 && [lindex $outs 1] in $vars} {
        dict set info output [lindex $outs 0]
        dict set info out [expr {[lindex $outs 1] eq [lindex $vars 0] ? "IQ" : "IQN"}]
    }
    if {[dict get $info kind] eq "gate"} {
        dict set info gate [dict create {*}$roles]
        if {[llength $roles] == 8 && [lsort [dict keys [dict get $info gate]]] eq {clock enable out test}
            && [llength [lsort -unique [dict values [dict get $info gate]]]] == 4
            && ![llength $others] && [regexp {\n\s*statetable\s*\(} $group]} {
            dict set info class ICG
        }
    } elseif {[dict get $info kind] eq "latch"} {
        if {[dict get $info out] eq "IQ" && [dict exists $latch_classes [dict get $info sense]]} {
            dict set info class [dict get $latch_classes [dict get $info sense]]
        }
    } elseif {[dict get $info kind] eq "ff" && [dict get $info data] ne ""} {
        set key [list [dict get $info edge] [dict get $info out]]
        set cl [dict get $info clear]
        set pr [dict get $info preset]
        set table ""
        if {[dict get $info select] ne ""} {
            if {$cl eq "" && $pr eq ""} {set table $scan_classes}
        } elseif {$cl eq "" && $pr eq ""} {
            set table $classes
        } elseif {[lindex $cl 1] eq "0" && [lindex $pr 1] eq "0" && [lindex $cl 0] ne [lindex $pr 0]} {
            set table $sr_classes
        }
        if {[dict exists $table $key]} {
            dict set info class [dict get $table $key]
        }
    }
    return $info
}

# group_info of every cell of the Liberty file LIB: dict cell -> info.
proc ::otis_test::s43::cell_info {lib} {
    set text [::otis_test::slurp $lib]
    set out [dict create]
    foreach {all name} [regexp -all -indices -inline {\n\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $text] {
        lassign [group_span $text [lindex $all 0]] a b
        dict set out [string range $text {*}$name] [group_info [string range $text $a $b]]
    }
    return $out
}

# The abc wrapper of a yosys run TAG, written into the work folder at run
# time: a shell script that logs its process id and arguments, one line
# a call, to the file LOG, then runs (exec) the yosys-abc found on PATH
# (it sits beside yosys); it also logs the TERM and TMPDIR it got, one
# line a call, to LOG's rootname + .env.  yosys's abc pass given `-exe
# WRAPPER` starts WRAPPER once per call with `-s -f SCRIPT` and reads its
# output when it ends: no dialogue through a pipe.  (Without -exe, yosys
# 0.69 keeps one yosys-abc and talks to it through a pipe; that dialogue
# hung: see map_design.)  Returns {wrapper log}.
proc ::otis_test::s43::abc_wrapper {tag} {
    variable tmp
    set abc [which yosys-abc]
    if {$abc eq ""} {
        error "yosys-abc not found on PATH"
    }
    set dir [file join $tmp abc_exe]
    file mkdir $dir
    set log [file join $dir $tag.calls]
    set envlog [file join $dir $tag.env]
    set wrapper [file join $dir $tag.sh]
    foreach p [list $abc $log $envlog] {
        if {[string first ' $p] >= 0} {error "path $p holds a quote"}
    }
    file delete $log $envlog
    ::otis_test::spit $wrapper "#!/bin/sh\n# Written by tests/s43.test at run time: one yosys-abc process per\n# abc call of yosys (abc -exe), each call logged, and the TERM and\n# TMPDIR it was started with.\necho \"\$\$ \$*\" >> '$log'\necho \"TERM=\$\{TERM-<unset>\} TMPDIR=\$\{TMPDIR-<unset>\}\" >> '$envlog'\nexec '$abc' \"\$@\"\n"
    file attributes $wrapper -permissions 0755
    return [list $wrapper $log]
}

# What is wrong with the abc calls logged in LOG (the wrapper's lines,
# "PID ARGS") for a yosys script that runs abc N times.  Each abc pass
# must be one call `-s -f FILE` (yosys-abc runs the script file, then
# ends); `abc -liberty` may first make one call `-c "read_lib ...;
# write_scl FILE"` (yosys 0.69 turns the Liberty into a cached SCL file
# under TMPDIR; a cache already there spares the call), which also ends
# when its commands are done.  Problems: a number of -s -f calls other
# than N, any other line, two calls in one process.  Returns the list of
# problems, empty when each abc call was one process of its own.
proc ::otis_test::s43::abc_problems {log n} {
    if {![file isfile $log]} {
        return [list "no log of abc calls ($log): abc was not run through the wrapper"]
    }
    set lines [split [string trimright [::otis_test::slurp $log] \n] \n]
    if {$lines eq [list ""]} {set lines {}}
    set problems {}
    set scripts [llength [lsearch -all -regexp $lines {^\d+ -s -f \S+$}]]
    if {$scripts != $n} {
        lappend problems "$scripts abc script call(s) (-s -f) logged, the script runs abc $n time(s)"
    }
    set pids {}
    foreach line $lines {
        if {![regexp {^(\d+) -s -f \S+$} $line -> pid]
            && ![regexp {^(\d+) -c read_lib [^;]*(?:; read_lib [^;]*)*; write_scl "[^"]+"$} $line -> pid]} {
            lappend problems "abc call neither -s -f FILE nor -c \"read_lib ...; write_scl FILE\": '$line'"
            continue
        }
        if {$pid in $pids} {
            lappend problems "two abc calls in process $pid"
        }
        lappend pids $pid
    }
    return $problems
}

# Instances of a Yosys netlist: list of {type name {pin net ...}}.
proc ::otis_test::s43::instances {netlist} {
    set text [::otis_test::slurp $netlist]
    set out {}
    foreach {all type name body} [regexp -all -inline \
            {\n\s*(\S+)\s+(\S+)\s*\(((?:\s*\.\w+\([^()]*\)\s*,?)+)\s*\);} $text] {
        set conns {}
        foreach {a pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
            lappend conns $pin [string trim $net]
        }
        lappend out [list $type [string trim $name] $conns]
    }
    return $out
}

# Cell names of a Liberty file, by regexp.
proc ::otis_test::s43::lib_cells {lib} {
    set names {}
    foreach {all n} [regexp -all -inline {\n\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} [::otis_test::slurp $lib]] {
        lappend names $n
    }
    return $names
}

# A copy of NETLIST with instance INST of type OLD made of type NEW.
proc ::otis_test::s43::retype {netlist inst old new tag} {
    variable tmp
    set net [::otis_test::slurp $netlist]
    set re "(\n\\s*)[string map {. \\.} $old](\\s+\\\\?[string map {. \\.} $inst]\\s*\\()"
    if {[regsub $re $net "\\1$new\\2" net] != 1} {
        error "no instance $inst of $old in $netlist"
    }
    return [::otis_test::spit [file join $tmp $tag.v] $net]
}

# The text of the Verilog file PATH with its comments set aside.
proc ::otis_test::s43::verilog_text {path} {
    set text [::otis_test::slurp $path]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text "" text
    return $text
}

# The first look at an instance of a mapped netlist in a check of (b):
# NAME, of TYPE, with connections CONNS.  Returns its record in INFO
# (cell_info of the Liberty under test), or "" for an instance of no
# cell of it; appends to the caller's list PROBLEMS a line for an
# instance that is neither a cell of INFO nor a kit gate (one of KIT,
# the kit's combinational cells; a Yosys-internal cell, or one named
# like a storage cell, is none), and one for each pin the cell lacks.
proc ::otis_test::s43::inst_info {info kit name type conns problemsvar} {
    upvar 1 $problemsvar problems
    if {![dict exists $info $type]} {
        if {[string match {*$*} $type] || $type ni $kit
            || [regexp {DFF|SDF|DHL|DLL|ICG|LATCH} $type]} {
            lappend problems "$name: $type is neither a cell of the OTIS Liberty nor a kit gate"
        }
        return ""
    }
    set i [dict get $info $type]
    foreach pin [dict keys $conns] {
        if {$pin ni [dict get $i pins]} {
            lappend problems "$name: $type has no pin $pin"
        }
    }
    return $i
}

# The clock's high time / period, read from the SDC.
proc ::otis_test::s43::clock_duty {sdc} {
    set text [::otis_test::slurp $sdc]
    if {![regexp {create_clock\s[^\n]*-period\s+([0-9.eE+-]+)} $text -> period]} {
        error "no create_clock -period in $sdc"
    }
    if {[regexp {create_clock\s[^\n]*-waveform\s+\{\s*([0-9.eE+-]+)\s+([0-9.eE+-]+)\s*\}} $text -> rise fall]} {
        return [expr {($fall - $rise) / $period}]
    }
    return 0.5
}

# P of a when string over the pin probabilities PROB: a product of
# literals PIN or !PIN (pins independent).  Anything else is an error.
proc ::otis_test::s43::p_when {when prob} {
    set t [string trim $when]
    regexp {^\((.*)\)$} $t -> t
    set p 1.0
    foreach lit [regexp -all -inline {[^\s&*]+} $t] {
        if {![regexp {^(!?)(\w+)$} $lit -> neg pin] || ![dict exists $prob $pin]} {
            error "cannot evaluate when '$when' (literal '$lit')"
        }
        set q [dict get $prob $pin]
        set p [expr {$p * ($neg eq "!" ? 1.0 - $q : $q)}]
    }
    return $p
}

# The pins a Liberty function FN names, in order of first use.
proc ::otis_test::s43::fn_pins {fn} {
    set out {}
    foreach p [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $fn] {
        if {$p ni $out} {lappend out $p}
    }
    return $out
}

# The value (0 or 1) of the Liberty boolean function FN (pins, 0, 1, !,
# * or &, + or |, ^, parentheses) with pin values VALUES (dict pin -> 0
# or 1).  Any other token, or a pin VALUES lacks, is an error.
proc ::otis_test::s43::fn_eval {fn values} {
    set e ""
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!*&+|^()]|\S} $fn] {
        switch -regexp -- $tok {
            {^[A-Za-z_]} {
                if {![dict exists $values $tok]} {error "no value for pin $tok of '$fn'"}
                append e " [expr {[dict get $values $tok] ? 1 : 0}]"
            }
            {^[01]$}     {append e " $tok"}
            {^[*&]$}     {append e " &&"}
            {^[+|]$}     {append e " ||"}
            {^[!^()]$}   {append e " $tok"}
            default      {error "function '$fn': token '$tok' not understood"}
        }
    }
    if {[string trim $e] eq ""} {error "empty function"}
    return [expr "($e) ? 1 : 0"]
}

# P(FN true) with each pin independent, of probability PROB (dict pin
# -> probability): the sum over the assignments of FN's pins that make
# it true of the product of their probabilities.  Over independent pins
# this is what a BDD of FN gives, as OpenSTA evaluates a when string or a
# next_state (power/Power.cc, evalBddDuty: each node duty0 (1 - p) +
# duty1 p).
proc ::otis_test::s43::p_fn {fn prob} {
    set pins [fn_pins $fn]
    set n [llength $pins]
    set total 0.0
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set values [dict create]
        set p 1.0
        for {set i 0} {$i < $n} {incr i} {
            set pin [lindex $pins $i]
            if {![dict exists $prob $pin]} {error "no probability for pin $pin of '$fn'"}
            set v [expr {($k >> $i) & 1}]
            dict set values $pin $v
            set q [dict get $prob $pin]
            set p [expr {$p * ($v ? $q : 1.0 - $q)}]
        }
        if {[fn_eval $fn $values]} {set total [expr {$total + $p}]}
    }
    return $total
}

# The roles of a selector function FN (a scan flop's next_state), read
# from its truth table: {select data scan}, where FN equals pin data
# whenever pin select is 0 and pin scan whenever select is 1 (data, scan
# and select three distinct pins).  FN not of that form: an error.
proc ::otis_test::s43::scan_roles {fn} {
    set pins [fn_pins $fn]
    set n [llength $pins]
    set found {}
    foreach sel $pins {
        foreach d $pins {
            foreach sc $pins {
                if {[llength [lsort -unique [list $sel $d $sc]]] != 3} continue
                set ok 1
                for {set k 0} {$k < (1 << $n) && $ok} {incr k} {
                    set values [dict create]
                    for {set i 0} {$i < $n} {incr i} {
                        dict set values [lindex $pins $i] [expr {($k >> $i) & 1}]
                    }
                    set want [dict get $values [expr {[dict get $values $sel] ? $sc : $d}]]
                    if {[fn_eval $fn $values] != $want} {set ok 0}
                }
                if {$ok} {lappend found [list $sel $d $sc]}
            }
        }
    }
    if {[llength $found] != 1} {
        error "'$fn' is not a selector of one pin between two others ([llength $found] readings)"
    }
    return [lindex $found 0]
}

# Leakage (pW) of CELL's record under pin probabilities PROB, the way
# "How OpenSTA and Yosys read what OTIS writes" (section "OpenSTA
# report_power, leakage") says OpenSTA adds it: groups on a primary_power
# pg pin (or none); with conditional groups sum P(when) x value plus
# cell_leakage_power x (1 - sum of P over groups with value > 0).
proc ::otis_test::s43::leakage {lib rec prob} {
    set scale [dict get $lib scale_pW]
    set sum 0.0
    set psum 0.0
    set ncond 0
    set uncond ""
    foreach g [dict get $rec leakage] {
        set pg [dict get $g pg]
        if {$pg ne ""} {
            if {![dict exists $rec pg_pins $pg pg_type]
                || [dict get $rec pg_pins $pg pg_type] ne "primary_power"} continue
        }
        if {[dict get $g when] eq ""} {
            set uncond [dict get $g value]
            continue
        }
        incr ncond
        set p [p_when [dict get $g when] $prob]
        set sum [expr {$sum + $p * [dict get $g value]}]
        if {[dict get $g value] > 0} {
            set psum [expr {$psum + $p}]
        }
    }
    set clp [expr {[dict exists $rec cell_leakage_power] ? [dict get $rec cell_leakage_power] : 0.0}]
    if {$ncond == 0} {
        return [expr {$scale * ($uncond ne "" ? $uncond : $clp)}]
    }
    return [expr {$scale * ($sum + $clp * (1.0 - $psum))}]
}

# Activity settings of (c): kind d sets every data port's duty; kind
# global sets set_power_activity -global.  The first two are the pair
# whose results must differ; the extremes give single state pairs a
# weight of one half (the clock's duty is fixed by the SDC).  g0.5 sets
# every pin, outputs included, to one half: the only setting that gives
# the states of a Q-output cell whose D and Q differ a large weight
# (under kind d, Q follows D, and d1 and g1 weigh a Q-output cell's
# states alike), so that a plant under one setting alone exists for
# every class.
namespace eval ::otis_test::s43 {
    variable settings {
        {d0.1 d 0.1}
        {d0.9 d 0.9}
        {d0 d 0.0}
        {d1 d 1.0}
        {g0 global 0.0}
        {g1 global 1.0}
        {g0.5 global 0.5}
    }
}

# |A - B| / max(|A|, |B|): how far apart two results are.
proc ::otis_test::s43::apart {a b} {
    return [expr {abs($a - $b) / max(abs($a), abs($b))}]
}

# The S4.3 (c) verdict of CHECK (a power check: the rows and totals of
# power_rows; a flop below is any instance checked).  Its terms:
#   - every row (one flop under one setting) within the limit of the
#     computed sum;
#   - under the two settings of PAIR (d0.1 and d0.9 by default) each
#     flop's results differ by more than the limit, both sta's and the
#     computed ones (apart, above); a flop whose results do not is one on
#     which the two settings do not tell the weights apart.  The term is
#     judged per flop, as the rows are: over the six flops of the design
#     the totals under d0.1 and d0.9 differ by less than the limit, the
#     QN-output flops' leakage rising with the D duty and the Q-output
#     flops' falling (s43-c.2 prints both totals: 0.264% apart, sta's and
#     the computed ones alike, in `tclsh tests/s43.test` of 2026-12-17 on
#     commit 09d0ef2 with the changes of issue 14 not yet committed).
# Returns a dict:
#   verdict  pass or fail
#   past     {setting inst rel} of each row past the limit
#   apart    inst -> {sta X calc Y}: how far apart each flop's results
#            under the pair are
#   close    {inst sta calc} of each flop not apart by more than the limit
#   least    {sta X calc Y}: the least of each over the flops
#   reasons  one line for each failing term
proc ::otis_test::s43::judge {check {pair {d0.1 d0.9}}} {
    variable limit
    set past {}
    foreach row [dict get $check rows] {
        lassign $row s inst st calc rel
        if {!($rel <= $limit)} {lappend past [list $s $inst $rel]}
    }
    set reasons {}
    if {[llength $past]} {
        lappend reasons "[llength $past] row(s) off the computed sum by more than [expr {100 * $limit}]%: [lmap p $past {format {%s %s %.4f%%} {*}[lrange $p 0 1] [expr {100 * [lindex $p 2]}]}]"
    }
    lassign $pair s1 s2
    set apart [dict create]
    set close {}
    set least {}
    if {[llength $pair] != 2 || $s1 eq $s2
        || ![dict exists $check totals $s1] || ![dict exists $check totals $s2]} {
        lappend reasons "the pair of settings '$pair' is not two settings of the check ([dict keys [dict get $check totals]])"
    } else {
        set res [dict create]
        foreach row [dict get $check rows] {
            lassign $row s inst st calc
            if {$s in $pair} {dict set res $inst $s [list $st $calc]}
        }
        set lsta Inf
        set lcalc Inf
        dict for {inst r} $res {
            lassign [dict get $r $s1] a_sta a_calc
            lassign [dict get $r $s2] b_sta b_calc
            set d_sta [apart $a_sta $b_sta]
            set d_calc [apart $a_calc $b_calc]
            dict set apart $inst [dict create sta $d_sta calc $d_calc]
            if {!($d_sta > $limit && $d_calc > $limit)} {
                lappend close [list $inst $d_sta $d_calc]
            }
            set lsta [expr {min($lsta, $d_sta)}]
            set lcalc [expr {min($lcalc, $d_calc)}]
        }
        set least [dict create sta $lsta calc $lcalc]
        if {[llength $close]} {
            lappend reasons [format "settings %s and %s do not tell the weights apart on %d flop(s): %s; not more than the limit %.4f%%" \
                $s1 $s2 [llength $close] [join [lmap c $close {format "%s %.4f%% (sta) %.4f%% (computed)" \
                    [lindex $c 0] [expr {100 * [lindex $c 1]}] [expr {100 * [lindex $c 2]}]}] ", "] [expr {100 * $limit}]]
        }
    }
    return [dict create verdict [expr {[llength $reasons] ? "fail" : "pass"}] \
        past $past apart $apart close $close least $least reasons $reasons]
}

proc ::otis_test::s43::verdict {check} {
    return [dict get [judge $check] verdict]
}

# Print CHECK: its worst row, its rows (every row when FULL, else those
# past the limit) and its verdict.
proc ::otis_test::s43::show {title check {pair {d0.1 d0.9}} {full 0}} {
    variable limit
    puts "$title: worst [format %.4f%% [expr {100 * [lindex [dict get $check worst] 0]}]] ([lrange [dict get $check worst] 1 end]), limit [expr {100 * $limit}]%"
    foreach row [dict get $check rows] {
        lassign $row s inst st calc rel
        if {!$full && $rel <= $limit} continue
        puts [format "  %-5s %-6s %-24s sta %12.6f pW  computed %12.6f pW  %+.5f%%" $s $inst \
            [dict get $check flops $inst] $st $calc [expr {100 * ($st - $calc) / $calc}]]
    }
    set j [judge $check $pair]
    puts "  verdict: [dict get $j verdict][join [lmap r [dict get $j reasons] {string cat "\n  " $r}] {}]"
}

# The planted copy of LIB with CELL's value for WHEN times FACTOR (the
# cell's group only).
proc ::otis_test::s43::plant_value {lib cell when factor tag} {
    variable tmp
    set text [::otis_test::slurp $lib]
    set a [string first "  cell ($cell)" $text]
    if {$a < 0} {error "no cell $cell in $lib"}
    lassign [group_span $text $a] a b
    set group [string range $text $a $b]
    set re "(when : \"[string map {( \\( ) \\) * \\* ! \\!} $when]\";\\s*value : )(\[^;\]+);"
    if {[regexp -indices $re $group all pre val] != 1} {
        error "no leakage group with when '$when' in cell $cell of $lib"
    }
    set v [string range $group {*}$val]
    set group [string replace $group {*}$val [format %.9g [expr {$v * $factor}]]]
    set out [file join $tmp planted_$tag.lib]
    ::otis_test::spit $out "[string range $text 0 [expr {$a - 1}]]$group[string range $text [expr {$b + 1}] end]"
    return $out
}

# A planted case for one flop alone: a copy of LIB with a second cell,
# CELL_P, a copy of the cell of instance INST whose every leakage value v
# is [apply VALMAP v] and whose cell_leakage_power c is [apply CLPMAP c]
# (VALMAP when CLPMAP is ""), and a copy of NETLIST in which INST is a
# CELL_P.  The other flops are unchanged.  Returns {lib netlist type
# cell}.
proc ::otis_test::s43::plant_flop {lib netlist inst tag valmap {clpmap ""}} {
    variable tmp
    set cell ""
    foreach i [instances $netlist] {
        if {[string trimleft [lindex $i 1] \\] eq $inst} {set cell [lindex $i 0]}
    }
    if {$cell eq ""} {error "no instance $inst in $netlist"}
    set text [::otis_test::slurp $lib]
    set a [string first "  cell ($cell)" $text]
    if {$a < 0} {error "no cell $cell in $lib"}
    lassign [group_span $text $a] a b
    set group [string range $text $a $b]
    set copy [string map [list "cell ($cell)" "cell (${cell}_P)"] $group]
    set n 0
    set out ""
    if {$clpmap eq ""} {set clpmap $valmap}
    set re {\n\s*(value|cell_leakage_power)\s*:\s*([0-9.eE+-]+)\s*;}
    while {[regexp -indices $re $copy all key val]} {
        set map [expr {[string range $copy {*}$key] eq "value" ? $valmap : $clpmap}]
        append out [string range $copy 0 [lindex $val 0]-1]
        append out [format %.12g [apply $map [string range $copy {*}$val]]]
        set copy [string range $copy [lindex $val 1]+1 end]
        incr n
    }
    append out $copy
    if {$n < 2} {error "no leakage values in the cell group of $cell"}
    set planted [::otis_test::spit [file join $tmp plantflop_$tag.lib] \
        "[string range $text 0 $b]\n$out[string range $text $b+1 end]"]
    set pnet [retype $netlist $inst $cell ${cell}_P plantflop_$tag]
    return [list $planted $pnet ${cell}_P $cell]
}

# One instance alone off: instance INST of NETLIST has its leakage moved
# by TARGET (a signed fraction) under every setting: a copy of its cell
# with every value, cell_leakage_power included, times 1 + TARGET, put in
# a copy of LIB and in place of INST in a copy of NETLIST (plant_flop).
# CHECK (power_check, gating_power or scan_power) judges the planted
# Liberty against the sum computed from LIB; WHAT names INST in the
# printed title; PAIR the two settings that must be apart (judge).
# Returns a dict: verdict, past (the instances of the rows past the
# limit, judge), npast, the distinct shifts of INST's rows (mine) and of
# the other rows (others) in percent (3 decimals), nrows, worst (the
# instance of the worst row).
proc ::otis_test::s43::inst_case {lib netlist check what inst target tag {pair {d0.1 d0.9}}} {
    lassign [plant_flop $lib $netlist $inst $tag \
        [list {v} "expr {\$v * [expr {1.0 + $target}]}"]] plib pnet ptype cell
    set types [dict create]
    foreach c [lib_cells $lib] {dict set types $c $c}
    dict set types $ptype $cell
    set c [$check $plib $lib $pnet [corner_of $lib] "" $types]
    show "planted [format %+.3f%% [expr {100 * $target}]] on $what (every value of its cell copy $ptype)" $c $pair
    set mine {}
    set others {}
    foreach row [dict get $c rows] {
        lassign $row s i st calc
        set pct [format %.3f [expr {100 * ($st - $calc) / $calc}]]
        if {$pct eq "-0.000"} {set pct 0.000}
        if {$i eq $inst} {lappend mine $pct} else {lappend others $pct}
    }
    set j [judge $c $pair]
    return [dict create verdict [dict get $j verdict] \
        past [lsort -unique [lmap p [dict get $j past] {lindex $p 1}]] npast [llength [dict get $j past]] \
        mine [lsort -unique $mine] others [lsort -unique $others] \
        nrows [llength [dict get $c rows]] worst [lindex [dict get $c worst] 2]]
}

# The value of SCRIPT, run in the caller, kept in the cache under KEY
# (a dict key path) the first time it is asked for and returned from
# there after.  A script that fails leaves nothing kept.
proc ::otis_test::s43::memo {key script} {
    variable cache
    if {![dict exists $cache {*}$key]} {
        dict set cache {*}$key [uplevel 1 $script]
    }
    return [dict get $cache {*}$key]
}

# Each instance of TARGETS (of NETLIST, the mapped netlist) alone off by
# FACTOR x the limit (inst_case with the power check CHECK; PAIR the two
# settings that must be apart): {verdict alone npast mine others
# worst-is-inst} each, alone 1 when the rows past the limit are that
# instance's alone.
proc ::otis_test::s43::inst_plants {targets netlist check pair factor tag} {
    variable limit
    set out {}
    foreach inst $targets {
        set r [inst_case [lib] $netlist $check $inst $inst [expr {$factor * $limit}] ${tag}_$inst $pair]
        lappend out [list [dict get $r verdict] [expr {[dict get $r past] eq [list $inst]}] \
            [dict get $r npast] [dict get $r mine] [dict get $r others] \
            [expr {[dict get $r worst] eq $inst}]]
    }
    return $out
}

# What inst_plants gives for N targets checked under SETTINGS when the
# check holds: past the limit (FACTOR beyond 1 either way) each fails on
# its own rows alone, one a setting, within it each passes; its rows
# shifted by FACTOR x the limit, the others' not at all.
proc ::otis_test::s43::plants_expect {factor n settings} {
    variable limit
    set fail [expr {abs($factor) > 1}]
    lrepeat $n [list [expr {$fail ? "fail" : "pass"}] $fail [expr {$fail ? [llength $settings] : 0}] \
        [format %.3f [expr {100 * $factor * $limit}]] 0.000 1]
}

# How far apart the results of CHECK (a power check whose instances'
# types are its key flops) are under the settings of PAIR (judge),
# printed per instance: {instances each-apart-sta each-apart-computed
# close reasons}, each-apart-* 1 when every instance's results are apart
# by more than the limit.
proc ::otis_test::s43::apart_summary {check pair} {
    variable limit
    set j [judge $check $pair]
    dict for {inst d} [dict get $j apart] {
        puts [format "S4.3 settings %s and %s, %s (%s): apart %.3f%% (sta), %.3f%% (computed), limit %.3f%%" \
            {*}$pair $inst [dict get $check flops $inst] [expr {100 * [dict get $d sta]}] \
            [expr {100 * [dict get $d calc]}] [expr {100 * $limit}]]
    }
    list [dict size [dict get $j apart]] [expr {[dict get $j least sta] > $limit}] \
        [expr {[dict get $j least calc] > $limit}] [dict get $j close] [dict get $j reasons]
}

# The power check CHECK of NETLIST, the Liberty under test on both sides,
# with no sta on PATH (the kit's combinational Liberty made first):
# {1 MESSAGE} when it fails, as it must, {0 RESULT} when it does not.
proc ::otis_test::s43::check_without_sta {check netlist} {
    variable tmp
    set lib [lib]
    comb_libs [corner_of $lib]
    set path $::env(PATH)
    set ::env(PATH) [file join $tmp no_bin]
    try {
        list [catch {$check $lib $lib $netlist [corner_of $lib]} msg] $msg
    } finally {
        set ::env(PATH) $path
    }
}

# Cached: the Liberty under test (the pipeline's, ::otis_test::lib).
proc ::otis_test::s43::lib {} {
    memo lib {::otis_test::lib}
}

# The planted Liberty with a garbled when: the Liberty under test with
# the group of the cell that tests/cases/design/garbled_when.cell holds
# replaced by that file's group.
proc ::otis_test::s43::garbled_lib {} {
    variable tmp
    variable design
    set text [::otis_test::slurp [lib]]
    set cellgrp [::otis_test::slurp [file join $design garbled_when.cell]]
    if {![regexp {\n\s*cell\s*\(\s*(\S+?)\s*\)} $cellgrp -> cell]} {
        error "no cell group in garbled_when.cell"
    }
    set a [string first "\n  cell ($cell)" $text]
    if {$a < 0} {error "no cell $cell in [lib]"}
    lassign [group_span $text $a] a b
    return [::otis_test::spit [file join $tmp garbled_when.lib] \
        "[string range $text 0 $a]$cellgrp[string range $text [expr {$b + 1}] end]"]
}

# The per-flavour Liberty files beside LIB (FILE's rootname + _R.lib,
# _L.lib, _SL.lib): dict flavour -> path, for each flavour among LIB's
# cells (by the name's suffix).
proc ::otis_test::s43::flavour_libs {lib} {
    set out [dict create]
    foreach f {R L SL} {
        if {[llength [lsearch -all -glob [lib_cells $lib] *_ASAP7_75t_$f]]} {
            dict set out $f "[file rootname $lib]_$f.lib"
        }
    }
    return $out
}

namespace eval ::otis_test::s43 {
    # The bound the tests of the bound (s43-t.*) set, in seconds.
    variable test_limit 2
    variable test_kill 1
    variable standins 0
}

# A folder of the run folder holding an executable shell script NAME
# with the lines BODY; returns the folder.
proc ::otis_test::s43::standin {name body} {
    variable tmp
    variable standins
    set dir [file join $tmp standin_[incr standins]]
    file mkdir $dir
    set p [::otis_test::spit [file join $dir $name] "#!/bin/sh\n$body\n"]
    file attributes $p -permissions 0755
    return $dir
}

# Run SCRIPT in the caller with DIR first on PATH and the test bound;
# restores both.  Returns {result seconds}; an error of SCRIPT is
# returned as its result, prefixed "error: ".
proc ::otis_test::s43::with_standin {dir script} {
    variable tool_limit
    variable tool_kill
    variable test_limit
    variable test_kill
    set path $::env(PATH)
    set saved [list $tool_limit $tool_kill]
    set ::env(PATH) "$dir:$path"
    set tool_limit $test_limit
    set tool_kill $test_kill
    set t0 [clock milliseconds]
    try {
        if {[catch {uplevel 1 $script} r]} {set r "error: $r"}
    } finally {
        set ::env(PATH) $path
        lassign $saved tool_limit tool_kill
    }
    return [list $r [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# Seconds a bounded run may take in these tests: the bound, the grace
# before KILL, and 5 s for the rest of the check.
proc ::otis_test::s43::short {} {
    variable test_limit
    variable test_kill
    return [expr {$test_limit + $test_kill + 5}]
}
# Run the yosys script of the run TAG: the commands STEPS, which write
# the netlist OUT and call yosys-abc through the wrapper whose call log
# is CALLS (abc_wrapper); each abc pass must be one call of its own
# (abc_problems), or the run fails.  ENVSET: dict NAME -> VALUE of the
# environment of the yosys run, the value "-" unsetting it; TMPDIR is the
# folder yosys_tmp of the work folder unless ENVSET sets it.  A yosys
# that exits non-zero, is ended by the bound, writes no log or no
# netlist, or logs an ERROR fails.  Returns OUT.
proc ::otis_test::s43::yosys_run {exe tag steps calls out envset} {
    variable tmp
    file delete $out [file join $tmp map_$tag.log]
    set nabc [llength [lsearch -all -glob $steps {abc *}]]
    set script [::otis_test::spit [file join $tmp map_$tag.ys] [join $steps \n]]
    # yosys's abc pass writes scratch files under TMPDIR: a folder of the
    # work folder.  With yosys 0.69, TERM unset and TMPDIR a long path
    # (/tmp/yt/very_long_directory_name_for_tmpdir_testing_abc_x), a
    # script whose `synth` runs its own abc step hung until `timeout 20`
    # ended it; with TERM=xterm, or TMPDIR unset, it ended in 0.15 s, and
    # with `synth -noabc` and `abc -exe` (as here) in 0.11 s (measured
    # 2026-12-17).  s43-y.1 runs the flops' map with TERM unset and a long
    # TMPDIR; the bound (tool_limit) stays as a backstop that fails.
    set scratch [file join $tmp yosys_tmp]
    if {[dict exists $envset TMPDIR]} {set scratch [dict get $envset TMPDIR]}
    file mkdir $scratch
    dict set envset TMPDIR $scratch
    set r [with_env $envset [list run $exe -q -l [file join $tmp map_$tag.log] -s $script]]
    if {[dict get $r rc] != 0} {
        error "yosys exit [dict get $r rc]: [string range [dict get $r out] 0 400]"
    }
    if {![file isfile [file join $tmp map_$tag.log]]} {
        error "yosys wrote no log"
    }
    if {[regexp {(?n)^.*ERROR.*$} [::otis_test::slurp [file join $tmp map_$tag.log]] line]} {
        error "yosys: $line"
    }
    if {![file isfile $out]} {
        error "yosys wrote no netlist"
    }
    set problems [abc_problems $calls $nabc]
    if {[llength $problems]} {
        error "yosys's abc calls: [join $problems {; }]"
    }
    return $out
}

# The yosys found on PATH, once LIB is known to be a file: the checks of
# a map before it reads LIB.  No yosys, no LIB: an error.
proc ::otis_test::s43::yosys_exe {lib} {
    set exe [which yosys]
    if {$exe eq ""} {
        error "yosys not found on PATH"
    }
    if {![file isfile $lib]} {
        error "no Liberty $lib"
    }
    return $exe
}

# (b) Yosys maps the design VERILOG (a file of the design folder, top
# module TOP) with LIB for the storage cells and the kit's combinational
# Liberty of CORNER for the gates: `synth -noabc`, then `abc -exe
# WRAPPER` and `opt -fast` for synth's own abc step (yosys 0.69's `help
# synth`: "abc (unless -noabc)", "opt -fast (unless -noabc)"), the steps
# EXTRA, `dfflibmap -liberty LIB`, and the gates mapped with `abc -exe
# WRAPPER -liberty ...`, so that every abc call is a process of its own
# (abc_wrapper); the calls logged must be one a call, each `-s -f FILE`
# (abc_problems), or the map fails.  ENVSET: the environment of the
# yosys run (yosys_run).  Returns the netlist.
proc ::otis_test::s43::map_design {verilog top lib corner tag extra envset} {
    variable tmp
    variable design
    set exe [yosys_exe $lib]
    lassign [abc_wrapper $tag] wrapper calls
    lassign [comb_libs $corner] simple invbuf
    set out [file join $tmp mapped_$tag.v]
    set steps [list \
        "read_verilog [file join $design $verilog]" \
        "read_liberty -lib $lib" \
        "read_liberty -lib $simple" \
        "read_liberty -lib $invbuf" \
        "synth -top $top -noabc" \
        "abc -exe $wrapper" \
        "opt -fast" \
        {*}$extra \
        "dfflibmap -liberty $lib" \
        "abc -exe $wrapper -liberty $simple -liberty $invbuf" \
        "write_verilog -noexpr $out"]
    return [yosys_run $exe $tag $steps $calls $out $envset]
}

# An sta run on NETLIST (its top module TOP, constrained by the SDC file
# SDC) with STALIB and the kit's combinational Liberty of CORNER: for
# each of SETTINGS (the list `settings` holds), kind d sets each port of
# PORTS with `set_power_activity -input_port PORT -activity 0.1 -duty D`,
# kind pins (its value a dict INST/PIN -> duty) sets each pin named with
# `set_power_activity -pins [get_pins INST/PIN] -activity 0.1 -duty D`,
# kind global sets `set_power_activity -global -activity 0.1 -duty G`
# (after which a kind d or pins setting would be overridden: an error;
# a pin's activity stays set until set again, so a kind pins setting
# that leaves out a pin an earlier one named is an error too); then the
# line "S43-SETTING NAME" is printed and the sta commands EACH run.
# Returns sta's output.  No STALIB, an sta that fails, any warning or
# error not about the kit's combinational Liberty: an error.
proc ::otis_test::s43::sta_session {stalib corner netlist top sdc ports settings each} {
    if {![file isfile $stalib]} {
        error "no Liberty $stalib"
    }
    lassign [comb_libs $corner] simple invbuf
    set text "read_liberty [list $stalib]\nread_liberty [list $simple]\nread_liberty [list $invbuf]\n"
    append text "read_verilog [list $netlist]\nlink_design $top\nread_sdc [list $sdc]\n"
    set seen_global 0
    set pinned {}
    foreach s $settings {
        lassign $s name kind value
        if {$kind eq "d"} {
            if {$seen_global} {error "kind d after global: -global would override it"}
            foreach port $ports {
                append text "set_power_activity -input_port $port -activity 0.1 -duty $value\n"
            }
        } elseif {$kind eq "pins"} {
            if {$seen_global} {error "kind pins after global: -global would override it"}
            foreach p $pinned {
                if {![dict exists $value $p]} {error "setting $name leaves out pin $p, which an earlier setting set"}
            }
            dict for {p duty} $value {
                append text "set_power_activity -pins \[get_pins [list $p]\] -activity 0.1 -duty $duty\n"
                if {$p ni $pinned} {lappend pinned $p}
            }
        } elseif {$kind eq "global"} {
            set seen_global 1
            append text "set_power_activity -global -activity 0.1 -duty $value\n"
        } else {
            error "setting $name: kind '$kind' is not d, pins or global"
        }
        append text "puts {S43-SETTING $name}\n$each\n"
    }
    append text "puts S43-END\n"
    set r [sta $text]
    set out [dict get $r out]
    if {[dict get $r rc] != 0 || ![string match *S43-END* $out]} {
        error "sta exit [dict get $r rc]: [string range $out 0 600]"
    }
    # Any warning or error not about the kit's combinational Liberty fails.
    foreach line [split $out \n] {
        if {[regexp -nocase {\m(warning|error)\M} $line]
            && ![string match *[file tail $simple]* $line]
            && ![string match *[file tail $invbuf]* $line]} {
            error "sta: $line"
        }
    }
    return $out
}

# report_power of the instances INSTS under each setting (sta_session,
# whose arguments these are): `report_power -instances ... -digits 10`,
# its leakage column, in W.  Returns dict setting -> inst -> leakage in
# pW.  An instance reported twice or not at all: an error.
proc ::otis_test::s43::sta_power {stalib corner netlist top sdc ports insts settings} {
    set out [sta_session $stalib $corner $netlist $top $sdc $ports $settings \
        "report_power -instances \[get_cells [list $insts]\] -digits 10"]
    set got [dict create]
    set cur ""
    foreach line [split $out \n] {
        if {[regexp {^S43-SETTING (\S+)$} $line -> cur]} continue
        set w [regexp -all -inline {\S+} $line]
        if {$cur ne "" && [llength $w] == 5 && [string is double -strict [lindex $w 2]]
            && [string trimleft [lindex $w 4] \\] in $insts} {
            set inst [string trimleft [lindex $w 4] \\]
            if {[dict exists $got $cur $inst]} {
                error "instance $inst reported twice under $cur"
            }
            dict set got $cur $inst [expr {[lindex $w 2] * 1e12}]
        }
    }
    foreach s $settings {
        foreach inst $insts {
            if {![dict exists $got [lindex $s 0] $inst]} {
                error "no leakage of $inst under [lindex $s 0] in: [string range $out 0 600]"
            }
        }
    }
    return $got
}

# (c) The pin probabilities sta takes for every pin of INSTS (dict inst
# -> {cell conns}, cell a record of REF) but internal ones: the duty and
# origin of `get_property [get_pins INST/PIN] activity` under each of
# SETTINGS (sta_session, whose arguments the others are).  Returns dict
# setting -> INST/PIN -> {duty origin}.  A pin with no activity line: an
# error.
proc ::otis_test::s43::sta_activity {stalib corner netlist top sdc ports ref insts settings} {
    set pins {}
    dict for {inst ic} $insts {
        foreach {pin attrs} [dict get $ref cells [lindex $ic 0] pins] {
            if {[dict get $attrs direction] ne "internal"} {lappend pins $inst/$pin}
        }
    }
    set each "foreach p [list $pins] {puts \"S43-ACT \$p \[get_property \[get_pins \$p\] activity\]\"}"
    set out [sta_session $stalib $corner $netlist $top $sdc $ports $settings $each]
    set got [dict create]
    set cur ""
    foreach line [split $out \n] {
        if {[regexp {^S43-SETTING (\S+)$} $line -> cur]} continue
        if {[regexp {^S43-ACT (\S+) (\S+) (\S+) (\S+)$} $line -> p density duty origin]} {
            dict set got $cur $p [list $duty $origin]
        }
    }
    foreach s $settings {
        foreach p $pins {
            if {![dict exists $got [lindex $s 0] $p]} {
                error "no activity of $p under [lindex $s 0]"
            }
        }
    }
    return $got
}

# The instances of NETLIST whose type is in TYPES (dict type -> the cell
# of REF, the otis::liberty::read of REFLIB, whose record gives the
# computed sum; "" for every cell of REF, each its own).  Returns
# {insts itype}: dict inst -> {cell conns} (power_rows's INSTS) and dict
# inst -> type.  A type whose cell REF lacks, or no such instance (WHAT
# names what was looked for): an error.
proc ::otis_test::s43::insts_of {ref reflib netlist types what} {
    if {$types eq ""} {
        foreach c [dict keys [dict get $ref cells]] {dict set types $c $c}
    }
    set insts [dict create]
    set itype [dict create]
    foreach inst [instances $netlist] {
        lassign $inst type name conns
        if {[dict exists $types $type]} {
            set name [string trimleft $name \\]
            if {![dict exists $ref cells [dict get $types $type]]} {
                error "no cell [dict get $types $type] in $reflib"
            }
            dict set insts $name [list [dict get $types $type] $conns]
            dict set itype $name $type
        }
    }
    if {[dict size $insts] == 0} {
        error "no $what of [dict keys $types] in $netlist"
    }
    return [list $insts $itype]
}

# The rows of a power check: for each setting of SETTINGS and each
# instance of INSTS (dict inst -> {cell conns}, cell the record of REF,
# the otis::liberty::read of the reference Liberty, that gives the
# computed sum), sta's leakage GOT (sta_power) against the sum computed
# from the pin probabilities that the command prefix PROBS returns for
# {inst rec conns setting} (leakage).  Returns a dict:
#   rows {{setting inst sta_pW calc_pW rel} ...} worst {rel setting inst}
#   totals {setting {sta calc}}
proc ::otis_test::s43::power_rows {ref got settings insts probs} {
    set rows {}
    set worst {-1 {} {}}
    set totals [dict create]
    foreach s $settings {
        set name [lindex $s 0]
        set tsta 0.0
        set tcalc 0.0
        dict for {inst ic} $insts {
            lassign $ic cell conns
            set rec [dict get $ref cells $cell]
            set calc [leakage $ref $rec [{*}$probs $inst $rec $conns $s]]
            set st [dict get $got $name $inst]
            set rel [expr {abs($st - $calc) / $calc}]
            lappend rows [list $name $inst $st $calc $rel]
            if {$rel > [lindex $worst 0]} {set worst [list $rel $name $inst]}
            set tsta [expr {$tsta + $st}]
            set tcalc [expr {$tcalc + $calc}]
        }
        dict set totals $name [list $tsta $tcalc]
    }
    return [dict create rows $rows worst $worst totals $totals]
}

# The SDC of a design is judged by tests/spec.test's own checks: its
# namespace ::spec_test (the specification's reader, check_sdc,
# check_derates) is read from that file and evaluated here, without its
# tests.
proc ::otis_test::s43::spec_checks {} {
    if {[namespace exists ::spec_test] && [llength [info procs ::spec_test::check_sdc]]} return
    set text [::otis_test::slurp [file join $::otis_test::tests spec.test]]
    set a [string first "\nnamespace eval ::spec_test \{" $text]
    if {$a < 0} {error "no namespace eval ::spec_test in tests/spec.test"}
    lassign [group_span $text [incr a]] a b
    uplevel #0 [string range $text $a $b]
    foreach p {text spec_sdc check_sdc check_derates plant} {
        if {![llength [info procs ::spec_test::$p]]} {error "tests/spec.test has no ::spec_test::$p"}
    }
}

# (sdc) The SDC file NAME of the design folder against the
# specification: {the specification's SDC values, the problems
# check_sdc finds, those check_derates finds}.
proc ::otis_test::s43::sdc_check {name} {
    variable design
    spec_checks
    set sdc [::otis_test::slurp [file join $design $name]]
    list [::spec_test::spec_sdc [::spec_test::text]] [::spec_test::check_sdc [::spec_test::text] $sdc] \
        [::spec_test::check_derates [::spec_test::text] $sdc]
}

# (sdc) Planted copies of the SDC file NAME, each judged as sdc_check
# does: one value changed (the clock's name, its period, the input
# delay, the output delay), a second clock, a constraint added (a case
# analysis on the input port PORT), a derate.  Returns {what count ...},
# count the problems found in each.
proc ::otis_test::s43::sdc_plants {name port} {
    variable design
    spec_checks
    set spec [::spec_test::text]
    set sdc [::otis_test::slurp [file join $design $name]]
    set out {}
    foreach {what re sub} {
        name   {-name clk -period}          {-name clk2 -period}
        period {-period 500 }               {-period 501 }
        input  {set_input_delay 50 }        {set_input_delay 49 }
        output {set_output_delay 50 }       {set_output_delay 51 }
    } {
        lappend out $what [llength [::spec_test::check_sdc $spec [::spec_test::plant $sdc $re $sub]]]
    }
    lappend out second [llength [::spec_test::check_sdc $spec "$sdc\ncreate_clock -name clk -period 500 \[get_ports clk\]\n"]] \
        added [llength [::spec_test::check_sdc $spec "$sdc\nset_case_analysis 0 \[get_ports $port\]\n"]] \
        derate [llength [::spec_test::check_derates $spec "$sdc\nset_timing_derate -late 1.05\n"]]
}
