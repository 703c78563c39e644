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

# TECH FILE
proc extfile::variant_in {list variant} {
    foreach item [split $list ,] {
        if {$item eq "*" || $item eq "($variant)"} {return 1}
    }
    return 0
}

# Returns the resistance classes of one extract style (NAME or NAME(VARIANT), as on the style
# line of an .ext) in Magic's order, one {value types} pair a class. Magic makes a class for
# each resist line that the variant reads, except a line whose value is None.
proc extfile::classes {tech style} {
    if {![regexp {^([^()]+)(?:\(([^()]*)\))?$} $style -> name variant]} {
        error "extract style $style is not NAME(VARIANT)"
    }
    set classes {}
    set section ""
    set extract 0
    set current ""
    set found 0
    set reads 1
    set pending ""
    set number 0
    foreach raw [split $tech \n] {
        incr number
        set raw [string trimright $raw \r]
        if {[string index $raw end] eq "\\"} {
            append pending [string range $raw 0 end-1] " "
            continue
        }
        set line [string trim $pending$raw]
        set pending ""
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]

        # Sections
        if {$section eq ""} {
            set section $keyword
            if {$section eq "extract"} {incr extract}
            continue
        }
        if {$keyword eq "end"} {
            set section ""
            continue
        }
        if {$section ne "extract"} continue

        switch -- $keyword {
            style {
                set current [lindex $words 1]
                set reads 1
                if {$current eq $name} {incr found}
            }
            variants {
                set reads [variant_in [lindex $words 1] $variant]
            }
            resist {
                if {$current ne $name || !$reads} continue
                lassign $words - types value
                if {$value eq "None"} continue
                if {[llength $words] < 3 || [llength $words] > 4
                        || ![string is double -strict $value]} {
                    error "tech file line $number: garbled resist line: $line"
                }
                set types [split [lindex [split $types /] 0] ,]
                lappend classes [list $value [lmap type $types {string trim $type ()*}]]
            }
        }
    }
    if {!$extract} {
        error "tech file has no extract section"
    }
    if {!$found} {
        error "tech file has no extract style $name"
    }
    if {![llength $classes]} {
        error "extract style $style of the tech file has no resistance class"
    }
    return $classes
}

# SCHEMATIC
# Returns the ports on the .subckt line of cell, continuation lines joined and comment lines
# skipped as ngspice does. Parameters end the port list.
proc extfile::subckt {text cell} {
    set lines {}
    foreach raw [split $text \n] {
        set raw [string trimright $raw \r]
        if {[string index [string trimleft $raw] 0] eq "*"} continue
        if {[string index $raw 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $raw 1 end]"
        } else {
            lappend lines $raw
        }
    }

    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]
                && [string equal -nocase [lindex $words 1] $cell]} {
            lappend found [lrange $words 2 end]
        }
    }
    if {![llength $found]} {
        error "no .subckt line for $cell"
    }
    if {[llength $found] > 1} {
        error "[llength $found] .subckt lines for $cell"
    }

    set ports {}
    foreach word [lindex $found 0] {
        if {[string first = $word] >= 0 || [string equal -nocase $word params:]} break
        if {$word in $ports} {
            error "port $word twice on the .subckt line of $cell"
        }
        lappend ports $word
    }
    if {![llength $ports]} {
        error "the .subckt line of $cell has no port"
    }
    return $ports
}

# NETS
proc extfile::root {parents name} {
    while {[dict exists $parents $name] && [dict get $parents $name] ne $name} {
        set name [dict get $parents $name]
    }
    return $name
}

proc extfile::names {list} {
    set list [lsort $list]
    if {[llength $list] < 2} {return [lindex $list 0]}
    return "[join [lrange $list 0 end-1] {, }] and [lindex $list end]"
}

proc extfile::plural {list one many} {
    expr {[llength $list] == 1 ? $one : $many}
}

# WIRE-ONLY CELL
# Judges the flat extraction of a wire-only cell against the ports of its schematic and returns
# the tap type, ptap or ntap, or raises an error with the reason. The tap type is whichever tap
# diffusion class holds area, so an n-tap ring is judged by its well and not by the substrate.
proc extfile::wirecell {text tech supply ports} {
    set records [parse $text]

    # Resistance classes
    set style ""
    set values {}
    foreach record $records {
        lassign $record line kind fields
        if {$kind eq "style"} {set style [lindex $fields 0]}
        if {$kind eq "resistclasses"} {set values $fields}
    }
    if {$style eq ""} {
        error "no style line"
    }
    if {![llength $values]} {
        error "no resistclasses line"
    }
    set classes [classes $tech $style]
    set same [expr {[llength $classes] == [llength $values]}]
    foreach class $classes value $values {
        if {$same && [lindex $class 0] != $value} {set same 0}
    }
    if {!$same} {
        error "resistclasses differ from extract style $style of the tech file"
    }
    foreach {group types} {ptap {psd mvpsd} ntap {nsd mvnsd} well nwell} {
        set index($group) {}
        for {set i 0} {$i < [llength $classes]} {incr i} {
            foreach type [lindex $classes $i 1] {
                if {$type in $types} {lappend index($group) $i}
            }
        }
        if {![llength $index($group)]} {
            error "extract style $style has no resistance class of [join $types { or }]"
        }
    }

    # Statements
    set parents {}
    set substrates {}
    set portlines {}
    set areas {}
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
                if {$kind ne "rnode"} {
                    set pairs [lrange $fields 6 [expr {5 + 2 * [llength $classes]}]]
                    foreach group {ptap ntap well} {
                        set sum 0
                        foreach i $index($group) {
                            set sum [expr {$sum + [lindex $pairs [expr {2 * $i}]]}]
                        }
                        dict set areas $name $group $sum
                    }
                }
            }
            equiv - merge {
                lassign $fields a b
                foreach name [list $a $b] {
                    if {![dict exists $parents $name]} {dict set parents $name $name}
                }
                dict set parents [root $parents $a] [root $parents $b]
            }
            port {
                dict set portlines [lindex $fields 0] $line
            }
        }
    }

    # Substrate
    if {[llength $substrates] == 0} {
        error "no substrate node"
    }
    if {[llength $substrates] > 1} {
        error "[llength $substrates] nodes carry the substrate ([join $substrates {, }])"
    }
    set substrate [lindex $substrates 0]
    set ground [root $parents $substrate]

    # Ports against the schematic
    set layout [lsort [dict keys $portlines]]
    set extra [lmap name $layout {expr {$name in $ports ? [continue] : $name}}]
    set missing [lmap name [lsort -unique $ports] {expr {$name in $layout ? [continue] : $name}}]
    set reasons {}
    if {[llength $extra]} {
        lappend reasons "[plural $extra port ports] [names $extra]\
            [plural $extra is are] in the layout and not on the .subckt line"
    }
    if {[llength $missing]} {
        lappend reasons "[plural $missing port ports] [names $missing] of the .subckt line\
            [plural $missing is are] not in the layout"
    }
    if {[llength $reasons]} {
        error [join $reasons ", and "]
    }
    if {$supply ni $layout} {
        error "$supply is not a port"
    }

    # Nets of the ports
    set carried {}
    foreach name $layout {
        if {![dict exists $parents $name]} {
            error "port $name at line [dict get $portlines $name] names no extracted node"
        }
        dict lappend carried [root $parents $name] $name
    }
    dict for {net names} $carried {
        if {[llength $names] > 1} {
            error "ports [names $names] share one net"
        }
    }
    set net [root $parents $supply]

    # Nets, named by their port or their first node
    set members {}
    foreach name [lsort [dict keys $parents]] {
        dict lappend members [root $parents $name] $name
    }
    set label {}
    set total {}
    dict for {root names} $members {
        dict set label $root [expr {[dict exists $carried $root]
            ? [dict get $carried $root] : [lindex $names 0]}]
        foreach group {ptap ntap well} {
            set sum 0
            foreach name $names {
                if {[dict exists $areas $name $group]} {
                    set sum [expr {$sum + [dict get $areas $name $group]}]
                }
            }
            dict set total $root $group $sum
        }
    }

    # Tap type
    foreach group {ptap ntap} {
        set tapped($group) {}
        dict for {root sums} $total {
            if {[dict get $sums $group] > 0} {lappend tapped($group) $root}
        }
    }
    set pnames [lmap root $tapped(ptap) {dict get $label $root}]
    set nnames [lmap root $tapped(ntap) {dict get $label $root}]
    if {[llength $pnames] && [llength $nnames]} {
        error "p-tap diffusion on [names $pnames] and n-tap diffusion on [names $nnames],\
            one tap type expected"
    }
    if {![llength $pnames] && ![llength $nnames]} {
        error "no p-tap or n-tap diffusion"
    }
    set tap [expr {[llength $pnames] ? "ptap" : "ntap"}]
    set astray {}
    foreach root $tapped($tap) {
        if {$root ne $net} {lappend astray [dict get $label $root]}
    }
    set nodes "[plural $astray node nodes] [names $astray] [plural $astray is are]"

    # Body on the supply
    if {$tap eq "ptap"} {
        if {$ground ne $net} {
            error "substrate node $substrate is not on $supply"
        }
        if {[llength $astray]} {
            error "p-tap $nodes not on $supply"
        }
    } else {
        if {[llength $astray]} {
            error "n-tap $nodes not on $supply"
        }
        if {[dict get $total $net well] <= 0} {
            error "$supply holds n-taps and no n-well"
        }
        if {[dict exists $carried $ground]} {
            error "substrate node $substrate is on port [dict get $carried $ground]"
        }
    }

    # Nets without a port
    set loose {}
    dict for {root names} $members {
        if {$root ne $ground && ![dict exists $carried $root]} {
            lappend loose [lindex $names 0]
        }
    }
    if {[llength $loose]} {
        error "[plural $loose node nodes] [names $loose] [plural $loose is are] on no port"
    }
    return $tap
}

# DEVICES
# Returns one dict a device line of a flat extraction: line, class, model, the box (x0 y0 x1 y1,
# Magic's units) inside the device, its parameters, and the nets of substrate and terminals, each
# net named by the root of its equiv lines.
proc extfile::devices {records} {
    set parents {}
    foreach record $records {
        lassign $record line kind fields
        switch -- $kind {
            fet {
                error "line $line: fet line of an old format"
            }
            use {
                error "line $line: use of [lindex $fields 0] (not flat)"
            }
            equiv - merge {
                lassign $fields a b
                foreach name [list $a $b] {
                    if {![dict exists $parents $name]} {dict set parents $name $name}
                }
                dict set parents [root $parents $a] [root $parents $b]
            }
        }
    }

    set devices {}
    foreach record $records {
        lassign $record line kind fields
        if {$kind ne "device"} continue
        set rest [lassign $fields class model x0 y0 x1 y1]
        set parameters {}
        while {[llength $rest] && [string first = [lindex $rest 0]] > 0} {
            set rest [lassign $rest pair]
            regexp {^([^=]+)=(.*)$} $pair -> key value
            dict set parameters $key $value
        }
        if {[llength $rest] < 4 || ([llength $rest] - 1) % 3} {
            error "line $line: garbled device line: [lrange $fields 0 1] with\
                [llength $rest] fields after its parameters"
        }
        set nets [lmap {net length attributes} [lrange $rest 1 end] {root $parents $net}]
        foreach {net length attributes} [lrange $rest 1 end] {
            if {![string is integer -strict $length]} {
                error "line $line: garbled device line: terminal length $length"
            }
        }
        lappend devices [dict create line $line class $class model $model \
            box [list $x0 $y0 $x1 $y1] parameters $parameters \
            substrate [root $parents [lindex $rest 0]] terminals $nets]
    }
    return $devices
}

proc extfile::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# MAGIC
# Runs a script in Magic in a work folder, where the .ext lands, and returns Magic's output. Magic
# makes an empty cell when a load fails and only reports a script error on stderr, so the run is
# judged by its error lines and the end marker as well as the exit status.
proc extfile::magic {rcfile work body marker} {
    set script [file join $work extract.tcl]
    set channel [open $script w]
    puts $channel [format {if {[catch {%s} message]} {
    puts stderr "Error: $message"
    exit 1
}
puts %s
quit -noprompt} $body [list $marker]]
    close $channel

    set here [pwd]
    cd $work
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null > magic.out 2> magic.err
    } message]
    cd $here

    set output ""
    set errors ""
    foreach name {magic.out magic.err} {
        set path [file join $work $name]
        if {![file exists $path]} continue
        set text [slurp $path]
        append output $text
        if {$name eq "magic.err"} {set errors $text}
    }
    foreach line [split $errors \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "magic: [string trim $line]"
        }
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {fatal error} $line]} {
            error "magic: [string trim $line]"
        }
    }
    if {$status} {
        error "magic did not finish: [lindex [split $message \n] 0]"
    }
    if {[string first $marker $output] < 0} {
        error "magic stopped before the extraction ended"
    }
    return $output
}
