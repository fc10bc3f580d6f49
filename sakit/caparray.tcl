# Placement plan of the int1_caparray MIM units and its plan file

namespace eval sakit::caparray {
    # Drawing rules of the array (um)
    variable rules {
        plate_margin 0.6
        column_space 0.6
        channel 1.2
        track_width 0.4
        track_space 0.8
        via_width 0.2
        via_length 0.61
        pad_margin 0.05
        overlap 0.1
        stack_via 1.9
        strap_width 2.4
        trunk_space 0.6
        strip_width 1.6
        topvia_clearance 1.2
        topvia_size 0.62
        bus_width 1.0
        bus_space 0.6
        bus_clearance 1.0
        pin_length 1.0
    }
    # Records of the plan file and the kind of number each holds
    variable groups {Cs DAC Ci filler ring}
    variable size_kinds {unit_w real unit_l real cs int dac int ci int}
    variable value_kinds {
        columns int rows int core_columns int core_rows int fillers int swaps int dac_inner int
        pitch_x real pitch_y real plate_w real plate_l real
    }
}

proc sakit::caparray::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc sakit::caparray::size {sizes key kind} {
    if {![dict exists $sizes $key]} {
        sakit::fail "int1_caparray.$key = (missing): the capacitor array needs it"
    }
    set value [dict get $sizes $key]
    if {$kind eq "int"} {
        set good [expr {[string is entier -strict $value] && $value >= 1}]
    } else {
        set good [expr {[string is double -strict $value] && $value > 0}]
    }
    if {!$good} {
        sakit::fail "int1_caparray.$key = $value: not a positive number of kind $kind"
    }
    return $value
}

# Candidate cores in the order they are tried: ring-included area first,
# then the squarer core, then the wider one. Sides stay within 1:3 and
# every filler must find a place on the core boundary.
proc sakit::caparray::cores {counts} {
    set total [tcl::mathop::+ {*}$counts]
    set cores {}
    for {set rows 1} {$rows <= $total + 6} {incr rows} {
        set least [expr {max(($total + $rows - 1) / $rows, ($rows + 2) / 3)}]
        for {set columns $least} {$columns <= 3 * $rows} {incr columns} {
            if {max($columns - 2, 0) * max($rows - 2, 0) > $total} {
                break
            }
            lappend cores [list [expr {($columns + 2) * ($rows + 2)}] [expr {abs($columns - $rows)}] \
                [expr {$rows > $columns}] $columns $rows]
        }
    }
    foreach index {2 1 0} {
        set cores [lsort -integer -index $index $cores]
    }
    set result {}
    foreach core $cores {
        lappend result [lrange $core 3 4]
    }
    return $result
}

# Any odd count, fillers included, needs odd sides, because along an even
# side every doubled coordinate is odd. A single filler can never be
# centred, as the centre cell is not on the boundary.
proc sakit::caparray::centrable {counts columns rows} {
    set fillers [expr {$columns * $rows - [tcl::mathop::+ {*}$counts]}]
    if {$fillers == 1} {
        return 0
    }
    if {$columns % 2 == 0 || $rows % 2 == 0} {
        foreach count [linsert $counts end $fillers] {
            if {$count % 2 != 0} {
                return 0
            }
        }
    }
    return 1
}

# Core grid and its centred arrangement, from the first candidate that can
# be centred. Without one, the smallest candidate is returned with an empty
# arrangement, so that its offsets can be named.
proc sakit::caparray::choose {counts} {
    set cores [sakit::caparray::cores $counts]
    foreach core $cores {
        lassign $core columns rows
        if {![sakit::caparray::centrable $counts $columns $rows]} {
            continue
        }
        try {
            return [list $columns $rows [sakit::caparray::arrange $counts $columns $rows 1]]
        } trap {CAPARRAY PLAN} {} {}
    }
    return [list {*}[lindex $cores 0] {}]
}

proc sakit::caparray::core {counts} {
    return [lrange [sakit::caparray::choose $counts] 0 1]
}

proc sakit::caparray::before {first second} {
    foreach a $first b $second {
        if {$a < $b} {
            return 1
        }
        if {$a > $b} {
            return 0
        }
    }
    return 0
}

# Neighbours of core cell k, diagonals included, already in group g
proc sakit::caparray::alike {group columns rows k g} {
    set i [expr {$k % $columns}]
    set j [expr {$k / $columns}]
    set alike 0
    foreach {di dj} {-1 0 1 0 0 -1 0 1 -1 -1 -1 1 1 -1 1 1} {
        set ni [expr {$i + $di}]
        set nj [expr {$j + $dj}]
        if {$ni >= 0 && $nj >= 0 && $ni < $columns && $nj < $rows && [lindex $group [expr {$nj * $columns + $ni}]] eq $g} {
            incr alike
        }
    }
    return $alike
}

# Interior cells next to boundary cell k, with their mirrors. A filler
# there spoils them all for the DAC, which prefers mirror pairs of cells
# away from fillers.
proc sakit::caparray::shadow {columns rows k} {
    set cells [expr {$columns * $rows}]
    set i [expr {$k % $columns}]
    set j [expr {$k / $columns}]
    set shadow {}
    foreach {di dj} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
        set ni [expr {$i + $di}]
        set nj [expr {$j + $dj}]
        if {$ni > 0 && $nj > 0 && $ni < $columns - 1 && $nj < $rows - 1} {
            set n [expr {$nj * $columns + $ni}]
            lappend shadow $n [expr {$cells - 1 - $n}]
        }
    }
    return $shadow
}

# Fillers sit on the core boundary, next to the ring that ties them to VSS.
# An odd count keeps a zero sum only through three boundary cells whose
# coordinates add up to zero. The triple and then each mirror pair are
# taken where they cost the DAC the fewest interior cells, corners first
# on a tie.
proc sakit::caparray::fillers {columns rows xs ys edge fillers} {
    set cells [expr {$columns * $rows}]
    set group [lrepeat $cells ""]
    set candidates [list 0 [expr {$cells - 1}] [expr {$columns - 1}] [expr {$cells - $columns}]]
    for {set k 0} {$k < $cells} {incr k} {
        if {[lindex $edge $k] && $k ni $candidates} {
            lappend candidates $k
        }
    }
    set index 0
    foreach k $candidates {
        set at([lindex $xs $k],[lindex $ys $k]) $k
        set rank($k) [incr index]
        set shadow($k) [sakit::caparray::shadow $columns $rows $k]
    }
    set lost [dict create]
    set left $fillers

    if {$left % 2 != 0 && $left >= 3} {
        set best {}
        foreach p $candidates {
            foreach q $candidates {
                if {$rank($q) <= $rank($p)} {
                    continue
                }
                set x [expr {-[lindex $xs $p] - [lindex $xs $q]}]
                set y [expr {-[lindex $ys $p] - [lindex $ys $q]}]
                if {![info exists at($x,$y)] || $rank($at($x,$y)) <= $rank($q)} {
                    continue
                }
                set r $at($x,$y)
                set triple [list $p $q $r]
                set cost [llength [lsort -unique [concat $shadow($p) $shadow($q) $shadow($r)]]]
                if {$best eq "" || $cost < [lindex $best 0]} {
                    set best [list $cost $triple]
                }
            }
        }
        if {$best ne ""} {
            foreach k [lindex $best 1] {
                lset group $k filler
                foreach n $shadow($k) {
                    dict set lost $n 1
                }
            }
            incr left -3
        }
    }

    while {$left >= 2} {
        set best {}
        foreach k $candidates {
            set mirror [expr {$cells - 1 - $k}]
            if {$mirror == $k || [lindex $group $k] ne "" || [lindex $group $mirror] ne ""} {
                continue
            }
            set cost 0
            foreach n [lsort -unique $shadow($k)] {
                incr cost [expr {![dict exists $lost $n]}]
            }
            if {$best eq "" || $cost < [lindex $best 0]} {
                set best [list $cost $k $mirror]
            }
        }
        if {$best eq ""} {
            break
        }
        foreach k [lrange $best 1 2] {
            lset group $k filler
            foreach n $shadow($k) {
                dict set lost $n 1
            }
        }
        incr left -2
    }

    foreach k $candidates {
        if {$left > 0 && [lindex $group $k] eq ""} {
            lset group $k filler
            incr left -1
        }
    }
    if {$left > 0} {
        return -code error -errorcode {CAPARRAY PLAN} "no room on the core boundary for $fillers fillers"
    }
    return $group
}

# Doubled coordinates, boundary flags and fillers of a core, then the
# groups, with the DAC kept inside where that works. With exact set, only
# a centred arrangement is accepted.
proc sakit::caparray::arrange {counts columns rows exact} {
    set cells [expr {$columns * $rows}]
    set fillers [expr {$cells - [tcl::mathop::+ {*}$counts]}]
    for {set k 0} {$k < $cells} {incr k} {
        set i [expr {$k % $columns}]
        set j [expr {$k / $columns}]
        lappend xs [expr {2 * $i - ($columns - 1)}]
        lappend ys [expr {2 * $j - ($rows - 1)}]
        lappend edge [expr {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1}]
    }
    set start [sakit::caparray::fillers $columns $rows $xs $ys $edge $fillers]

    foreach restrict {1 0} {
        try {
            return [list $xs $ys $edge {*}[sakit::caparray::assign $start $counts $columns $rows $xs $ys $edge $restrict [expr {!$exact}]]]
        } trap {CAPARRAY PLAN} {message} {}
    }
    return -code error -errorcode {CAPARRAY PLAN} $message
}

proc sakit::caparray::centroid_cost {sums counts} {
    set cost 0.0
    foreach {x y} $sums count $counts {
        set cost [expr {$cost + ($x * $x + $y * $y) / double($count * $count)}]
    }
    return $cost
}

proc sakit::caparray::sums {group xs ys} {
    set sums {0 0 0 0 0 0}
    foreach g $group x $xs y $ys {
        if {$g ne "filler"} {
            lset sums [expr {2 * $g}] [expr {[lindex $sums [expr {2 * $g}]] + $x}]
            lset sums [expr {2 * $g + 1}] [expr {[lindex $sums [expr {2 * $g + 1}]] + $y}]
        }
    }
    return $sums
}

# Cells open to DAC units: inner ones are off the core boundary, clean
# ones also away from fillers. A neighbour's top plate adds about 0.05 fF
# to a unit's own capacitance, so only units with active neighbours all
# round match each other. Without restrict, or without room for the DAC
# inside, every cell is open.
proc sakit::caparray::inner {group columns rows edge restrict dac} {
    set cells [llength $group]
    set inner {}
    set clean {}
    for {set k 0} {$k < $cells} {incr k} {
        set i [expr {$k % $columns}]
        set j [expr {$k / $columns}]
        set good [expr {![lindex $edge $k]}]
        lappend inner $good
        foreach {di dj} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni >= 0 && $nj >= 0 && $ni < $columns && $nj < $rows && [lindex $group [expr {$nj * $columns + $ni}]] eq "filler"} {
                set good 0
            }
        }
        lappend clean $good
    }
    if {!$restrict || [tcl::mathop::+ {*}$inner] < $dac} {
        set inner [lrepeat $cells 1]
        set clean $inner
    }
    return [list $inner $clean]
}

# A zero-sum triple of pair cells and its mirror, for two odd groups that
# find no centre cell. The side for the DAC must lie on inner cells. We
# take the triple with a clean DAC side, then the one that hands the fewest
# inner cells to Cs and Ci, then the one farthest out. Far out, the cells
# next to the centre stay in mirror pairs, so the DAC numbering starts on
# a pair.
proc sakit::caparray::couple {group xs ys inner clean pairs dac_side} {
    set cells [llength $group]
    set free {}
    foreach k $pairs {
        lappend free $k [expr {$cells - 1 - $k}]
    }
    set free [lsort -integer $free]
    foreach k $free {
        set at([lindex $xs $k],[lindex $ys $k]) $k
    }
    set best {}
    foreach p $free {
        foreach q $free {
            if {$q <= $p} {
                continue
            }
            set x [expr {-[lindex $xs $p] - [lindex $xs $q]}]
            set y [expr {-[lindex $ys $p] - [lindex $ys $q]}]
            if {![info exists at($x,$y)] || $at($x,$y) <= $q} {
                continue
            }
            set triple [list $p $q $at($x,$y)]
            set mirror {}
            foreach k $triple {
                lappend mirror [expr {$cells - 1 - $k}]
            }
            foreach {side other} [list $triple $mirror $mirror $triple] {
                set waste 0
                set unclean 0
                set nearest {}
                foreach k $side {
                    set norm [expr {[lindex $xs $k] ** 2 + [lindex $ys $k] ** 2}]
                    if {$nearest eq "" || $norm < $nearest} {
                        set nearest $norm
                    }
                    if {$dac_side} {
                        if {![lindex $inner $k]} {
                            set waste -1
                            break
                        }
                        incr unclean [expr {![lindex $clean $k]}]
                    } else {
                        incr waste [lindex $inner $k]
                    }
                }
                if {$waste < 0} {
                    continue
                }
                foreach k $other {
                    incr waste [lindex $inner $k]
                }
                set key [list $unclean $waste [expr {-$nearest}]]
                if {$best eq "" || [sakit::caparray::before $key [lindex $best 0]]} {
                    set best [list $key $side $other]
                }
            }
        }
    }
    if {$best eq ""} {
        return -code error -errorcode {CAPARRAY PLAN} "no zero-sum triple left"
    }
    return [lrange $best 1 2]
}

# Centred assignment. Every cell that is not in a free mirror pair belongs
# to an odd atom: the centre cell, or the three cells left by a filler
# triple. Each group of odd count takes an odd number of atoms and a group
# of even count an even number, and where the atoms do not go round, one
# more zero-sum triple and its mirror are cut out of the pairs. The rest
# are dealt in pairs, so every sum is zero by construction.
proc sakit::caparray::centred {group counts columns rows xs ys inner clean pairs singles} {
    set cells [llength $group]
    set centre [expr {$cells % 2 ? ($cells - 1) / 2 : -1}]

    # Atoms fixed by the fillers
    set atoms {}
    set rest {}
    foreach k $singles {
        if {$k == $centre} {
            lappend atoms [list $k]
        } else {
            lappend rest $k
        }
    }
    if {[llength $rest] > 0} {
        set x 0
        set y 0
        foreach k $rest {
            incr x [lindex $xs $k]
            incr y [lindex $ys $k]
        }
        if {[llength $rest] != 3 || $x != 0 || $y != 0} {
            return -code error -errorcode {CAPARRAY PLAN} "fillers off the centre"
        }
        lappend atoms $rest
    }

    # Owners of the atoms, ranked. The centre goes to the largest odd group
    # where it can, which leaves the DAC a triple and pairs when
    # Cs and Ci are odd too.
    set odd {}
    foreach g [lsort -integer -decreasing -indices $counts] {
        if {[lindex $counts $g] % 2 != 0} {
            lappend odd $g
        }
    }
    set options {}
    foreach couple {0 1} {
        set sizes {}
        foreach atom $atoms {
            lappend sizes [llength $atom]
        }
        if {$couple} {
            lappend sizes 3 3
        }
        set n [llength $sizes]
        for {set code 0} {$code < 3 ** $n} {incr code} {
            set owners {}
            set rest $code
            for {set a 0} {$a < $n} {incr a} {
                lappend owners [expr {$rest % 3}]
                set rest [expr {$rest / 3}]
            }
            if {$couple} {
                lassign [lrange $owners end-1 end] first second
                if {$first == $second || $second == 1 || ($first != 1 && $first > $second)} {
                    continue
                }
            }
            set taken {0 0 0}
            set held {0 0 0}
            set good 1
            foreach owner $owners size $sizes atom [concat $atoms {{} {}}] {
                if {$owner eq ""} {
                    break
                }
                lset taken $owner [expr {[lindex $taken $owner] + $size}]
                lset held $owner [expr {[lindex $held $owner] + 1}]
                foreach k $atom {
                    if {$owner == 1 && ![lindex $inner $k]} {
                        set good 0
                    }
                }
            }
            foreach count $counts size $taken {
                if {$size > $count || ($count - $size) % 2 != 0} {
                    set good 0
                }
            }
            if {!$good} {
                continue
            }
            set shared 0
            foreach number $held {
                incr shared [expr {$number > 1}]
            }
            set rank 0
            if {[llength $atoms] > 0 && [llength [lindex $atoms 0]] == 1} {
                set rank [lsearch -exact $odd [lindex $owners 0]]
                if {$rank < 0} {
                    set rank 3
                }
            }
            lappend options [list [list $couple $shared $rank] $owners]
        }
    }
    foreach index {2 1 0} {
        set options [lsort -integer -index [list 0 $index] $options]
    }

    # First option whose pairs can be dealt
    foreach option $options {
        lassign $option key owners
        set trial $group
        set need $counts
        set left $pairs
        set placed $atoms
        if {[lindex $key 0]} {
            lassign [lrange $owners end-1 end] first second
            try {
                set couple [sakit::caparray::couple $group $xs $ys $inner $clean $pairs [expr {$first == 1}]]
            } trap {CAPARRAY PLAN} {} {
                continue
            }
            lappend placed {*}$couple
            foreach k [lindex $couple 0] {
                set left [lsearch -all -inline -not -exact $left [expr {min($k, $cells - 1 - $k)}]]
            }
        }
        foreach atom $placed owner $owners {
            foreach k $atom {
                lset trial $k $owner
            }
            lset need $owner [expr {[lindex $need $owner] - [llength $atom]}]
        }
        set quota {}
        foreach n $need {
            lappend quota [expr {$n / 2}]
        }
        lappend quota 0
        try {
            return [sakit::caparray::deal $trial $left $quota {} $inner $clean $columns $rows]
        } trap {CAPARRAY PLAN} {} {}
    }
    return -code error -errorcode {CAPARRAY PLAN} "no centred assignment"
}

# Pairs dealt in raster order by largest remaining share, less a penalty
# for each neighbour already in the same group. Without the penalty a
# share pattern that divides the row length makes stripes. Quota 3 is for
# pairs split between the two waiting groups. The DAC takes an inner pair
# that is not clean only when the clean pairs left cannot cover its need,
# and the other groups leave it the pairs it needs of either kind.
proc sakit::caparray::deal {group pairs quota waiting inner clean columns rows} {
    set cells [llength $group]
    set steps [llength $pairs]
    if {[tcl::mathop::+ {*}$quota] != $steps} {
        return -code error -errorcode {CAPARRAY PLAN} "pairs do not add up"
    }
    set inner_left 0
    set clean_left 0
    foreach k $pairs {
        incr inner_left [expr {[lindex $inner $k] && [lindex $inner [expr {$cells - 1 - $k}]]}]
        incr clean_left [expr {[lindex $clean $k] && [lindex $clean [expr {$cells - 1 - $k}]]}]
    }
    set dealt {0 0 0 0}
    set step 0
    foreach k $pairs {
        incr step
        set choice -1
        set best_share 0.0
        set mirror [expr {$cells - 1 - $k}]
        set inner_pair [expr {[lindex $inner $k] && [lindex $inner $mirror]}]
        set clean_pair [expr {[lindex $clean $k] && [lindex $clean $mirror]}]
        set inner_needed [expr {[lindex $quota 1] - [lindex $dealt 1]}]
        if {1 in $waiting} {
            incr inner_needed [expr {[lindex $quota 3] - [lindex $dealt 3]}]
        }
        foreach g {0 1 2 3} {
            if {[lindex $dealt $g] >= [lindex $quota $g]} {
                continue
            }
            set wants_inner [expr {$g == 1 || ($g == 3 && 1 in $waiting)}]
            if {$wants_inner && (!$inner_pair || (!$clean_pair && $inner_needed <= $clean_left))} {
                continue
            }
            if {!$wants_inner && (($inner_pair && $inner_needed >= $inner_left) || ($clean_pair && $inner_needed >= $clean_left))} {
                continue
            }
            set share [expr {[lindex $quota $g] * double($step) / $steps - [lindex $dealt $g]}]
            if {$g == 3} {
                set alike [expr {[sakit::caparray::alike $group $columns $rows $k [lindex $waiting 0]] \
                    + [sakit::caparray::alike $group $columns $rows $mirror [lindex $waiting 1]]}]
            } else {
                set alike [expr {[sakit::caparray::alike $group $columns $rows $k $g] \
                    + [sakit::caparray::alike $group $columns $rows $mirror $g]}]
            }
            set share [expr {$share - 0.15 * $alike}]
            if {$choice < 0 || $share > $best_share + 1e-9} {
                set choice $g
                set best_share $share
            }
        }
        if {$choice < 0} {
            return -code error -errorcode {CAPARRAY PLAN} "no inner cell left"
        }
        incr inner_left -$inner_pair
        incr clean_left -$clean_pair
        lset dealt $choice [expr {[lindex $dealt $choice] + 1}]
        if {$choice == 3} {
            set waiting [lassign $waiting first second]
            lset group $k $first
            lset group $mirror $second
        } else {
            lset group $k $choice
            lset group $mirror $choice
        }
    }
    return $group
}

# Bottom-plate nets of the widest column and the number of columns that
# wide, from counts(g,i) of group g in column i
proc sakit::caparray::widest {columns countsname} {
    upvar 1 $countsname count
    set widest 0
    set many 0
    for {set i 0} {$i < $columns} {incr i} {
        set nets [expr {($count(0,$i) > 0) + ($count(2,$i) > 0) + $count(1,$i)}]
        if {$nets > $widest} {
            set widest $nets
            set many 1
        } elseif {$nets == $widest} {
            incr many
        }
    }
    return [list $widest $many]
}

# Swaps of a DAC mirror pair with a Cs or Ci mirror pair that narrow the
# widest column, because every DAC unit needs its own track and narrow
# units take their column pitch from the tracks. A DAC pair only moves to
# cells at least as clean as its own, and whole pairs keep every sum zero.
proc sakit::caparray::spread {group columns inner clean} {
    set cells [llength $group]
    foreach g {0 1 2 filler} {
        for {set i 0} {$i < $columns} {incr i} {
            set count($g,$i) 0
        }
    }
    for {set k 0} {$k < $cells} {incr k} {
        incr count([lindex $group $k],[expr {$k % $columns}])
    }
    set score [sakit::caparray::widest $columns count]
    for {set round 0} {$round < $cells} {incr round} {
        set dac {}
        set other {}
        for {set k 0} {$k < $cells - 1 - $k} {incr k} {
            set g [lindex $group $k]
            set mirror [expr {$cells - 1 - $k}]
            if {$g ne [lindex $group $mirror] || $g eq "filler"} {
                continue
            }
            set class [expr {[lindex $inner $k] && [lindex $inner $mirror]}]
            incr class [expr {[lindex $clean $k] && [lindex $clean $mirror]}]
            if {$g == 1} {
                lappend dac $k $class
            } else {
                lappend other $k $class
            }
        }
        set best {}
        foreach {p p_class} $dac {
            foreach {q q_class} $other {
                if {$q_class < $p_class} {
                    continue
                }
                set g [lindex $group $q]
                foreach k [list $p [expr {$cells - 1 - $p}]] {
                    incr count(1,[expr {$k % $columns}]) -1
                    incr count($g,[expr {$k % $columns}])
                }
                foreach k [list $q [expr {$cells - 1 - $q}]] {
                    incr count($g,[expr {$k % $columns}]) -1
                    incr count(1,[expr {$k % $columns}])
                }
                set trial [sakit::caparray::widest $columns count]
                if {[sakit::caparray::before $trial $score] && ($best eq "" || [sakit::caparray::before $trial [lindex $best 0]])} {
                    set best [list $trial $p $q]
                }
                foreach k [list $p [expr {$cells - 1 - $p}]] {
                    incr count(1,[expr {$k % $columns}])
                    incr count($g,[expr {$k % $columns}]) -1
                }
                foreach k [list $q [expr {$cells - 1 - $q}]] {
                    incr count($g,[expr {$k % $columns}])
                    incr count(1,[expr {$k % $columns}]) -1
                }
            }
        }
        if {$best eq ""} {
            break
        }
        lassign $best score p q
        set g [lindex $group $q]
        foreach k [list $p [expr {$cells - 1 - $p}]] {
            lset group $k $g
            incr count(1,[expr {$k % $columns}]) -1
            incr count($g,[expr {$k % $columns}])
        }
        foreach k [list $q [expr {$cells - 1 - $q}]] {
            lset group $k 1
            incr count($g,[expr {$k % $columns}]) -1
            incr count(1,[expr {$k % $columns}])
        }
    }
    return $group
}

# Groups 0, 1 and 2 (Cs, DAC, Ci) over the core cells that the fillers
# leave. Core cell k is column k % columns of row k / columns, and it pairs
# with its mirror cells-1-k about the centre. Coordinates are doubled so
# sums stay integer. The centred assignment is tried first. With fallback
# set, a core that cannot be centred gets the nearest arrangement the
# dealing and swaps find, so that its offsets can be named.
proc sakit::caparray::assign {group counts columns rows xs ys edge restrict {fallback 1}} {
    set cells [llength $group]
    lassign [sakit::caparray::inner $group $columns $rows $edge $restrict [lindex $counts 1]] inner clean
    set inside [expr {[tcl::mathop::+ {*}$inner] < $cells}]

    # Mirror pairs and single cells
    set pairs {}
    set singles {}
    for {set k 0} {$k < $cells} {incr k} {
        set mirror [expr {$cells - 1 - $k}]
        if {[lindex $group $k] ne "" || ($k > $mirror && [lindex $group $mirror] eq "")} {
            continue
        }
        if {$k == $mirror || [lindex $group $mirror] ne ""} {
            lappend singles $k
        } else {
            lappend pairs $k
        }
    }
    set ordered {}
    foreach k $singles {
        lappend ordered [list [expr {abs([lindex $xs $k]) + abs([lindex $ys $k])}] $k]
    }
    set singles {}
    foreach item [lsort -integer -index 0 $ordered] {
        lappend singles [lindex $item 1]
    }

    try {
        set centred [sakit::caparray::centred $group $counts $columns $rows $xs $ys $inner $clean $pairs $singles]
        set centred [sakit::caparray::spread $centred $columns $inner $clean]
        set sums [sakit::caparray::sums $centred $xs $ys]
        if {$sums ne {0 0 0 0 0 0}} {
            error "centred assignment left sums $sums"
        }
        return [list $centred $sums 0 $inside]
    } trap {CAPARRAY PLAN} {message} {
        if {!$fallback} {
            return -code error -errorcode {CAPARRAY PLAN} $message
        }
    }

    # Singles go to the odd groups, largest first, and any spare singles two at a time
    set need $counts
    set by_size [lsort -integer -decreasing -indices $counts]
    set odd {}
    foreach g $by_size {
        if {[lindex $counts $g] % 2 != 0} {
            lappend odd $g
        }
    }
    set waiting {}
    foreach g $odd {
        set taken -1
        foreach k $singles {
            if {$g != 1 || [lindex $inner $k]} {
                set taken $k
                break
            }
        }
        if {$taken >= 0} {
            set singles [lsearch -all -inline -not -exact $singles $taken]
            lset group $taken $g
            lset need $g [expr {[lindex $need $g] - 1}]
        } else {
            lappend waiting $g
        }
    }
    while {[llength $singles] >= 2} {
        set placed 0
        foreach g $by_size {
            lassign $singles k1 k2
            if {[llength $singles] >= 2 && [lindex $need $g] >= 2 && ($g != 1 || ([lindex $inner $k1] && [lindex $inner $k2]))} {
                set singles [lrange $singles 2 end]
                lset group $k1 $g
                lset group $k2 $g
                lset need $g [expr {[lindex $need $g] - 2}]
                set placed 1
            }
        }
        if {!$placed} {
            return -code error -errorcode {CAPARRAY PLAN} "single cells left over"
        }
    }

    set quota {}
    foreach g {0 1 2} {
        set n [lindex $need $g]
        if {$g in $waiting} {
            incr n -1
        }
        lappend quota [expr {$n / 2}]
    }
    lappend quota [expr {[llength $waiting] / 2}]
    set group [sakit::caparray::deal $group $pairs $quota $waiting $inner $inner $columns $rows]
    if {"" in $group} {
        return -code error -errorcode {CAPARRAY PLAN} "cells left empty"
    }

    # Swaps that bring every centroid closer to the centre
    set sums [sakit::caparray::sums $group $xs $ys]
    set swaps 0
    for {set round 0} {$round < 4 * $cells} {incr round} {
        set cost [sakit::caparray::centroid_cost $sums $counts]
        if {$cost < 1e-12} {
            break
        }
        set best {}
        for {set u 0} {$u < $cells} {incr u} {
            set a [lindex $group $u]
            for {set v [expr {$u + 1}]} {$v < $cells} {incr v} {
                set b [lindex $group $v]
                if {$a eq $b} {
                    continue
                }
                if {($a eq "filler" || $b eq "filler") && (![lindex $edge $u] || ![lindex $edge $v])} {
                    continue
                }
                if {($a eq "1" && ![lindex $inner $v]) || ($b eq "1" && ![lindex $inner $u])} {
                    continue
                }
                set dx [expr {[lindex $xs $v] - [lindex $xs $u]}]
                set dy [expr {[lindex $ys $v] - [lindex $ys $u]}]
                set trial $sums
                if {$a ne "filler"} {
                    lset trial [expr {2 * $a}] [expr {[lindex $trial [expr {2 * $a}]] + $dx}]
                    lset trial [expr {2 * $a + 1}] [expr {[lindex $trial [expr {2 * $a + 1}]] + $dy}]
                }
                if {$b ne "filler"} {
                    lset trial [expr {2 * $b}] [expr {[lindex $trial [expr {2 * $b}]] - $dx}]
                    lset trial [expr {2 * $b + 1}] [expr {[lindex $trial [expr {2 * $b + 1}]] - $dy}]
                }
                set key [list [::format %.9f [sakit::caparray::centroid_cost $trial $counts]] [expr {abs($dx) + abs($dy)}]]
                if {[lindex $key 0] < $cost - 1e-9 && ($best eq "" || [sakit::caparray::before $key [lindex $best 0]])} {
                    set best [list $key $u $v $trial]
                }
            }
        }
        if {$best eq ""} {
            break
        }
        lassign $best key u v sums
        set a [lindex $group $u]
        lset group $u [lindex $group $v]
        lset group $v $a
        incr swaps
    }

    return [list $group $sums $swaps $inside]
}

# Every group must sit within 10 nm of the array centre. The failure names
# each group that does not, farthest first, on one line even when the
# sizes came from a file with a key on each line.
proc sakit::caparray::check {sizes offsets} {
    set off {}
    dict for {name offset} $offsets {
        lassign $offset dx dy
        set distance [expr {hypot($dx, $dy)}]
        if {$distance > 0.01} {
            lappend off [list $name $distance]
        }
    }
    if {[llength $off] == 0} {
        return
    }
    set named {}
    foreach item [lsort -real -decreasing -index 1 $off] {
        lappend named [::format "%s centroid %.4f um" {*}$item]
    }
    sakit::fail "int1_caparray = [list {*}$sizes]: [join $named {, }] off the array centre"
}

proc sakit::caparray::plan {sizes} {
    variable rules
    set unit_w [sakit::caparray::size $sizes unit_w real]
    set unit_l [sakit::caparray::size $sizes unit_l real]
    set names {cs dac ci}
    set counts {}
    foreach name $names {
        lappend counts [sakit::caparray::size $sizes $name int]
    }
    lassign [sakit::caparray::choose $counts] columns rows arrangement
    if {$arrangement eq ""} {
        try {
            set arrangement [sakit::caparray::arrange $counts $columns $rows 0]
        } trap {CAPARRAY PLAN} {message} {
            sakit::fail "int1_caparray = [list {*}$sizes]: no arrangement on a $columns x $rows core ($message)"
        }
    }
    lassign $arrangement xs ys edge group sums swaps dac_inner
    set cells [expr {$columns * $rows}]
    set fillers [expr {$cells - [tcl::mathop::+ {*}$counts]}]

    # DAC units numbered greedily: the next unit is the one that brings the
    # thermometer prefix sum nearest the centre
    set dac_cells {}
    for {set k 0} {$k < $cells} {incr k} {
        if {[lindex $group $k] eq "1"} {
            lappend dac_cells $k
        }
    }
    set order {}
    set sum_x 0
    set sum_y 0
    while {[llength $dac_cells] > 0} {
        set pick {}
        foreach k $dac_cells {
            set trial_x [expr {$sum_x + [lindex $xs $k]}]
            set trial_y [expr {$sum_y + [lindex $ys $k]}]
            set key [list [expr {$trial_x * $trial_x + $trial_y * $trial_y}] [expr {abs([lindex $xs $k]) + abs([lindex $ys $k])}]]
            if {$pick eq "" || [sakit::caparray::before $key [lindex $pick 0]]} {
                set pick [list $key $k]
            }
        }
        set k [lindex $pick 1]
        lappend order $k
        set sum_x [expr {$sum_x + [lindex $xs $k]}]
        set sum_y [expr {$sum_y + [lindex $ys $k]}]
        set dac_cells [lsearch -all -inline -not -exact $dac_cells $k]
    }

    # Full grid with the dummy ring, bottom row first
    set codes {S D I}
    set grid {}
    for {set j -1} {$j <= $rows} {incr j} {
        set line {}
        for {set i -1} {$i <= $columns} {incr i} {
            if {$i < 0 || $j < 0 || $i >= $columns || $j >= $rows} {
                lappend line R
                continue
            }
            set k [expr {$j * $columns + $i}]
            set g [lindex $group $k]
            if {$g eq "filler"} {
                lappend line F
            } elseif {$g == 1} {
                lappend line D[lsearch -exact $order $k]
            } else {
                lappend line [lindex $codes $g]
            }
        }
        lappend grid $line
    }

    # Bottom-plate tracks, one for each net in a column
    set tracks {}
    set widest 1
    for {set i 0} {$i < $columns} {incr i} {
        set nets {}
        for {set j 0} {$j < $rows} {incr j} {
            set net [sakit::caparray::net [lindex $grid [expr {$j + 1}] [expr {$i + 1}]]]
            if {$net ne "" && $net ni $nets} {
                lappend nets $net
            }
        }
        set nets [lsort -command sakit::caparray::net_order $nets]
        lappend tracks $nets
        if {[llength $nets] > $widest} {
            set widest [llength $nets]
        }
    }

    # Pitches
    set plate_w [expr {$unit_w + 2 * [sakit::caparray::rule plate_margin]}]
    set plate_l [expr {$unit_l + 2 * [sakit::caparray::rule plate_margin]}]
    set track_pitch [expr {[sakit::caparray::rule track_width] + [sakit::caparray::rule track_space]}]
    set pitch_x [expr {max($plate_w + [sakit::caparray::rule column_space], $widest * $track_pitch)}]
    set pitch_x [expr {ceil($pitch_x * 100 - 1e-6) / 100.0}]
    set pitch_y [expr {$plate_l + [sakit::caparray::rule channel]}]

    set offsets {}
    foreach name $names g {0 1 2} {
        set count [lindex $counts $g]
        set dx [expr {[lindex $sums [expr {2 * $g}]] / 2.0 / $count * $pitch_x}]
        set dy [expr {[lindex $sums [expr {2 * $g + 1}]] / 2.0 / $count * $pitch_y}]
        dict set offsets $name [list $dx $dy]
    }
    sakit::caparray::check $sizes $offsets

    return [dict create \
        unit_w $unit_w unit_l $unit_l cs [lindex $counts 0] dac [lindex $counts 1] ci [lindex $counts 2] \
        core_columns $columns core_rows $rows fillers $fillers swaps $swaps dac_inner $dac_inner \
        columns [expr {$columns + 2}] rows [expr {$rows + 2}] \
        plate_w $plate_w plate_l $plate_l pitch_x $pitch_x pitch_y $pitch_y \
        grid $grid tracks $tracks offsets $offsets rules [list {*}$rules]]
}

proc sakit::caparray::net {code} {
    switch -glob -- $code {
        S {return BS}
        I {return BI}
        D* {return BD[string range $code 1 end]}
        default {return ""}
    }
}

proc sakit::caparray::net_order {first second} {
    set rank {BS 0 BI 1}
    set a [expr {[dict exists $rank $first] ? [dict get $rank $first] : 2 + [string range $first 2 end]}]
    set b [expr {[dict exists $rank $second] ? [dict get $rank $second] : 2 + [string range $second 2 end]}]
    return [expr {$a - $b}]
}

# Printable summary of a plan, top row first
proc sakit::caparray::describe {plan} {
    set lines {}
    foreach line [lreverse [dict get $plan grid]] {
        set cells {}
        foreach code $line {
            lappend cells [::format %-4s $code]
        }
        lappend lines [string trimright [join $cells ""]]
    }
    lappend lines [::format "core %d x %d, %d fillers, pitch %.2f x %.2f um" \
        [dict get $plan core_columns] [dict get $plan core_rows] [dict get $plan fillers] \
        [dict get $plan pitch_x] [dict get $plan pitch_y]]
    dict for {name offset} [dict get $plan offsets] {
        lassign $offset dx dy
        lappend lines [::format "%-3s centroid offset dx %+.4f um, dy %+.4f um" $name $dx $dy]
    }
    return [join $lines \n]
}

# The sizes a plan was made from
proc sakit::caparray::sizes {plan} {
    set sizes {}
    foreach name {unit_w unit_l cs dac ci} {
        dict set sizes $name [dict get $plan $name]
    }
    return $sizes
}

# Group and bottom-plate net of a grid code
proc sakit::caparray::unit {code} {
    switch -glob -- $code {
        R {return {ring VSS}}
        F {return {filler VSS}}
        S {return {Cs BS}}
        I {return {Ci BI}}
        default {return [list DAC [sakit::caparray::net $code]]}
    }
}

proc sakit::caparray::format {plan source} {
    variable size_kinds
    variable value_kinds
    set written {int %d real %.6g}
    set lines [list "# Written by sakit plan from $source; rerun it rather than edit" "cell\tint1_caparray"]
    dict for {name kind} $size_kinds {
        lappend lines "size\t$name\t[::format [dict get $written $kind] [dict get $plan $name]]"
    }
    dict for {name value} [dict get $plan rules] {
        lappend lines "rule\t$name\t[::format %.6g $value]"
    }
    dict for {name kind} $value_kinds {
        lappend lines "value\t$name\t[::format [dict get $written $kind] [dict get $plan $name]]"
    }
    dict for {name offset} [dict get $plan offsets] {
        lappend lines [::format "offset\t%s\t%.6f\t%.6f" $name {*}$offset]
    }
    set index 0
    foreach nets [dict get $plan tracks] {
        lappend lines [join [list track [incr index] {*}$nets] \t]
    }
    set row 0
    foreach line [dict get $plan grid] {
        set column 0
        foreach code $line {
            lappend lines [join [list unit $row $column {*}[sakit::caparray::unit $code]] \t]
            incr column
        }
        incr row
    }
    return [join $lines \n]
}

# A field as quoted in a failure: one line, and long ones cut
proc sakit::caparray::shown {text} {
    if {$text eq ""} {
        return (empty)
    }
    set text [string map {\r \\r \t \\t} $text]
    regsub -all {[[:cntrl:]]} $text ? text
    if {[string length $text] > 40} {
        set text "[string range $text 0 36]..."
    }
    return $text
}

# Number written in decimal as the plan file writes it, or "" if not
proc sakit::caparray::number {text kind} {
    if {$kind eq "int"} {
        if {[regexp {^(0|[1-9][0-9]*)$} $text]} {
            return [expr {$text}]
        }
    } elseif {[regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?$} $text]} {
        return [expr {double($text)}]
    }
    return ""
}

proc sakit::caparray::refuse {key path message} {
    sakit::fail "$key = $path: $message"
}

# Plan file back into the dict that sakit::caparray::plan gave. Every
# failure is one line naming the file, the record and its value.
proc sakit::caparray::read {key path} {
    variable rules
    variable groups
    variable size_kinds
    variable value_kinds
    set text [sakit::readtext $key $path]
    set fail [list sakit::caparray::refuse $key $path]
    set kinds [dict create size $size_kinds rule {} value $value_kinds offset {cs real dac real ci real}]
    foreach name [dict keys $rules] {
        dict set kinds rule $name real
    }
    set fields_needed {cell 2 size 3 rule 3 value 3 offset 4 track 2 unit 5}

    # Records, each checked on its own
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        set record [lindex $fields 0]
        set at "line $number"
        if {![dict exists $fields_needed $record]} {
            {*}$fail "$at: unknown record [sakit::caparray::shown $record]"
        }
        set needed [dict get $fields_needed $record]
        if {[llength $fields] != $needed && !($record eq "track" && [llength $fields] > $needed)} {
            {*}$fail "$at: $record record of [llength $fields] fields, not $needed ([sakit::caparray::shown [join $fields { }]])"
        }
        set name [lindex $fields 1]
        set shown_name [sakit::caparray::shown $name]
        switch -- $record {
            cell {
                if {[info exists cell]} {
                    {*}$fail "$at: cell is given twice"
                }
                if {$name ne "int1_caparray"} {
                    {*}$fail "$at: cell $shown_name is not int1_caparray"
                }
                set cell $name
            }
            size - rule - value {
                set table [dict get $kinds $record]
                if {![dict exists $table $name]} {
                    {*}$fail "$at: unknown $record $shown_name"
                }
                if {[info exists found($record,$name)]} {
                    {*}$fail "$at: $record $name is given twice"
                }
                set kind [dict get $table $name]
                set value [sakit::caparray::number [lindex $fields 2] $kind]
                set positive [expr {$record ne "value" || $kind eq "real"}]
                if {$value eq "" || ($positive && $value <= 0)} {
                    set wanted [expr {$kind eq "int" ? "whole number" : "number"}]
                    if {$positive} {
                        set wanted "positive $wanted"
                    }
                    {*}$fail "$at: $record $name = [sakit::caparray::shown [lindex $fields 2]] is not a $wanted in decimal"
                }
                set found($record,$name) $value
            }
            offset {
                if {![dict exists $kinds offset $name]} {
                    {*}$fail "$at: unknown offset $shown_name"
                }
                if {[info exists found(offset,$name)]} {
                    {*}$fail "$at: offset $name is given twice"
                }
                set offset {}
                foreach field [lrange $fields 2 3] {
                    set value [sakit::caparray::number $field real]
                    if {$value eq ""} {
                        {*}$fail "$at: offset $name = [sakit::caparray::shown $field] is not a number in decimal"
                    }
                    lappend offset $value
                }
                set found(offset,$name) $offset
            }
            track {
                set index [sakit::caparray::number $name int]
                if {$index eq ""} {
                    {*}$fail "$at: track column $shown_name is not a whole number in decimal"
                }
                if {[info exists track($index)]} {
                    {*}$fail "$at: track $index is given twice"
                }
                set track($index) [list $number [lrange $fields 2 end]]
            }
            unit {
                set cellat {}
                foreach field [lrange $fields 1 2] {
                    set value [sakit::caparray::number $field int]
                    if {$value eq ""} {
                        {*}$fail "$at: unit row or column [sakit::caparray::shown $field] is not a whole number in decimal"
                    }
                    lappend cellat $value
                }
                lassign $cellat row column
                if {[info exists unit($row,$column)]} {
                    {*}$fail "$at: unit $row $column is given twice"
                }
                lassign [lrange $fields 3 4] group net
                if {$group ni $groups} {
                    {*}$fail "$at: unit $row $column has group [sakit::caparray::shown $group], not one of [join $groups {, }]"
                }
                switch -- $group {
                    Cs {set good [expr {$net eq "BS"}]}
                    Ci {set good [expr {$net eq "BI"}]}
                    DAC {set good [regexp {^BD(0|[1-9][0-9]*)$} $net]}
                    default {set good [expr {$net eq "VSS"}]}
                }
                if {!$good} {
                    {*}$fail "$at: unit $row $column has net [sakit::caparray::shown $net], which is not a net of group $group"
                }
                set unit($row,$column) [list $number $group $net]
            }
        }
    }

    # Records that must all be there
    if {![info exists cell]} {
        {*}$fail "no cell record"
    }
    foreach record {size rule value offset} {
        foreach name [dict keys [dict get $kinds $record]] {
            if {![info exists found($record,$name)]} {
                {*}$fail "no $record $name record"
            }
        }
    }
    set columns $found(value,columns)
    set rows $found(value,rows)
    foreach {outer inner} {columns core_columns rows core_rows} {
        if {$found(value,$outer) != $found(value,$inner) + 2} {
            {*}$fail "value $outer = $found(value,$outer), not $inner $found(value,$inner) and the ring"
        }
    }

    # Unit grid: every cell once, the ring round the edge and the counts as sized
    foreach name [array names unit] {
        lassign [split $name ,] row column
        if {$row >= $rows || $column >= $columns} {
            {*}$fail "line [lindex $unit($name) 0]: unit $row $column is outside the $columns x $rows grid"
        }
    }
    set tally [dict create Cs 0 DAC 0 Ci 0 filler 0 ring 0]
    set numbers {}
    set grid {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            if {![info exists unit($row,$column)]} {
                {*}$fail "unit $row $column is missing"
            }
            lassign $unit($row,$column) number group net
            set edge [expr {$row == 0 || $column == 0 || $row == $rows - 1 || $column == $columns - 1}]
            if {$edge != ($group eq "ring")} {
                set where [expr {$edge ? "on the dummy ring" : "inside the dummy ring"}]
                {*}$fail "line $number: unit $row $column of group $group is $where"
            }
            dict incr tally $group
            switch -- $group {
                ring {lappend line R}
                filler {lappend line F}
                Cs {lappend line S}
                Ci {lappend line I}
                DAC {
                    set unitnumber [string range $net 2 end]
                    if {$unitnumber >= $found(size,dac)} {
                        {*}$fail "line $number: unit $row $column has net $net, past the $found(size,dac) DAC units"
                    }
                    if {$unitnumber in $numbers} {
                        {*}$fail "line $number: unit $row $column has net $net, which another unit has"
                    }
                    lappend numbers $unitnumber
                    lappend line D$unitnumber
                }
            }
        }
        lappend grid $line
    }
    foreach {group count} [list Cs $found(size,cs) DAC $found(size,dac) Ci $found(size,ci) filler $found(value,fillers)] {
        if {[dict get $tally $group] != $count} {
            {*}$fail "group $group has [dict get $tally $group] units, not the $count sized"
        }
    }

    # Tracks: each core column once, with the nets of its units in order
    foreach index [array names track] {
        if {$index < 1 || $index > $columns - 2} {
            {*}$fail "line [lindex $track($index) 0]: track $index is not a core column (1 to [expr {$columns - 2}])"
        }
    }
    set tracks {}
    for {set index 1} {$index <= $columns - 2} {incr index} {
        if {![info exists track($index)]} {
            {*}$fail "no track $index record"
        }
        lassign $track($index) number nets
        set expected {}
        for {set row 1} {$row < $rows - 1} {incr row} {
            set net [sakit::caparray::net [lindex $grid $row $index]]
            if {$net ne "" && $net ni $expected} {
                lappend expected $net
            }
        }
        set expected [lsort -command sakit::caparray::net_order $expected]
        if {$nets ne $expected} {
            {*}$fail "line $number: track $index has nets [sakit::caparray::shown [join $nets { }]], its units give [sakit::caparray::shown [join $expected { }]]"
        }
        lappend tracks $nets
    }

    set plan {}
    foreach name {unit_w unit_l cs dac ci} {
        dict set plan $name $found(size,$name)
    }
    foreach name {core_columns core_rows fillers swaps dac_inner columns rows plate_w plate_l pitch_x pitch_y} {
        dict set plan $name $found(value,$name)
    }
    set offsets {}
    foreach name {cs dac ci} {
        dict set offsets $name $found(offset,$name)
    }
    set planrules {}
    foreach name [dict keys $rules] {
        dict set planrules $name $found(rule,$name)
    }
    dict set plan grid $grid
    dict set plan tracks $tracks
    dict set plan offsets $offsets
    dict set plan rules $planrules
    return $plan
}
