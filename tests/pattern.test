package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tiles pattern.tcl]

# Every site and its 180-degree image hold the same letter.
proc point_symmetric {pattern} {
    set sites [split [join $pattern ""] ""]
    expr {$sites eq [lreverse $sites]}
}

# Every row is a palindrome and holds the same count of each letter.
proc mirrored_rows {pattern} {
    set shares {}
    foreach row $pattern {
        if {$row ne [string reverse $row]} {return 0}
        lappend shares [tiles::pattern::counts $row]
    }
    expr {[llength [lsort -unique $shares]] == 1}
}

# ROWS AND COUNTS

test pattern-rows-1.0 {rows are returned bottom to top} -body {
    tiles::pattern::rows {ABBA BAAB}
} -result {ABBA BAAB}

test pattern-rows-1.1 {ragged rows fail} -body {
    tiles::pattern::rows {ABBA BAA}
} -returnCodes error -match exact -result "rows differ in length (row 0 has 4 sites, row 1 has 3)"

test pattern-rows-1.2 {a lower-case letter fails} -body {
    tiles::pattern::rows {ABbA}
} -returnCodes error -match exact \
    -result "row 0 (ABbA) holds a character other than the letters A to Z and ."

test pattern-rows-1.3 {an empty pattern fails} -body {
    tiles::pattern::rows {}
} -returnCodes error -match exact -result "pattern has no rows"

test pattern-rows-1.4 {an empty row fails} -body {
    tiles::pattern::rows {AB {}}
} -returnCodes error -match exact -result "row 1 is empty"

test pattern-rows-1.5 {a garbled list fails} -body {
    tiles::pattern::rows "\{AB"
} -returnCodes error -match exact -result "pattern is not a well-formed Tcl list"

test pattern-counts-1.0 {empty sites are not counted} -body {
    tiles::pattern::counts {AB.BA C...C}
} -result {A 2 B 2 C 2}

test pattern-sums-1.0 {sums of x and y per letter} -body {
    tiles::pattern::sums {ABBA BAAB}
} -result {A {6 2 4} B {6 2 4}}

test pattern-sums-1.1 {empty sites still advance x} -body {
    tiles::pattern::sums {.A B.}
} -result {A {1 0 1} B {0 1 1}}

# CENTROIDS

test pattern-centroid-1.0 {ABBA is centroid-true} -body {
    tiles::pattern::centroid_true {ABBA}
} -result 1

test pattern-centroid-1.1 {AABB is not} -body {
    tiles::pattern::centroid_true {AABB}
} -result 0

test pattern-centroid-1.2 {ABBA/BAAB is centroid-true} -body {
    tiles::pattern::centroid_true {ABBA BAAB}
} -result 1

test pattern-centroid-1.3 {one unit moved by one site breaks it} -body {
    tiles::pattern::centroid_true {ABB.A}
} -result 0

test pattern-centroid-1.4 {one unit moved to the other row breaks it} -body {
    tiles::pattern::centroid_true {ABBA BABA}
} -result 0

test pattern-centroid-1.5 {three devices, every pair compared} -body {
    list [tiles::pattern::centroid_true {CABCCBAC}] [tiles::pattern::centroid_true {CABCCABC}]
} -result {1 0}

# WORST PAIR

test pattern-worst-1.0 {A to C is the worse pair} -body {
    tiles::pattern::worst {AB.C}
} -result {A C -3 0}

test pattern-worst-1.1 {A to B is the worse pair when B and C trade places} -body {
    tiles::pattern::worst {AC.B}
} -result {A B -3 0}

test pattern-worst-1.2 {distances over different counts are compared exactly} -body {
    tiles::pattern::worst {AABC}
} -result {A C -5/2 0}

test pattern-worst-1.3 {B to C is the worse pair when B and A trade places} -body {
    tiles::pattern::worst {BAAC}
} -result {B C -3 0}

test pattern-worst-1.4 {fractions and both axes} -body {
    tiles::pattern::worst {AA. ..B}
} -result {A B -3/2 -1}

test pattern-worst-1.5 {a centroid-true pattern gives zero} -body {
    tiles::pattern::worst {ABBA BAAB}
} -result {A B 0 0}

test pattern-worst-1.6 {one letter gives no pair} -body {
    tiles::pattern::worst {AAAA}
} -result {}

# GENERATION

test pattern-generate-1.0 {{2 2} in one row} -body {
    tiles::pattern::generate {2 2} 1
} -result {ABBA}

test pattern-generate-1.1 {{4 4} in two rows has mirrored rows} -body {
    mirrored_rows [tiles::pattern::generate {4 4} 2]
} -result 1

test pattern-generate-1.2 {{4 4} in two rows as ABBA/BAAB} -body {
    tiles::pattern::generate {4 4} 2
} -result {ABBA BAAB}

test pattern-generate-1.3 {ABBA/BAAB is not point-symmetric} -body {
    point_symmetric {ABBA BAAB}
} -result 0

test pattern-generate-1.4 {{1 4} in one row puts A in the centre} -body {
    tiles::pattern::generate {1 4} 1
} -result {BBABB}

test pattern-generate-1.5 {{1 2 4} in one row} -body {
    tiles::pattern::generate {1 2 4} 1
} -result {CBCACBC}

test pattern-generate-1.6 {{2 2} in two rows gives the cross quad} -body {
    tiles::pattern::generate {2 2} 2
} -result {AB BA}

test pattern-generate-1.7 {{8 8} in four rows alternates the mirrored rows} -body {
    tiles::pattern::generate {8 8} 4
} -result {ABBA BAAB ABBA BAAB}

test pattern-generate-1.8 {{6 6 6} in three rows rotates the letters from row to row} -body {
    tiles::pattern::generate {6 6 6} 3
} -result {ABCCBA BCAACB CABBAC}

test pattern-generate-1.9 {{4 12} in four rows has odd shares, so it falls back to point symmetry} -body {
    set pattern [tiles::pattern::generate {4 12} 4]
    list [mirrored_rows $pattern] [point_symmetric $pattern]
} -result {0 1}

test pattern-generate-2.0 {generated patterns are full, mirrored or point-symmetric, and centroid-true} -body {
    set faults {}
    foreach {counts rows} {
        {2 2} 1  {4 4} 2  {1 4} 1  {1 2 4} 1  {1 2 4} 7  {2 2} 2  {2 2 4} 1
        {3 4} 1  {1 8} 3  {1 2 4 8 16} 1  {4 12} 4  {2 4 6 4} 4  {6} 2  {5 10 10} 5
    } {
        set pattern [tiles::pattern::generate $counts $rows]
        set expected {}
        set index 0
        foreach count $counts {
            lappend expected [format %c [expr {65 + $index}]] $count
            incr index
        }
        if {[llength $pattern] != $rows || [tiles::pattern::counts $pattern] ne $expected ||
                !([point_symmetric $pattern] || [mirrored_rows $pattern]) ||
                ![tiles::pattern::centroid_true $pattern]} {
            lappend faults [list $counts $rows $pattern]
        }
    }
    set faults
} -result {}

test pattern-generate-3.0 {{1 1} in one row of two sites has no answer} -body {
    tiles::pattern::generate {1 1} 1
} -returnCodes error -match exact -result "no centroid-true pattern for counts {1 1} in 1 rows"

test pattern-generate-3.1 {the two one-row orders of {1 1} are indeed off centre} -body {
    list [tiles::pattern::centroid_true {AB}] [tiles::pattern::centroid_true {BA}]
} -result {0 0}

test pattern-generate-3.2 {an odd count on an even site count has no answer} -body {
    tiles::pattern::generate {3 5} 2
} -returnCodes error -match exact -result "no centroid-true pattern for counts {3 5} in 2 rows"

test pattern-generate-3.3 {sites that do not fill equal rows have no answer} -body {
    tiles::pattern::generate {2 3} 2
} -returnCodes error -match exact -result "no centroid-true pattern for counts {2 3} in 2 rows"

test pattern-generate-3.4 {{1 1 1} in one row has no answer} -body {
    tiles::pattern::generate {1 1 1} 1
} -returnCodes error -match exact -result "no centroid-true pattern for counts {1 1 1} in 1 rows"

# Point symmetry cannot hold three odd counts, yet the Latin square ABC/CAB/BCA is
# centroid-true (each letter has x and y sums of 3 over 3 sites), so here the generator
# is stricter than the existence of a pattern.
test pattern-generate-4.0 {{3 3 3} in three rows is refused} -body {
    tiles::pattern::generate {3 3 3} 3
} -returnCodes error -match exact -result "no centroid-true pattern for counts {3 3 3} in 3 rows"

test pattern-generate-4.1 {while ABC/CAB/BCA is centroid-true} -body {
    tiles::pattern::centroid_true {ABC CAB BCA}
} -result 1

test pattern-generate-5.0 {a zero count fails} -body {
    tiles::pattern::generate {0 2} 1
} -returnCodes error -match exact -result "counts {0 2} must be 1 to 26 whole numbers of at least 1"

test pattern-generate-5.1 {no counts fail} -body {
    tiles::pattern::generate {} 1
} -returnCodes error -match exact -result "counts {} must be 1 to 26 whole numbers of at least 1"

test pattern-generate-5.2 {zero rows fail} -body {
    tiles::pattern::generate {2 2} 0
} -returnCodes error -match exact -result "rows 0 must be a whole number of at least 1"

test pattern-generate-5.3 {27 devices fail} -body {
    tiles::pattern::generate [lrepeat 27 2] 1
} -returnCodes error -match glob -result "counts {2 2 *} must be 1 to 26 whole numbers of at least 1"

set failures $::tcltest::numTests(Failed)
# ROWS EQUALLY FAR FROM THE MIDDLE
test pattern-mirrored-1.0 {rows with equal counts about the middle pass} -body {
    list [tiles::pattern::unmirrored {ABBA BAAB}] [tiles::pattern::unmirrored {ABBA}] \
        [tiles::pattern::unmirrored {AB.BA C...C AB.BA}]
} -result {{} {} {}}

test pattern-mirrored-1.1 {every generated pattern passes} -body {
    lmap {counts rows} {{2 2 4 8 16 32} 8 {2 2 2 2 4 4 8 8 16 16} 2 {2 4 8} 2 {1 4} 1 {4 4} 2} {
        tiles::pattern::unmirrored [tiles::pattern::generate $counts $rows]
    }
} -result {{} {} {} {} {}}

test pattern-mirrored-1.2 {more of a letter in the lower row is named} -body {
    tiles::pattern::unmirrored {BA.. AB.. ABBA}
} -result {A 0 1 2 2}

test pattern-mirrored-1.3 {more of a letter in the upper row is named} -body {
    tiles::pattern::unmirrored {ABBA AB.. BA..}
} -result {A 0 2 2 1}

test pattern-mirrored-1.4 {a letter missing from one row counts as none there} -body {
    tiles::pattern::unmirrored {AB.. BA.. ..BB AB..}
} -result {A 1 1 2 0}

test pattern-mirrored-1.5 {the outer rows are compared first} -body {
    tiles::pattern::unmirrored {AB BA AA BB}
} -result {A 0 1 3 0}

test pattern-mirrored-1.6 {a garbled pattern fails} -body {
    tiles::pattern::unmirrored {ABBA BAA}
} -returnCodes error -match exact -result "rows differ in length (row 0 has 4 sites, row 1 has 3)"

cleanupTests
if {$failures > 0 && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit 1
}
