# decks.tcl -- SPICE deck templates: render, cache by hash, run ngspice.
#
# A deck is rendered from a template of otis/decks/ by `string map` of its
# @FIELD@ placeholders.  Its text is hashed (sha256); the cache folder
# $OTIS_CACHE/<hash>/ keeps the run's output files and log, so a deck
# whose text was run before is not run again.  Each run has its own
# folder (named by the process and the deck's hash, in the folder "work"
# of the run folder OTIS_RUN_DIR, so that two sessions sharing a run
# folder never write into one folder: two learns that did, 2026-12-17,
# left a cut out.txt, which learn's reader then refused), one ngspice
# process per deck and one thread per process (each template sets
# num_threads=1; OMP_NUM_THREADS=1 alone left ngspice on two threads), at
# most OTIS_JOBS at a time (default: the number of processors).  A run's
# cache folder is published whole, by a rename.
#
# What bounds a run (S2.9).  The numerics are bounded by count in every
# template: Newton iterations (itl1, itl2: 100 in the device decks, 1000
# in the stack and cell decks), one pass of each of ngspice's stepping
# methods (dynamic gmin, true gmin, source stepping), and the
# pseudo-transient operating point switched off (`optran ... 0 ...`, a
# step of 0), so a point that cannot converge ends ngspice at once.  A
# sweep that stops short prints a line "OTIS-NOCONV <point>", the point
# that failed (the sweep's vectors hold the points that converged, so
# the failed point is the one after the last of them), and quits with
# status 1; run then raises an error naming the deck, its folder and the
# point.  Behind that, a watchdog
# (watchdog_s seconds of wall time a run, 600 by default; real runs take
# seconds) ends a process that has stopped answering (a hung or stand-in
# ngspice): it kills the run's process group and raises an error.  The
# watchdog never makes a value; it only turns a hang into an error.

namespace eval ::otis::decks {
    variable runs 0     ;# ngspice runs made in this session
    variable watchdog_s 600
}

proc ::otis::decks::run_dir {} {
    if {[info exists ::env(OTIS_RUN_DIR)]} {
        return [file normalize $::env(OTIS_RUN_DIR)]
    }
    return [file normalize otis_run]
}
proc ::otis::decks::cache_dir {} {
    if {[info exists ::env(OTIS_CACHE)]} {
        return [file normalize $::env(OTIS_CACHE)]
    }
    return [file join [run_dir] cache]
}
proc ::otis::decks::jobs {} {
    if {[info exists ::env(OTIS_JOBS)] && [string is integer -strict $::env(OTIS_JOBS)] && $::env(OTIS_JOBS) > 0} {
        return $::env(OTIS_JOBS)
    }
    set n 2
    catch {set n [exec nproc]}
    return $n
}

# Template text of NAME (a file of otis/decks/).
proc ::otis::decks::template {name} {
    set path [file join $::otis::home decks $name]
    if {![file isfile $path]} {
        ::otis::Error DECK 100 "deck template '$name' not found"
    }
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

# Render template NAME with MAP (dict FIELD value, without the @s).
# A field left unfilled is an error.
proc ::otis::decks::render {name map} {
    set m {}
    dict for {k v} $map {
        lappend m @$k@ $v
    }
    set text [string map $m [template $name]]
    if {[regexp {@[A-Z0-9_]+@} $text field]} {
        ::otis::Error DECK 101 "deck $name: field $field not filled"
    }
    return $text
}

# The hash of a deck: of its text and of the content of every file the
# deck reads (::otis::decks::inputs: the card it includes, the OSDI model
# it loads; and, for a card, the files that it reads in turn, to any
# depth).  A deck names its card by path, and a card changed in place
# keeps its path: hashed by the text alone, such a deck found the old
# card's run in the cache (a learn made no run and kept the old card's
# tables; a verify judged against the old card's direct runs).  Each
# file read is hashed once a batch of runs (::otis::decks::run clears
# what it knows when it starts and when it ends); outside a batch, each
# time.  The path of the run folder, where a deck may name a file OTIS
# made there (a card copy, named by its own hash), is hashed as the
# token @RUN_DIR@: the same deck from another run folder finds its
# cached run.  A file the deck reads that is not there or cannot be read
# is an error naming the deck and the file, before any run.
namespace eval ::otis::decks {
    # path -> sha256 of its content, kept while a batch runs (in_batch)
    variable file_hashes [dict create]
    variable in_batch 0
}
proc ::otis::decks::hash {text} {
    set key [string map [list [run_dir] @RUN_DIR@] $text]
    foreach {kind path} [Reads $text] {
        append key "\n* OTIS input [string map [list [run_dir] @RUN_DIR@] $path] sha256 [file_hash $path $text $kind]"
    }
    return [::sha2::sha256 -hex $key]
}

# The files a deck's text reads, in order: the paths of its .include,
# .inc and .lib lines and of its pre_osdi (or osdi) commands.
proc ::otis::decks::inputs {text} {
    set out {}
    foreach {kind path} [Reads $text] {lappend out $path}
    return $out
}
# The files that TEXT (a deck, or with DIR a file in folder DIR that a
# deck reads, such as a card) reads, as ngspice reads them, in order and
# each once, as a list of KIND PATH: its .include and .inc lines, its
# .lib lines that name a file and a section (".lib NAME" alone opens a
# section of TEXT itself), KIND text; its pre_osdi and osdi commands,
# KIND osdi.  With DIR a relative path is taken in DIR (a deck names its
# files by absolute path: file_hash refuses a relative one).
namespace eval ::otis::decks {
    # A line that reads a file, as ngspice reads it: its command and the
    # path (quoted either way, or bare).  ".lib" counts only with a file
    # and a section.
    variable read_re {^[ \t]*(\.include|\.inc|\.lib(?=[ \t]+(?:"[^"\n]*"|'[^'\n]*'|[^ \t\r\n]+)[ \t]+[^ \t\r\n])|pre_osdi|osdi)[ \t]+("[^"\n]*"|'[^'\n]*'|[^ \t\r\n]+)}
}
proc ::otis::decks::Reads {text {dir ""}} {
    variable read_re
    set out {}
    set seen {}
    foreach {all cmd p} [regexp -all -inline -line -nocase $read_re $text] {
        set p [string trim $p {"'}]
        if {$dir ne "" && [file pathtype $p] ne "absolute"} {
            set p [file normalize [file join $dir $p]]
        }
        if {$p in $seen} continue
        lappend seen $p
        lappend out [expr {[string match -nocase *osdi $cmd] ? "osdi" : "text"}] $p
    }
    return $out
}

# TEXT, a file in folder DIR that a deck reads (a card), with each file
# it reads (the lines that Reads finds) named by its absolute path, taken
# in DIR where TEXT names it by a relative one; the rest of TEXT as it
# is.  A copy of a card written in another folder (a card copy, in the
# run folder) then reads the same files as the card: ngspice takes a
# relative path in the folder of the file that names it.
proc ::otis::decks::Absolute {text dir} {
    variable read_re
    set paths {}
    foreach {all cmd p} [regexp -all -inline -indices -line -nocase $read_re $text] {
        lappend paths $p
    }
    # from the last to the first, so that each span still holds
    foreach span [lreverse $paths] {
        set path [string range $text {*}$span]
        set q [string index $path 0]
        set bare [string trim $path {"'}]
        if {[file pathtype $bare] eq "absolute"} continue
        set abs [file normalize [file join $dir $bare]]
        if {$q ni {\" '}} {set q [expr {[regexp {\s} $abs] ? "\"" : ""}]}
        set text [string replace $text {*}$span $q$abs$q]
    }
    return $text
}

# The sha256 of the content of PATH, a file of KIND (text or osdi) that
# the deck TEXT reads.  A text file's hash takes in the hash of each file
# it reads in turn (::otis::decks::Reads with the file's folder, to any
# depth; a file read twice on one chain is an error): a card that includes another file is
# the same card only while both are.  VIA is the chain of files that led
# here, for the messages.
proc ::otis::decks::file_hash {path text {kind text} {via {}}} {
    variable file_hashes
    variable in_batch
    if {$in_batch && [dict exists $file_hashes $path]} {return [dict get $file_hashes $path]}
    set title [string trim [lindex [split $text \n] 0] "* "]
    set from [expr {[llength $via] ? " (through [join $via { -> }])" : ""}]
    if {[file pathtype $path] ne "absolute"} {
        ::otis::Error DECK 109 "deck '$title' reads '$path'$from, a relative path (it runs in a folder of its own; OTIS names a deck's files by absolute path)"
    }
    if {[file normalize $path] in $via} {
        ::otis::Error DECK 109 "deck '$title' reads '$path'$from, a file that reads itself"
    }
    if {![file isfile $path] || ![file readable $path]} {
        ::otis::Error DECK 109 "deck '$title' reads '$path'$from, which is not a readable file"
    }
    # A text file is read (the files it reads are looked for in it) and
    # hashed by tcllib's sha256 (compiled, tcllibc, where .ci/run installs
    # it); a compiled model by coreutils' sha256sum where it is on PATH
    # (OTIS runs ngspice under coreutils' stdbuf): tcllib's sha256 in Tcl
    # takes seconds for the OSDI model (745 kB) where tcllibc is missing.
    unset -nocomplain ::auto_execs(sha256sum)
    if {$kind eq "text" || [auto_execok sha256sum] eq ""} {
        if {[catch {open $path rb} f]} {
            ::otis::Error DECK 109 "deck '$title' reads '$path'$from, which cannot be opened: $f"
        }
        set data [read $f]
        close $f
        set h [::sha2::sha256 -hex $data]
    } elseif {[catch {exec sha256sum -b -- $path} out] || ![regexp {^([0-9a-f]{64}) } $out -> h]} {
        ::otis::Error DECK 109 "deck '$title' reads '$path'$from: sha256sum failed: $out"
    }
    if {$kind eq "text"} {
        set more ""
        set chain [concat $via [list [file normalize $path]]]
        foreach {k p} [Reads $data [file dirname [file normalize $path]]] {
            append more "\n* OTIS input $p sha256 [file_hash $p $text $k $chain]"
        }
        # A file that reads no other keeps the hash of its content alone
        # (the kit's cards read none: their decks' cached runs stand).
        if {$more ne ""} {
            set h [::sha2::sha256 -hex "$h$more"]
        }
    }
    if {$in_batch} {dict set file_hashes $path $h}
    return $h
}

# The first line of a run's log LOG that makes the run a failure, or ""
# when there is none: a line with Error, error:, aborted or "Timestep too
# small"; or a "singular matrix" warning that the same point does not
# recover.  (ngspice's Newton met a node with no conductance and then
# reached the point by gmin or source stepping: with the card's gate
# tunnelling switched off, the middle node of an off stack starts with
# none.  The recovered point is then judged by ngspice's own convergence
# test, like any other.)
#
# What ngspice 45 writes for one point (read in its logs, run with the
# lines in order, 2026-12-17): nothing when Newton converges.  When it
# does not, in this order: a "singular matrix" warning for each Newton
# try that met one (a DC sweep point tries twice before stepping: from
# the previous point and from the start; an operating point once); then
# "Starting dynamic gmin stepping" and either "Dynamic gmin stepping
# completed" or "... failed" followed at once by the next method's
# "Starting ... stepping" (true gmin, then source stepping), whose Newton
# tries may warn too; a point no method recovers ends the analysis
# ("... simulation(s) aborted").  Between two points there is no line of
# its own, but every other line (an OTIS-SWEEP line of the deck, "Doing
# analysis", " Reference value" after a point is stored, "No. of Data
# Rows", a data row) comes between points, never inside one.  So a
# warning is forgiven only by a "... stepping completed" of a stepping
# that started after it, with nothing between them but that point's own
# lines: further warnings (two at most before the stepping starts),
# stepping notes, blank lines.  A third warning before any stepping, a
# completion with no start after the warning, a failed method followed
# by anything but the next method's start, any other line, or the end of
# the log leaves the warning unrecovered: the run fails there.  What the
# log cannot show: a point whose first Newton try warned and whose second
# converged prints nothing more, and if the next point to warn warns once
# before its stepping, the two warnings read as one point's two.  (A
# point that does not converge aborts the sweep, so each warning of a
# sweep that ended is of a point ngspice counted converged.)
proc ::otis::decks::log_failure {log} {
    set pending ""
    # idle: no point in trouble; newton: warned, no stepping yet;
    # stepping: a stepping method running; failed: a method failed, the
    # next must start now.
    set state idle
    set warnings 0
    # " Reference value : ...\r" has no newline of its own.
    foreach line [split [string map [list \r \n] $log] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {singular matrix|matrix is singular} $line]} {
            set kind warning
        } elseif {[regexp {Starting .*stepping} $line]} {
            set kind start
        } elseif {[regexp {stepping completed} $line]} {
            set kind done
        } elseif {[regexp {stepping failed} $line]} {
            set kind failed
        } elseif {[regexp {gmin step failed|Further gmin increment|One successful (gmin|source) step|Trying gmin|Supplies reduced} $line]} {
            set kind progress
        } else {
            set kind other
        }
        set unrecovered "$pending (no stepping recovered that point before the line '$line')"
        switch -- $state {
            idle {
                switch -- $kind {
                    warning {set pending $line; set warnings 1; set state newton}
                    start {set state stepping}
                }
            }
            newton {
                switch -- $kind {
                    warning {
                        incr warnings
                        if {$warnings > 2} {
                            return "$pending (a third warning before any stepping: the first is an earlier point's, which no stepping recovered)"
                        }
                    }
                    start {set state stepping}
                    default {return $unrecovered}
                }
            }
            stepping {
                switch -- $kind {
                    warning {if {$pending eq ""} {set pending $line}}
                    done {set pending ""; set state idle; set warnings 0}
                    failed {set state failed}
                    start - progress {}
                    default {
                        if {$pending ne ""} {return $unrecovered}
                        set state idle
                    }
                }
            }
            failed {
                switch -- $kind {
                    start {set state stepping}
                    default {
                        if {$pending ne ""} {return $unrecovered}
                        set state idle
                        set warnings 0
                        if {$kind eq "warning"} {
                            set pending $line; set warnings 1; set state newton
                        }
                    }
                }
            }
        }
        if {[regexp {Error|error:|aborted|Timestep too small} $line]} {
            return $line
        }
    }
    if {$pending ne ""} {
        return "$pending (no stepping recovered that point before the log ended)"
    }
    return ""
}

# Run DECKS, a list of deck texts (each writes out.txt in its folder).
# Returns a list, in the same order, of the cache folders holding each
# deck's out.txt and log.  Decks already in the cache are not run.
# RETRY, when given, is a command prefix called with the text of a deck
# that ended with OTIS-NOCONV: it returns the text of a second deck to
# run in its place (whose folder is then returned for it), or "" for
# none.  The second deck is judged as any deck, and is not retried.  The
# first gets no value and no `done` in the cache; its cache folder keeps
# its deck, its log and a file `instead` naming the second deck's hash,
# so that a later run with the same RETRY goes to the second deck's
# cached folder without running the first again (where RETRY gives the
# same second deck, and that deck's folder is done).  Each retry is
# printed (OTIS-152), from the cache too.
# A run that fails (non-zero exit, no out.txt, or an error in its log)
# is an error naming its log; no value is made up for it.
proc ::otis::decks::run {decks {retry ""}} {
    variable file_hashes
    variable in_batch
    set file_hashes [dict create]
    set in_batch 1
    try {
        return [Run $decks $retry]
    } finally {
        set in_batch 0
        set file_hashes [dict create]
    }
}
proc ::otis::decks::Run {decks retry} {
    variable runs
    variable watchdog_s
    if {![string is double -strict $watchdog_s] || $watchdog_s <= 0} {
        ::otis::Error VALUE 106 "::otis::decks::watchdog_s '$watchdog_s' is not a positive number of seconds"
    }
    set cache [cache_dir]
    file mkdir $cache
    set result {}
    set todo {}
    # hash of a deck that failed -> hash of the deck run in its place
    set instead [dict create]
    set second [dict create]
    foreach text $decks {
        set h [hash $text]
        set dir [file join $cache $h]
        lappend result $dir
        if {[file isfile [file join $dir done]]} continue
        if {$retry ne "" && [file isfile [file join $dir instead]] && ![dict exists $instead $h]} {
            set f [open [file join $dir instead]]
            set h2 [string trim [read $f]]
            close $f
            set alt [{*}$retry $text]
            if {$alt ne "" && [hash $alt] eq $h2 && [file isfile [file join $cache $h2 done]]} {
                dict set instead $h $h2
                dict set second $h2 1
                ::otis::Msg 152 "deck '[string trim [lindex [split $text \n] 0] "* "]' did not converge in an earlier run (its log: [file join $dir log]); from the cache, in its place: '[string trim [lindex [split $alt \n] 0] "* "]'"
                continue
            }
        }
        if {[lsearch -exact $todo $h] >= 0} continue
        lappend todo $h
        set pending($h) $text
    }
    if {[llength $todo] == 0} {
        return [lmap dir $result {
            set h [file tail $dir]
            expr {[dict exists $instead $h] ? [file join $cache [dict get $instead $h]] : $dir}
        }]
    }
    # auto_execok remembers what it found: ask PATH afresh.
    unset -nocomplain ::auto_execs(ngspice) ::auto_execs(setsid) ::auto_execs(stdbuf)
    if {[auto_execok ngspice] eq ""} {
        ::otis::Error TOOL 102 "ngspice is not on PATH"
    }
    if {[auto_execok setsid] eq ""} {
        ::otis::Error TOOL 102 "setsid (util-linux) is not on PATH; OTIS runs each ngspice in a process group of its own"
    }
    if {[auto_execok stdbuf] eq ""} {
        ::otis::Error TOOL 102 "stdbuf (coreutils) is not on PATH; OTIS runs ngspice with its output line-buffered, so that its log keeps its lines in order"
    }
    set work [file join [run_dir] work]
    set limit [jobs]
    set running [dict create]
    set failed {}
    set ::otis::decks::_done {}
    set queue $todo
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $limit} {
            set h [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set wdir [file join $work [pid]-$h]
            file delete -force $wdir
            file mkdir $wdir
            set f [open [file join $wdir deck.sp] w]
            puts -nonewline $f $pending($h)
            close $f
            set here [pwd]
            cd $wdir
            set env_save [array get ::env OMP_NUM_THREADS]
            set ::env(OMP_NUM_THREADS) 1
            # setsid: the run gets a process group of its own, which the
            # watchdog can end whole.  stdbuf -oL: ngspice's standard
            # output (the deck's OTIS-SWEEP lines, "Doing analysis", "No.
            # of Data Rows") is written line by line, not in blocks, so
            # that in the log it stands in order with the warnings and
            # notes of its standard error (log_failure reads that order;
            # block-buffered, every line of standard output came after
            # them, 2026-12-17).
            set started [catch {open [list |setsid stdbuf -oL ngspice -b deck.sp 2>@1] r} chan]
            cd $here
            if {$env_save eq ""} {unset ::env(OMP_NUM_THREADS)} else {array set ::env $env_save}
            if {$started} {
                ::otis::Error TOOL 102 "ngspice could not be started: $chan"
            }
            fconfigure $chan -blocking 0
            set ::otis::decks::_log($h) ""
            set ::otis::decks::_late($h) 0
            set pids [pid $chan]
            set ::otis::decks::_timer($h) [after [expr {int(1000 * $watchdog_s)}] \
                [list ::otis::decks::_watchdog $h $pids]]
            fileevent $chan readable [list ::otis::decks::_reap $chan $h $wdir]
            dict set running $h $chan
            incr runs
        }
        vwait ::otis::decks::_done
        foreach item $::otis::decks::_done {
            lassign $item h status
            dict unset running $h
            set wdir [file join $work [pid]-$h]
            set log [file join $wdir log]
            set bad ""
            set ltext ""
            if {[file isfile $log]} {
                set lf [open $log]
                set ltext [read $lf]
                close $lf
            }
            set title [string trim [lindex [split $pending($h) \n] 0] "* "]
            set late $::otis::decks::_late($h)
            unset ::otis::decks::_late($h)
            if {$late} {
                set bad "ngspice did not end within the watchdog of $watchdog_s s and was killed"
            } elseif {[regexp -line {^OTIS-NOCONV (.*)$} $ltext -> point]} {
                set bad "no convergence at [string trim $point] (ngspice status $status)"
            } elseif {[string match signal* $status]} {
                set bad "ngspice was killed by $status"
            } elseif {$status != 0} {
                set bad "ngspice exited with status $status"
            } elseif {![file isfile [file join $wdir out.txt]]} {
                set bad "ngspice wrote no out.txt"
            } elseif {[set line [log_failure $ltext]] ne ""} {
                set bad "ngspice log: $line"
            }
            if {$bad ne ""} {
                # The last sweep the deck announced names the row a
                # failure without an OTIS-NOCONV line fell in.
                set sweeps [regexp -all -line -inline {^OTIS-SWEEP (.*)$} $ltext]
                if {![regexp {^no convergence} $bad] && [llength $sweeps]} {
                    append bad " (during the sweep [string trim [lindex $sweeps end]])"
                }
                set bad "deck '$title': $bad"
            }
            if {$bad ne "" && $retry ne "" && ![dict exists $second $h]
                    && [regexp {^deck '[^']*': no convergence} $bad]} {
                set alt [{*}$retry $pending($h)]
                if {$alt ne ""} {
                    set h2 [hash $alt]
                    dict set instead $h $h2
                    dict set second $h2 1
                    # The failed deck's folder: its deck, log and the
                    # hash of the deck run in its place; no `done`.
                    set fdir [file join $cache $h]
                    if {![file isfile [file join $fdir done]]} {
                        set tmp [file join $cache .tmp-[pid]-$h]
                        file delete -force $tmp
                        file mkdir $tmp
                        foreach fn {deck.sp log} {
                            if {[file isfile [file join $wdir $fn]]} {
                                file copy -force [file join $wdir $fn] [file join $tmp $fn]
                            }
                        }
                        set f [open [file join $tmp instead] w]
                        puts $f $h2
                        close $f
                        file delete -force $fdir
                        if {[catch {file rename $tmp $fdir}]} {file delete -force $tmp}
                    }
                    ::otis::Msg 152 "$bad; run again in its place: '[string trim [lindex [split $alt \n] 0] "* "]'"
                    if {![file isfile [file join $cache $h2 done]] && ![info exists pending($h2)]} {
                        set pending($h2) $alt
                        lappend queue $h2
                    }
                    continue
                }
            }
            if {$bad ne ""} {
                lappend failed "$bad (deck and log in $wdir)"
                continue
            }
            # Published whole: copied into a folder of this process,
            # then renamed into place.  Another process (sharing the
            # cache, or the run folder) that published the same deck
            # first keeps its folder, and this copy is dropped.
            set dir [file join $cache $h]
            set tmp [file join $cache .tmp-[pid]-$h]
            file delete -force $tmp
            file mkdir $tmp
            foreach fn {deck.sp out.txt log} {
                file copy -force [file join $wdir $fn] [file join $tmp $fn]
            }
            close [open [file join $tmp done] w]
            if {[file isfile [file join $dir done]]} {
                file delete -force $tmp
            } else {
                file delete -force $dir
                if {[catch {file rename $tmp $dir}]} {
                    file delete -force $tmp
                }
            }
            file delete -force $wdir
        }
        set ::otis::decks::_done {}
    }
    if {[llength $failed]} {
        ::otis::Error RUN 103 "[llength $failed] ngspice run(s) failed; first: [lindex $failed 0]"
    }
    if {[dict size $instead]} {
        set result [lmap dir $result {
            set h [file tail $dir]
            expr {[dict exists $instead $h] ? [file join $cache [dict get $instead $h]] : $dir}
        }]
    }
    return $result
}

proc ::otis::decks::_reap {chan h wdir} {
    append ::otis::decks::_log($h) [read $chan]
    if {![eof $chan]} return
    after cancel $::otis::decks::_timer($h)
    unset ::otis::decks::_timer($h)
    set f [open [file join $wdir log] w]
    puts -nonewline $f $::otis::decks::_log($h)
    close $f
    unset ::otis::decks::_log($h)
    lappend ::otis::decks::_done [list $h [close_status $chan]]
}

# Close CHAN, the pipe of a finished process, and return its status: 0,
# its exit code, "signal NAME" where a signal ended it, or "error: ..."
# for any other failure of the close.
proc ::otis::decks::close_status {chan} {
    fconfigure $chan -blocking 1
    set status 0
    if {[catch {close $chan} msg opts]} {
        set code [dict get $opts -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status [lindex $code 2]}
            CHILDKILLED {set status "signal [lindex $code 2]"}
            NONE {}
            default {set status "error: $msg"}
        }
    }
    return $status
}

# The watchdog of one run: end its process group (setsid made it) and
# mark the run late; the end of its output then reaps it as usual.
proc ::otis::decks::_watchdog {h pids} {
    set ::otis::decks::_late($h) 1
    foreach p $pids {
        catch {exec kill -KILL -- -$p}
        catch {exec kill -KILL $p}
    }
}

# Read the columns of a wrdata file (with wr_vecnames, wr_singlescale):
# returns dict {names {..} rows {{..} ..}}.  Any non-numeric cell is an
# error.
proc ::otis::decks::read_wrdata {path {ncols ""}} {
    if {![file isfile $path]} {
        ::otis::Error RUN 104 "output file $path not found"
    }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set cells [regexp -all -inline {\S+} $line]
        if {[llength $cells] == 0} continue
        # A deck that writes several sweeps appends each with its header.
        if {$cells eq $names} continue
        if {[llength $cells] != [llength $names]} {
            ::otis::Error RUN 105 "$path: row of [llength $cells] values under [llength $names] names"
        }
        foreach c $cells {
            if {![string is double -strict $c] || [string match -nocase *nan* $c]} {
                ::otis::Error RUN 105 "$path: value '$c' is not a number"
            }
        }
        lappend rows $cells
    }
    if {$ncols ne "" && [llength $names] != $ncols} {
        ::otis::Error RUN 105 "$path: [llength $names] columns, expected $ncols"
    }
    return [dict create names $names rows $rows]
}
