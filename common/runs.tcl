# FILES
proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# CPU seconds of this process and of the children it has waited for.
proc cpu_seconds {} {
    set stat [slurp /proc/self/stat]
    set fields [regexp -all -inline {\S+} [string range $stat [string last ")" $stat]+1 end]]
    set ticks [exec getconf CLK_TCK]
    set total 0
    foreach index {11 12 13 14} { incr total [lindex $fields $index] }
    return [expr {double($total) / $ticks}]
}

# NGSPICE OUTPUT
# Tcl reads nan and inf as doubles, and ngspice prints them for a division by
# zero, so a figure must also be finite.
proc finite {value} {
    if {![string is double -strict $value]} { return 0 }
    if {[catch {expr {$value + 0.0}} number]} { return 0 }
    return [expr {abs($number) < 1e300}]
}

# A run prints its figures as "row key=value ...". Any line that ngspice
# marks as an error fails the run, even one hidden behind progress output.
proc parse_rows {name log} {
    set rows {}
    foreach line [split $log \n] {
        if {[regexp -nocase {error:} $line]} { error "$name.sp: ngspice reported: [string trim $line]" }
        if {![string match "row *" $line]} continue
        set row {}
        foreach pair [lrange [split [string trim $line]] 1 end] {
            if {![regexp {^(\w+)=(\S+)$} $pair -> key value] || ![finite $value]} {
                error "$name.sp: unparsed value '$pair' in: $line"
            }
            dict set row $key $value
        }
        lappend rows $row
    }
    if {![llength $rows]} { error "$name.sp printed no result rows" }
    return $rows
}

# CHECKS OF A RUN
proc check_level {where what value level vdd} {
    if {abs($value - $level * $vdd) > 0.1 * $vdd} {
        error "$where: Q is [format %.3f $value] V $what, not [expr {$level ? "high" : "low"}]"
    }
}

# A bisection ends within the resolution (ps), from an ample time that
# passes and a bracket that fails. A pulse width whose shortest pulse still
# passes is that shortest pulse.
proc bisection_result {row where resolution {clamped 0}} {
    foreach key {ref pass_ok fail_ok tpass tfail} {
        if {![dict exists $row $key]} { error "$where: no figure $key" }
    }
    if {[dict get $row pass_ok] != 1} { error "$where: the ample time does not pass" }
    if {[dict get $row fail_ok] != 1} {
        if {$clamped} { return [dict get $row tfail] }
        error "$where: the failing bracket passes"
    }
    set width [expr {[dict get $row tpass] - [dict get $row tfail]}]
    if {$width <= 0 || $width > $resolution} {
        error "$where: bisection ended [format %.4g $width] ps wide, past $resolution ps"
    }
    return [dict get $row tpass]
}

# STATISTICS
# Mean, sample standard deviation and the mean less three deviations.
proc statistics {values} {
    set count [llength $values]
    if {$count < 2} { error "a standard deviation needs two samples, got $count" }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [list $mean $sigma [expr {$mean - 3 * $sigma}]]
}

# PARALLEL RUNS
# Each run lives in $out/NAME with its own .spiceinit. The caller's fail
# procedure stops the study once every run has ended.
proc job_count {} {
    global env
    if {![info exists env(STUDY_JOBS)]} { return [exec nproc] }
    if {![string is integer -strict $env(STUDY_JOBS)] || $env(STUDY_JOBS) < 1} {
        error "STUDY_JOBS must be a positive integer, not '$env(STUDY_JOBS)'"
    }
    return $env(STUDY_JOBS)
}

# The runner keeps its state in the runs namespace, apart from the drivers'
# own globals.
namespace eval runs {
    variable running {}
    variable logs {}
    variable started
    array set started {}
    variable failures {}
    variable results {}
    variable parsers {}
    variable times {}
}

proc start_run {name} {
    global out
    set runs::started($name) [clock milliseconds]
    set pipe [open [list |sh -c {cd "$0" && exec ngspice -b "$1"} $out/$name $name.sp 2>@1]]
    fconfigure $pipe -blocking 0
    dict set runs::running $name $pipe
    dict set runs::logs $name ""
    fileevent $pipe readable [list collect_run $name]
}

proc collect_run {name} {
    global out
    set pipe [dict get $runs::running $name]
    dict append runs::logs $name [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set log [dict get $runs::logs $name]
    spit $out/$name/$name.log $log
    dict unset runs::running $name
    dict set runs::times $name [expr {([clock milliseconds] - $runs::started($name)) / 1000.0}]
    if {[catch {close $pipe} message]} {
        lappend runs::failures "ngspice failed on $name.sp: $message"
    } elseif {[catch {[dict get $runs::parsers $name] $name $log} rows]} {
        lappend runs::failures $rows
    } else {
        dict set runs::results $name $rows
    }
    set runs::done 1
}

# runs: run name to the procedure that reads its log
proc run_all {runs} {
    global out
    set runs::parsers $runs
    set pending [dict keys $runs]
    set runs::running {}
    set runs::logs {}
    set runs::failures {}
    set runs::results {}
    set runs::times {}
    if {[catch {job_count} jobs]} { fail $jobs }
    interp bgerror {} [list apply {{message options} { fail "internal error: $message" }}]
    while {[llength $pending] || [dict size $runs::running]} {
        while {[llength $pending] && [dict size $runs::running] < $jobs} {
            start_run [lindex $pending 0]
            set pending [lrange $pending 1 end]
        }
        vwait runs::done
    }
    set text ""
    dict for {name seconds} $runs::times {
        append text [format "%-44s %8.1f\n" $name $seconds]
    }
    spit $out/run_times.txt $text
    if {[llength $runs::failures]} {
        fail "[llength $runs::failures] of [dict size $runs] runs failed:\n[join $runs::failures \n]"
    }
    return $runs::results
}
