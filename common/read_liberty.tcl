proc liberty_text {path} {
    if {![file readable $path]} { error "Liberty file $path is missing" }
    return [slurp $path]
}

# The end of the group whose opening brace is at start, past strings and comments.
proc group_end {text start} {
    set depth 0
    set index $start
    while {[regexp -indices -start $index {[{}"]|/\*} $text found]} {
        set index [lindex $found 0]
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} { return $index }
            }
            "\"" {
                set close [string first "\"" $text [expr {$index + 1}]]
                if {$close < 0} { error "unterminated string" }
                set index $close
            }
            "/" {
                set close [string first "*/" $text $index]
                if {$close < 0} { error "unterminated comment" }
                set index [expr {$close + 1}]
            }
        }
        incr index
    }
    error "unbalanced braces"
}

proc liberty_group {text type name} {
    set pattern "\\m${type}\\s*\\(\\s*\"?[regsub -all {\W} $name {\\&}]\"?\\s*\\)\\s*\\\{"
    if {![regexp -indices $pattern $text found]} { error "no $type $name in the Liberty file" }
    set open [lindex $found 1]
    if {[catch {group_end $text $open} close]} { error "$type $name: $close" }
    if {[catch {parse_group [string range $text [lindex $found 0] $close]} group]} {
        error "$type $name: $group"
    }
    return $group
}

proc liberty_tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    return [regexp -all -inline {"[^"]*"|[^\s"(){};:,]+|[(){};:,]} $text]
}

proc parse_group {text} {
    set tokens [liberty_tokens $text]
    set position 0
    set group [parse_statement $tokens position]
    if {$position != [llength $tokens]} { error "text after the group" }
    if {![dict exists $group groups]} { error "not a group" }
    return $group
}

proc unquote {token} {
    if {[string index $token 0] eq "\""} { return [string range $token 1 end-1] }
    return $token
}

proc next_token {tokens positionVar} {
    upvar $positionVar position
    if {$position >= [llength $tokens]} { error "unexpected end" }
    set token [lindex $tokens $position]
    incr position
    return $token
}

# A statement is a group, a complex attribute or a simple attribute.
proc parse_statement {tokens positionVar} {
    upvar $positionVar position
    set name [next_token $tokens position]
    if {[string index $name 0] in {( ) \{ \} ; : , \"}} { error "unexpected '$name'" }
    set token [next_token $tokens position]
    if {$token eq ":"} {
        set value {}
        while {[set token [next_token $tokens position]] ne ";"} {
            if {$token in {( ) \{ \} :}} { error "unexpected '$token' in $name" }
            lappend value [unquote $token]
        }
        return [dict create name $name value [join $value " "]]
    }
    if {$token ne "("} { error "unexpected '$token' after $name" }
    set arguments {}
    set expect value
    while {[set token [next_token $tokens position]] ne ")"} {
        if {$token eq ","} {
            if {$expect ne "comma"} { error "unexpected ',' in $name" }
            set expect value
            continue
        }
        if {$expect ne "value" || $token in {( \{ \} ; :}} { error "unexpected '$token' in $name" }
        lappend arguments [unquote $token]
        set expect comma
    }
    if {$position < [llength $tokens] && [lindex $tokens $position] eq "\{"} {
        incr position
        set attributes {}
        set groups {}
        while {[lindex $tokens $position] ne "\}"} {
            set statement [parse_statement $tokens position]
            if {[dict exists $statement groups]} {
                lappend groups $statement
            } else {
                lappend attributes [dict get $statement name] [dict get $statement value]
            }
        }
        incr position
        return [dict create name $name value $arguments attributes $attributes groups $groups]
    }
    if {$position < [llength $tokens] && [lindex $tokens $position] eq ";"} { incr position }
    return [dict create name $name value $arguments]
}

proc attribute {group name} {
    foreach {key value} [dict get $group attributes] {
        if {$key eq $name} { return $value }
    }
    error "[dict get $group name] [dict get $group value] has no $name"
}

proc subgroups {group type {argument *}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child name] eq $type && [string match $argument [lindex [dict get $child value] 0]]} {
            lappend found $child
        }
    }
    return $found
}

proc numbers {text what} {
    set list [regexp -all -inline {[^\s,]+} $text]
    foreach value $list {
        if {![string is double -strict $value]} { error "garbled table: '$value' in $what" }
    }
    if {![llength $list]} { error "garbled table: empty $what" }
    return $list
}

# A table of a timing group of a pin, with its template's variables.
proc liberty_table {text cell pin timing_type related_pin table} {
    set cell_group [liberty_group $text cell $cell]
    set pins [subgroups $cell_group pin $pin]
    if {[llength $pins] != 1} { error "$cell has [llength $pins] pins $pin" }
    set matches {}
    foreach timing [subgroups [lindex $pins 0] timing] {
        if {![catch {attribute $timing timing_type} type] && $type eq $timing_type
                && ![catch {attribute $timing related_pin} related] && $related eq $related_pin} {
            lappend matches $timing
        }
    }
    if {[llength $matches] != 1} { error "$cell pin $pin has [llength $matches] $timing_type arcs from $related_pin" }
    set tables [subgroups [lindex $matches 0] $table]
    if {[llength $tables] != 1} { error "$cell pin $pin $timing_type has no single $table table" }
    set group [lindex $tables 0]
    set template [liberty_group $text lu_table_template [lindex [dict get $group value] 0]]
    set where "$cell $pin $timing_type $table"
    set variables {}
    set axes {}
    foreach index {1 2} {
        if {[catch {attribute $template variable_$index} variable]} break
        if {[catch {attribute $group index_$index} axis]} { error "garbled table: $where has no index_$index" }
        lappend variables $variable
        lappend axes [numbers [join $axis ,] "index_$index of $where"]
    }
    if {![llength $variables]} { error "garbled table: $where has a template without variables" }
    set rows {}
    foreach row [attribute $group values] {
        lappend rows [numbers $row "values of $where"]
    }
    set shape [expr {[llength $axes] == 2 ? [list [llength [lindex $axes 0]] [llength [lindex $axes 1]]] \
        : [list 1 [llength [lindex $axes 0]]]}]
    if {[llength $rows] != [lindex $shape 0]} { error "garbled table: $where has [llength $rows] rows, not [lindex $shape 0]" }
    foreach row $rows {
        if {[llength $row] != [lindex $shape 1]} { error "garbled table: $where has a row of [llength $row], not [lindex $shape 1]" }
    }
    return [dict create where $where variables $variables axes $axes values $rows]
}

# Position on one axis as {low high weight}. A value within 1e-4 of a grid
# point takes that point, because the kit prints its grid with more digits
# in some tables than in others.
proc axis_position {axis value where} {
    set last [expr {[llength $axis] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        set point [lindex $axis $index]
        if {abs($value - $point) <= 1e-4 * abs($point)} { return [list $index $index 0.0] }
    }
    for {set index 0} {$index < $last} {incr index} {
        set low [lindex $axis $index]
        set high [lindex $axis $index+1]
        if {$value > $low && $value < $high} {
            return [list $index [expr {$index + 1}] [expr {($value - $low) / ($high - $low)}]]
        }
    }
    error "$value is outside $axis of $where"
}

# Linear in each variable between grid points, as STA tools read a table.
proc table_value {table at} {
    set positions {}
    foreach variable [dict get $table variables] axis [dict get $table axes] {
        if {![dict exists $at $variable]} { error "no value for $variable of [dict get $table where]" }
        lappend positions [axis_position $axis [dict get $at $variable] [dict get $table where]]
    }
    set values [dict get $table values]
    if {[llength $positions] == 1} {
        lassign [lindex $positions 0] low high weight
        set row [lindex $values 0]
        return [expr {(1 - $weight) * [lindex $row $low] + $weight * [lindex $row $high]}]
    }
    lassign [lindex $positions 0] low1 high1 weight1
    lassign [lindex $positions 1] low2 high2 weight2
    set total 0.0
    foreach index1 [list $low1 $high1] factor1 [list [expr {1 - $weight1}] $weight1] {
        foreach index2 [list $low2 $high2] factor2 [list [expr {1 - $weight2}] $weight2] {
            set total [expr {$total + $factor1 * $factor2 * [lindex $values $index1 $index2]}]
        }
    }
    return $total
}

