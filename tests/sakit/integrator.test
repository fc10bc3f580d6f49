source [file join [file dirname [info script]] common.tcl]
lappend auto_path [file join $root sakit]
package require sakit

set all {phase1 gap1 phase2 gap2}

proc rounded {values} {
    lmap value $values {format %.6g $value}
}

proc small {feedforward} {
    set all $::all
    dict create \
        ci [sakit::integrator::capacitor 1e-12 mim feedback around $all] \
        cs [sakit::integrator::capacitor 1e-12 mim input around phase2] \
        ota_in [sakit::integrator::capacitor 0.5e-12 fixed input ota $all 1] \
        ota_out [sakit::integrator::capacitor 0.2e-12 fixed output ota $all 1] \
        load [sakit::integrator::capacitor 0.3e-12 mim output outside phase2] \
        feedforward [sakit::integrator::capacitor 0.1e-12 mim output outside $feedforward]
}

proc find {rows configuration corner} {
    foreach row $rows {
        if {[dict get $row configuration] eq $configuration && [dict get $row corner] == $corner} {
            return $row
        }
    }
}

test row-1 {a row against a hand calculation, phase 2 at 1.1} -body {
    # Cf = 1.1 pF, Cin = 1.1 + 0.5 (fixed) = 1.6 pF, beta = 1.1 / 2.7 = 0.407407
    # C_L = 0.2 (fixed) + 0.33 + 0.11 + 1.1 (1 - 0.407407) = 1.291852 pF, C_L/beta = 3.170909 pF
    set row [find [sakit::integrator::rows [small {phase1 phase2}] phase2] phase2 1.1]
    list [dict get $row role] [dict get $row input] [dict get $row outside] \
        [rounded [list [dict get $row beta] [expr {[dict get $row cl_f] * 1e12}] [expr {[dict get $row cl_over_beta_f] * 1e12}]]]
} -result {integrate {cs ota_in} {load feedforward} {0.407407 1.29185 3.17091}}

test row-2 {a gap at 0.9 against a hand calculation: fixed capacitors do not follow the corner} -body {
    # Cf = 0.9, Cin = 0.5, beta = 0.642857, C_L = 0.2 + 0.9 (1 - 0.642857) = 0.521429
    set row [find [sakit::integrator::rows [small {phase1 phase2}] phase2] gap1 0.9]
    list [dict get $row role] [dict get $row outside] \
        [rounded [list [dict get $row beta] [expr {[dict get $row cl_f] * 1e12}] [expr {[dict get $row cl_over_beta_f] * 1e12}]]]
} -result {gap {} {0.642857 0.521429 0.811111}}

test row-3 {twelve rows in the order phase1, gap1, phase2, gap2, corners rising} -body {
    lmap row [sakit::integrator::rows [small {phase1 phase2}] phase2] {
        list [dict get $row configuration] [dict get $row corner]
    }
} -result {{phase1 0.9} {phase1 1.0} {phase1 1.1} {gap1 0.9} {gap1 1.0} {gap1 1.1} {phase2 0.9} {phase2 1.0} {phase2 1.1} {gap2 0.9} {gap2 1.0} {gap2 1.1}}

test row-4 {a configuration with no feedback capacitor fails} -body {
    set list [small {phase1 phase2}]
    dict set list ci phases phase2
    list [catch {sakit::integrator::rows $list phase2} message] $message
} -result {1 {configuration = phase1: no feedback capacitor is connected}}

test capacitors-1 {a resonator capacitor, which the table does not place yet, stops Sakit by name} -body {
    set spec [sakit::spec::read [file join $root specs reference.tcl]]
    set circuit [sakit::circuit::read [file join $root specs reference_circuit.tcl] 2]
    set unit {side_um 2.0 farads 6.32e-15}
    set units [dict create int1 $unit int2 $unit adder $unit]
    set counts {int1 {cs 15 dac 15 ci 23 g 2} int2 {cs 18 ci 2 b 0} adder {feedback 16 a1 25 a2 3 b3 16}}
    set without [sakit::integrator::capacitors $spec $circuit [dict replace $counts int1 {cs 15 dac 15 ci 23 g 0}] $units]
    list [catch {sakit::integrator::capacitors $spec $circuit $counts $units} message] $message \
        [dict keys [dict get $without int1]]
} -result {1 {g1 = 2 units: resonator capacitors are not in the configuration table yet} {ci cs dac ota_in wiring_in ota_out comp wiring_ota cmfb wiring_out cs_next feedforward}}

test table-1 {C_L,min comes from a gap row when the gap carries less than hold} -body {
    set table [sakit::integrator::table [dict create int1 [small {phase1 phase2}]] {int1 {integrate phase2}}]
    set least [dict get $table int1 cl_min]
    set most [dict get $table int1 cl_over_beta_max]
    list [dict get $least configuration] [dict get $least corner] [dict get $most configuration] [dict get $most corner]
} -result {gap1 0.9 phase2 1.1}

test table-2 {with the gap carrying as much as hold, the first of the equal rows is taken} -body {
    set table [sakit::integrator::table [dict create int1 [small $all]] {int1 {integrate phase2}}]
    set least [dict get $table int1 cl_min]
    list [dict get $least configuration] [dict get $least corner]
} -result {phase1 0.9}

test pick-1 {least and greatest are found with unequal values in both orders, and a tie takes the first} -body {
    set a {configuration a corner 1.0 beta 0.5 cl_f 2.0 cl_over_beta_f 4.0}
    set b {configuration b corner 1.0 beta 0.2 cl_f 1.0 cl_over_beta_f 5.0}
    set c {configuration c corner 1.0 beta 0.5 cl_f 1.0 cl_over_beta_f 2.0}
    lmap {rows key sense} [list [list $a $b] cl_f least [list $b $a] cl_f least \
        [list $a $b] cl_over_beta_f greatest [list $b $a] cl_over_beta_f greatest \
        [list $b $c] cl_f least [list $c $b] cl_f least] {
        dict get [sakit::integrator::pick $rows $key $sense] configuration
    }
} -result {b b b b b c}

test pick-2 {an empty table has no row to pick} -body {
    list [catch {sakit::integrator::pick {} cl_f least} message] $message
} -result {1 {table = (empty): no row to pick the least cl_f from}}

test leak-1 {the finite-gain leak of eq. 3.21 against a hand calculation} -body {
    # A = 100, S = 1.3: 1 + 2.3 / 100 = 1.023, so 1.01 / 1.023 and 1 / 1.023
    rounded [sakit::integrator::leak 100.0 1.3]
} -result {0.987292 0.977517}

test leak-2 {a leaky integrator at very high gain is the ideal one} -body {
    lassign [sakit::integrator::leak 1e12 1.3] alpha gamma
    rounded [sakit::integrator::leaky $alpha $gamma 0.25 0.5]
} -result 0.75

test settled-1 {eq. 3.19 in the linear case, in the slewing case, either sign, and slewing alone} -body {
    # 0.1 V at 1000 V/us never slews: 0.1 (1 - e^-10) = 0.0999955
    # 0.4 V at 200 V/us and tau 1 ns slews for 1 ns to 0.2 V, then
    # 0.2 + 0.2 (1 - e^-2) = 0.372933 after 3 ns; in 0.5 ns it only slews, 0.1 V
    rounded [list [sakit::integrator::settled 1e9 1e-9 10e-9 0.1] [sakit::integrator::settled 2e8 1e-9 3e-9 0.4] \
        [sakit::integrator::settled 2e8 1e-9 3e-9 -0.4] [sakit::integrator::settled 2e8 1e-9 0.5e-9 0.4] \
        [sakit::integrator::settled 2e8 1e-9 1e-9 0.4]]
} -result {0.0999955 0.372933 -0.372933 0.1 0.2}

test settled-2 {the loop update adds the settled step to the state} -body {
    rounded [sakit::integrator::settling 2e8 1e-9 3e-9 0.1 0.4]
} -result 0.472933

test time-1 {time to 0.1% against hand calculations, with and without a switch pole} -body {
    # tau ln 1000 = 6.907755 ns; 1 + ln(0.2 / 0.0004) = 7.214608 ns;
    # plus ln(1 / 0.8) = 0.223144 ns for a 0.2 ns switch
    rounded [list [expr {[sakit::integrator::settle_time 0.1 1e9 1e-9 1e-3 0] * 1e9}] \
        [expr {[sakit::integrator::settle_time 0.4 2e8 1e-9 1e-3 0] * 1e9}] \
        [expr {[sakit::integrator::settle_time 0.4 2e8 1e-9 1e-3 0.2e-9] * 1e9}] \
        [sakit::integrator::settle_time 0.4 2e8 1e-9 1e-3 1e-9]]
} -result {6.90776 7.21461 7.43775 inf}

test slew-1 {the slew rate that goes with tau} -body {
    # 2 / (0.25 x 1 ns x 20) = 400 V/us
    rounded [sakit::integrator::slew 1e-9 0.25 20]
} -result 4e+08

test bisect-1 {a linear and a geometric bisection find the edge} -body {
    lassign [sakit::integrator::bisect linear {apply {x {expr {$x <= 3.0}}}} 10.0 0.0 0.01] linear steps
    lassign [sakit::integrator::bisect geometric {apply {x {expr {$x <= 3e-9}}}} 1e-6 1e-12 [expr {log(1.01)}] 1] geometric
    list [expr {$linear <= 3.0 && $linear > 2.99}] $steps [expr {$geometric <= 3e-9 && $geometric > 3e-9 / 1.01}]
} -result {1 10 1}

test bisect-2 {ends that do not bracket an edge fail naming the search} -body {
    list [catch {sakit::integrator::bisect wide {apply {x {expr 1}}} 10.0 0.0 0.01} one] $one \
        [catch {sakit::integrator::bisect narrow {apply {x {expr 0}}} 10.0 0.0 0.01} two] $two
} -result {1 {search = wide: passes already at 10, so no edge can be found} 1 {search = narrow: fails even at 0, so no edge can be found}}

test bisect-3 {a search that needs 40 steps converges and one that needs 41 fails} -body {
    set predicate {apply {x {expr {$x <= 0.3}}}}
    lassign [sakit::integrator::bisect forty $predicate 1.0 0.0 [expr {pow(2, -40)}]] value steps
    list $steps [catch {sakit::integrator::bisect more $predicate 1.0 0.0 [expr {pow(2, -41)}]} message] $message
} -result {40 1 {search = more: did not converge in 40 steps}}

test stricter-1 {the record needing the greater gm governs, in both orders, and a tie goes to the first} -body {
    list [sakit::requirements::stricter {row {gm_s 2e-3} loop {gm_s 1e-3}}] \
        [sakit::requirements::stricter {row {gm_s 1e-3} loop {gm_s 2e-3}}] \
        [sakit::requirements::stricter {row {gm_s 1e-3} loop {gm_s 1e-3}}] \
        [catch {sakit::requirements::stricter {}} message] $message
} -result {row loop row 1 {requirements = (none): nothing to choose from}}

test switch-1 {the switch time constant of the DAC step against a hand calculation} -body {
    # 2 kohm x 55 fF + 150 ohm x 1.65 pF = 0.11 + 0.2475 ns at 1.1
    set capacitors [dict create dac {farads 0.75e-12 count 15} cs {farads 0.75e-12}]
    set circuit {int1 {reference_switch_ohm 2000 summing_switch_ohm 150}}
    rounded [expr {[sakit::requirements::switch_tau $circuit $capacitors 1.1] * 1e9}]
} -result 0.3575

test row-search-1 {the row's tau settles the step in the window, and 0.1% more tau does not} -body {
    set row [sakit::requirements::row 0.3913 0.2867 22 1e-3 0.406e-9 10e-9]
    set tau [dict get $row tau_s]
    set later [expr {1.001 * $tau}]
    set slower [sakit::integrator::settle_time 0.3913 [sakit::integrator::slew $later 0.2867 22] $later 1e-3 0.406e-9]
    list [expr {abs([dict get $row t_settle_s] / 10e-9 - 1.0) < 1e-5}] [expr {$slower > 10e-9}] \
        [expr {[dict get $row steps] <= 40}]
} -result {1 1 1}

test row-search-2 {a switch too slow for the window fails naming the settling row} -body {
    list [catch {sakit::requirements::row 0.3913 0.2867 22 1e-3 5e-9 10e-9} message] $message
} -result {1 {search = settling row: no tau settles a step of 0.3913 V within 10 ns with a switch time constant of 5 ns}}

cleanupTests
