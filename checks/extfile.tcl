namespace eval extfile {
    # Fields after the keyword: n name or word, i integer, r number. A trailing * repeats the
    # last field any number of times, otherwise the count is exact. Node lines are read apart.
    variable shapes {
        abstract      {}
        adjust        {n n n n*}
        attr          {n i i i i n n}
        cap           {n n r}
        device        {n n i i i i n n n n n*}
        distance      {n n i i}
        equiv         {n n}
        fet           {n i i i i n n n n n n n*}
        killnode      {n}
        merge         {n n r*}
        parameters    {n n n*}
        port          {n i i i i i n}
        primitive     {}
        resist        {n n r}
        resistclasses {r*}
        rnode         {n r r i i n}
        scale         {r r r}
        style         {n}
        subcap        {n r}
        tech          {n}
        timestamp     {i}
        use           {n n i i i i i i n*}
        version       {n}
    }
}

# Splits one .ext line as Magic's reader does: blanks separate, double quotes group and are
# dropped, a backslash takes the next character literally.
proc extfile::tokens {line} {
    set tokens {}
    set token ""
    set open 0
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$char eq "\\" && $i + 1 < $length} {
            incr i
            append token [string index $line $i]
            set open 1
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
            set open 1
        } elseif {!$quoted && [string is space $char]} {
            if {$open} {lappend tokens $token}
            set token ""
            set open 0
        } else {
            append token $char
            set open 1
        }
    }
    if {$quoted} {error "open quote"}
    if {$open} {lappend tokens $token}
    return $tokens
}

proc extfile::field_ok {type value} {
    switch -- $type {
        i {return [regexp {^-?[0-9]+$} $value]}
        r {return [string is double -strict $value]}
        default {return 1}
    }
}

proc extfile::shape_ok {shape fields} {
    set count [llength $fields]
    set fixed $shape
    set repeat ""
    if {[string match {*\*} [lindex $shape end]]} {
        set fixed [lrange $shape 0 end-1]
        set repeat [string index [lindex $shape end] 0]
    }
    if {$count < [llength $fixed] || ($repeat eq "" && $count != [llength $fixed])} {
        return 0
    }
    for {set index 0} {$index < $count} {incr index} {
        set type [expr {$index < [llength $fixed] ? [lindex $fixed $index] : $repeat}]
        if {![field_ok $type [lindex $fields $index]]} {return 0}
    }
    return 1
}

# node and substrate: name R C x y layer, one area and perimeter per resistance class, and an
# optional attribute list at the end.
proc extfile::node_ok {fields classes} {
    if {[llength $fields] < 6} {return 0}
    if {![shape_ok {n r r i i n} [lrange $fields 0 5]]} {return 0}
    set values [lrange $fields 6 end]
    if {[llength $values] % 2} {set values [lrange $values 0 end-1]}
    if {[llength $values] != 2 * $classes} {return 0}
    return [shape_ok {r*} $values]
}

# PARSER
# Returns one record {line kind fields} per statement. An unknown keyword or a line of the wrong
# shape raises an error naming the line.
proc extfile::parse {text} {
    variable shapes
    set records {}
    set classes -1
    set number 0
    set pending ""
    set continued 0
    set first 0
    foreach raw [split $text \n] {
        incr number
        set raw [string trimright $raw \r]
        if {!$continued} {set first $number}

        # Continuation lines
        set continued [expr {[string index $raw end] eq "\\"}]
        if {$continued} {
            append pending [string range $raw 0 end-1]
            continue
        }
        set line $pending$raw
        set pending ""
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} continue

        if {[catch {tokens $line} fields]} {
            error "line $first: garbled ($fields): $line"
        }
        set fields [lassign $fields kind]
        if {$kind in {node substrate}} {
            if {$classes < 0} {
                error "line $first: $kind line before resistclasses: $line"
            }
            set ok [node_ok $fields $classes]
        } elseif {[dict exists $shapes $kind]} {
            set ok [shape_ok [dict get $shapes $kind] $fields]
        } else {
            error "line $first: unparsed: $line"
        }
        if {!$ok} {
            error "line $first: garbled $kind line: $line"
        }
        if {$kind eq "resistclasses"} {set classes [llength $fields]}
        lappend records [list $first $kind $fields]
    }
    if {$continued} {
        error "line $first: garbled (continued past the end): $pending"
    }
    return $records
}

# NETS
proc extfile::root {parents name} {
    while {[dict exists $parents $name] && [dict get $parents $name] ne $name} {
        set name [dict get $parents $name]
    }
    return $name
}

# WIRE-ONLY CELL
# Returns quietly when the flat extraction holds no device and the substrate is exactly one net
# that carries the port named supply, and raises an error with the reason otherwise.
proc extfile::wirecell {text supply} {
    set records [parse $text]

    set parents {}
    set substrates {}
    set ports {}
    foreach record $records {
        lassign $record line kind fields
        switch -- $kind {
            device {
                error "device at line $line ([lindex $fields 0] [lindex $fields 1])"
            }
            fet {
                error "device at line $line (fet [lindex $fields 0])"
            }
            use {
                error "use of [lindex $fields 0] at line $line (not flat)"
            }
            substrate - node - rnode {
                set name [lindex $fields 0]
                if {$kind eq "substrate"} {lappend substrates $name}
                if {![dict exists $parents $name]} {dict set parents $name $name}
            }
            equiv - merge {
                lassign $fields a b
                foreach name [list $a $b] {
                    if {![dict exists $parents $name]} {dict set parents $name $name}
                }
                dict set parents [root $parents $a] [root $parents $b]
            }
            port {
                lappend ports [lindex $fields 0] $line
            }
        }
    }

    # Substrate net
    if {[llength $substrates] == 0} {
        error "no substrate node"
    }
    if {[llength $substrates] > 1} {
        error "[llength $substrates] nodes carry the substrate ([join $substrates {, }])"
    }
    set substrate [lindex $substrates 0]
    set net [root $parents $substrate]
    if {![dict exists $parents $supply] || [root $parents $supply] ne $net} {
        error "substrate node $substrate is not $supply"
    }

    # Ports
    if {![dict exists $ports $supply]} {
        error "$supply is not a port"
    }
    foreach {name line} $ports {
        if {$name ne $supply && [dict exists $parents $name] && [root $parents $name] eq $net} {
            error "port $name at line $line shares the substrate net with $supply"
        }
    }
    return
}
