namespace eval tiles::pattern {
    namespace export rows counts sums centroid_true worst generate unmirrored
}

# READING

proc tiles::pattern::rows {pattern} {
    if {[catch {llength $pattern} size]} {
        throw {TILES PATTERN LIST} "pattern is not a well-formed Tcl list"
    }
    if {$size == 0} {
        throw {TILES PATTERN EMPTY} "pattern has no rows"
    }

    set width [string length [lindex $pattern 0]]
    set index 0
    foreach row $pattern {
        if {$row eq ""} {
            throw {TILES PATTERN EMPTY} "row $index is empty"
        }
        if {![regexp {^[A-Z.]+$} $row]} {
            throw {TILES PATTERN LETTER} \
                "row $index ($row) holds a character other than the letters A to Z and ."
        }
        if {[string length $row] != $width} {
            throw {TILES PATTERN RAGGED} \
                "rows differ in length (row 0 has $width sites, row $index has [string length $row])"
        }
        incr index
    }
    return [lrange $pattern 0 end]
}

proc tiles::pattern::counts {pattern} {
    set result {}
    foreach row [rows $pattern] {
        foreach letter [split $row ""] {
            if {$letter ne "."} {
                dict incr result $letter
            }
        }
    }
    return [lsort -stride 2 $result]
}

proc tiles::pattern::sums {pattern} {
    set table {}
    set y 0
    foreach row [rows $pattern] {
        set x 0
        foreach letter [split $row ""] {
            if {$letter ne "."} {
                if {![dict exists $table $letter]} {
                    dict set table $letter {0 0 0}
                }
                lassign [dict get $table $letter] sumx sumy count
                dict set table $letter [list [expr {$sumx + $x}] [expr {$sumy + $y}] [incr count]]
            }
            incr x
        }
        incr y
    }
    return [lsort -stride 2 $table]
}

# CENTROIDS

proc tiles::pattern::centroid_true {pattern} {
    set table [sums $pattern]
    foreach {p first} $table {
        lassign $first sumxp sumyp countp
        foreach {q second} $table {
            lassign $second sumxq sumyq countq
            if {$sumxp * $countq != $sumxq * $countp || $sumyp * $countq != $sumyq * $countp} {
                return 0
            }
        }
    }
    return 1
}

# dx and dy are the centroid of P minus that of Q, in sites, as exact reduced fractions
# ("-3/2", "0", "2"). The pair is returned in alphabetical order, and on a tie the first
# pair in that order is kept. A pattern of fewer than two letters gives an empty list.
proc tiles::pattern::worst {pattern} {
    set table [sums $pattern]
    set letters [dict keys $table]
    set result {}
    set bestsquare 0
    set bestdenominator 1

    foreach p $letters {
        lassign [dict get $table $p] sumxp sumyp countp
        foreach q [lrange $letters [expr {[lsearch -exact $letters $p] + 1}] end] {
            lassign [dict get $table $q] sumxq sumyq countq
            set nx [expr {$sumxp * $countq - $sumxq * $countp}]
            set ny [expr {$sumyp * $countq - $sumyq * $countp}]
            set denominator [expr {$countp * $countq}]
            set square [expr {$nx * $nx + $ny * $ny}]

            # distances over different denominators, compared cross-multiplied
            if {$result eq "" ||
                    $square * $bestdenominator * $bestdenominator >
                    $bestsquare * $denominator * $denominator} {
                set result [list $p $q [Fraction $nx $denominator] [Fraction $ny $denominator]]
                set bestsquare $square
                set bestdenominator $denominator
            }
        }
    }
    return $result
}

proc tiles::pattern::Fraction {numerator denominator} {
    set a [expr {abs($numerator)}]
    set b $denominator
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    if {$a == 0} {
        return 0
    }
    set numerator [expr {$numerator / $a}]
    set denominator [expr {$denominator / $a}]
    if {$denominator == 1} {
        return $numerator
    }
    return $numerator/$denominator
}

# GENERATION

# Where every count splits evenly over the rows, each row gets the same share of every letter
# and is drawn as a palindrome, with the letters' priority rotated from row to row, so {4 4}
# in two rows gives ABBA/BAAB. Every row is then centroid-true in x on its own, which also
# cancels a gradient in x that changes with y, and equal shares put every y centroid on the
# middle row.
#
# Otherwise every site and its 180-degree image about the array centre get the same letter.
# Each letter's sites are then their own image, so every centroid lies on the array centre.
# Point symmetry needs every count even, except that one count is odd when the site count is
# odd and that letter takes the centre site. When it is impossible the generator gives up.
# For an even site count nothing is lost, because a centroid-true pattern that fills the
# array puts every centroid on the centre, and with an even row length or row count that
# needs every count even. For an odd site count with three or more odd counts a
# centroid-true pattern can still exist, e.g. counts {3 3 3} in 3 rows as ABC/CAB/BCA, and
# the generator then says that there is none.
#
# Letters are spread by giving each site of the lower half, taken in serpentine order, to
# the letter furthest behind its share, so {2 2} in one row gives ABBA and {2 2} in two rows
# gives AB/BA.
proc tiles::pattern::generate {counts rows} {
    if {[catch {llength $counts} size] || $size < 1 || $size > 26} {
        throw {TILES PATTERN ARGUMENT} "counts {$counts} must be 1 to 26 whole numbers of at least 1"
    }
    set numbers {}
    foreach count $counts {
        if {![Whole $count]} {
            throw {TILES PATTERN ARGUMENT} "counts {$counts} must be 1 to 26 whole numbers of at least 1"
        }
        lappend numbers [Integer $count]
    }
    if {![Whole $rows]} {
        throw {TILES PATTERN ARGUMENT} "rows $rows must be a whole number of at least 1"
    }
    set rows [Integer $rows]
    set none "no centroid-true pattern for counts {$counts} in $rows rows"

    set mirrored [MirroredRows $numbers $rows]
    if {$mirrored ne ""} {
        return $mirrored
    }

    set total [tcl::mathop::+ {*}$numbers]
    if {$total % $rows != 0} {
        throw {TILES PATTERN NONE} $none
    }
    set width [expr {$total / $rows}]

    # centre letter
    set odd {}
    set index 0
    foreach count $numbers {
        if {$count % 2} {
            lappend odd $index
        }
        incr index
    }
    if {[llength $odd] != $total % 2} {
        throw {TILES PATTERN NONE} $none
    }
    set sites [lrepeat $total ""]
    if {[llength $odd] == 1} {
        lset sites [expr {($total - 1) / 2}] [Letter [lindex $odd 0]]
    }

    # lower half in serpentine order
    set half [expr {$total / 2}]
    set order {}
    for {set y 0} {$y < $rows} {incr y} {
        set line {}
        for {set x 0} {$x < $width} {incr x} {
            set site [expr {$y * $width + $x}]
            if {$site < $half} {
                lappend line $site
            }
        }
        if {$y % 2} {
            set line [lreverse $line]
        }
        lappend order {*}$line
    }

    # spread the pairs
    set pairs [lmap count $numbers {expr {$count / 2}}]
    set placed [lrepeat [llength $pairs] 0]
    set position 0
    foreach site $order {
        incr position
        set chosen -1
        set lead 0
        set index 0
        foreach share $pairs done $placed {
            set behind [expr {$share * $position - $done * $half}]
            if {$done < $share && ($chosen < 0 || $behind > $lead)} {
                set chosen $index
                set lead $behind
            }
            incr index
        }
        lset placed $chosen [expr {[lindex $placed $chosen] + 1}]
        lset sites $site [Letter $chosen]
        lset sites [expr {$total - 1 - $site}] [Letter $chosen]
    }

    set result {}
    for {set y 0} {$y < $rows} {incr y} {
        lappend result [join [lrange $sites [expr {$y * $width}] [expr {($y + 1) * $width - 1}]] ""]
    }
    return $result
}

# Rows of equal shares, each a one-row pattern with the letter order rotated by the row
# number, or nothing where a share is not whole or a row has no palindrome.
proc tiles::pattern::MirroredRows {numbers rows} {
    if {$rows < 2} {
        return {}
    }
    set shares {}
    foreach count $numbers {
        if {$count % $rows} {
            return {}
        }
        lappend shares [expr {$count / $rows}]
    }

    set letters [llength $shares]
    set result {}
    for {set y 0} {$y < $rows} {incr y} {
        set order {}
        for {set k 0} {$k < $letters} {incr k} {
            lappend order [expr {($k + $y) % $letters}]
        }
        set rotated [lmap index $order {lindex $shares $index}]
        try {
            set row [generate $rotated 1]
        } trap {TILES PATTERN NONE} {} {
            return {}
        }
        set map {}
        set k 0
        foreach index $order {
            lappend map [Letter $k] [Letter $index]
            incr k
        }
        lappend result [string map $map [lindex $row 0]]
    }
    return $result
}

proc tiles::pattern::Whole {text} {
    expr {[regexp {^[0-9]+$} $text] && [Integer $text] >= 1}
}

# Leading zeros are dropped, because Tcl reads 08 as a faulty octal number.
proc tiles::pattern::Integer {text} {
    set digits [string trimleft $text 0]
    expr {$digits eq "" ? 0 : $digits}
}

proc tiles::pattern::Letter {index} {
    format %c [expr {65 + $index}]
}

# The first letter whose count differs between two rows equally far from the middle, as the
# letter, the lower row and its count, and the upper row and its count, or nothing.
proc tiles::pattern::unmirrored {pattern} {
    set rows [rows $pattern]
    set count [llength $rows]
    for {set low 0} {$low < $count / 2} {incr low} {
        set high [expr {$count - 1 - $low}]
        set below [counts [lindex $rows $low]]
        set above [counts [lindex $rows $high]]
        foreach letter [lsort -unique [concat [dict keys $below] [dict keys $above]]] {
            set a [expr {[dict exists $below $letter] ? [dict get $below $letter] : 0}]
            set b [expr {[dict exists $above $letter] ? [dict get $above $letter] : 0}]
            if {$a != $b} {
                return [list $letter $low $a $high $b]
            }
        }
    }
    return {}
}
