namespace eval sakit::circuit {
    variable configurations {phase1 gap1 phase2 gap2}
    # keys of every integrator; first and later add their own
    variable integrator {
        integrate    {phase}
        cmfb_units   {int 0 64}
        ota_in_f     {real 0 1e-9}
        ota_out_f    {real 0 1e-9}
        comp_f       {real 0 1e-9}
        wiring_ota_f {real 0 1e-9}
        wiring_in_f  {real 0 1e-9}
        wiring_out_f {real 0 1e-9}
        gm_id        {real 1 40}
    }
    variable schema {
        clock {
            phase1_ns {real 0.1 1e6}
            gap1_ns   {real 0.0 1e6}
            phase2_ns {real 0.1 1e6}
            gap2_ns   {real 0.0 1e6}
        }
        units {
            floor_side_um {real 1.2 50.0}
            grid_um       {real 0.01 1.0}
        }
        first {
            ci_max               {int 1 1024}
            tail_a               {real 1e-7 1}
            noise_gamma          {real 0.1 5}
            noise_alpha          {real 0 20}
            reference_switch_ohm {real 0 1e9}
            summing_switch_ohm   {real 0 1e9}
        }
        later {
            ci_units {int 1 1024}
            cs_max   {int 1 1024}
        }
        adder {
            feedback_units {int 1 1024}
            max_units      {int 1 1024}
            connected      {phases}
        }
    }
}

# The circuit file has a clock, the units, one section per integrator
# (int1 to intN for a loop of order N) and the quantizer's adder.
proc sakit::circuit::read {path order} {
    variable schema
    variable integrator
    set circuit [sakit::readdict circuit $path "a dict of circuit sections"]
    set sections {clock units}
    for {set k 1} {$k <= $order} {incr k} {
        lappend sections int$k
    }
    lappend sections adder
    dict for {section values} $circuit {
        if {$section ni $sections} {
            sakit::fail "$section = [sakit::short $values]: unknown section (a loop of order $order has [join $sections {, }])"
        }
    }
    foreach section $sections {
        if {![dict exists $circuit $section]} {
            sakit::fail "$section = (missing): the circuit file ($path) needs a section for each of [join $sections {, }]"
        }
        set values [dict get $circuit $section]
        if {[catch {dict size $values}]} {
            sakit::fail "$section = [sakit::short $values]: not a dict"
        }
        set twice [sakit::repeated $values]
        if {$twice ne ""} {
            sakit::fail "$section.$twice = [sakit::short [dict get $values $twice]]: given twice"
        }
        switch -glob -- $section {
            int1 {set rules [dict merge $integrator [dict get $schema first]]}
            int* {set rules [dict merge $integrator [dict get $schema later]]}
            default {set rules [dict get $schema $section]}
        }
        sakit::circuit::check $section $values $rules "every key of $section is needed ($path)"
    }

    # The integrators take turns, so each integrates in the phase that the
    # one before it holds
    for {set k 1} {$k <= $order} {incr k} {
        set phase [dict get $circuit int$k integrate]
        set expected [expr {$k % 2 ? [dict get $circuit int1 integrate] : [sakit::circuit::other [dict get $circuit int1 integrate]]}]
        if {$phase ne $expected} {
            sakit::fail "int$k.integrate = $phase: integrators alternate, so int$k integrates in $expected"
        }
    }
    return $circuit
}

# Configuration keys are checked here and every other key by the shared
# key check, so an unknown configuration is named as one
proc sakit::circuit::check {section values rules needed} {
    variable configurations
    set special {}
    dict for {key rule} $rules {
        set kind [lindex $rule 0]
        if {$kind ni {phase phases}} {
            continue
        }
        lappend special $key
        if {![dict exists $values $key]} {
            sakit::fail "$section.$key = (missing): $needed"
        }
        set value [dict get $values $key]
        if {$kind eq "phase"} {
            if {$value ni {phase1 phase2}} {
                sakit::fail "$section.$key = [sakit::short $value]: unknown configuration (integrators integrate in phase1 or phase2)"
            }
            continue
        }
        if {[catch {llength $value}] || [llength $value] == 0} {
            sakit::fail "$section.$key = [sakit::short $value]: not a list of configurations"
        }
        foreach name $value {
            if {$name ni $configurations} {
                sakit::fail "$section.$key = [sakit::short $value]: $name is an unknown configuration ([join $configurations {, }])"
            }
        }
    }
    sakit::checkkeys $section. [dict remove $values {*}$special] [dict remove $rules {*}$special] $needed
}

proc sakit::circuit::other {phase} {
    expr {$phase eq "phase1" ? "phase2" : "phase1"}
}

# Role of a configuration for an integrator that integrates in a phase
proc sakit::circuit::role {configuration integrate} {
    if {$configuration eq $integrate} {
        return integrate
    }
    if {[string match gap* $configuration]} {
        return gap
    }
    return hold
}

# The settling window must fit in the phase in which each integrator
# integrates
proc sakit::circuit::window {spec circuit} {
    set window [dict get $spec settle_ns]
    for {set k 1} {$k <= [dict get $spec order]} {incr k} {
        set phase [dict get $circuit int$k integrate]
        set length [dict get $circuit clock ${phase}_ns]
        if {$window > $length} {
            sakit::fail "settle_ns = $window: longer than $phase ($length ns), in which int$k integrates"
        }
    }
}
