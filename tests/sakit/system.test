source [file join [file dirname [info script]] common.tcl]

lappend auto_path [file join $root sakit]
package require sakit

test help-2 {sakit help names the system commands} -body {
    lassign [run_sakit help] code output
    list $code [string match "*sakit system*" $output] [string match "*sakit loop*" $output]
} -result {0 1 1}

test peak-1 {the greatest SQNR wins wherever it stands} -body {
    list [sakit::system::peak {-3 -1.5 0} {80 70 60}] \
        [sakit::system::peak {-3 -1.5 0} {60 70 80}] \
        [sakit::system::peak {-3 -1.5 0} {60 80 70}]
} -result {{-3 80} {0 80} {-1.5 80}}

test peak-2 {of equal values the lower level wins} -body {
    sakit::system::peak {-3 -1.5 0} {70 80 80}
} -result {-1.5 80}

test peak-3 {a sweep with no values or a value short} -body {
    list [catch {sakit::system::peak {} {}} empty] $empty \
        [catch {sakit::system::peak {-3 -1.5} {70}} short] $short
} -result {1 {sweep = 0 levels, 0 values: cannot take a peak} 1 {sweep = 2 levels, 1 values: cannot take a peak}}

test levels-1 {41 levels from -60 dBFS to 0 dBFS in 1.5 dB steps} -body {
    set levels [sakit::system::levels]
    list [llength $levels] [lindex $levels 0] [lindex $levels 1] [lindex $levels end-1] [lindex $levels end]
} -result {41 -60.0 -58.5 -1.5 0.0}

test tone-1 {the tone sits on an odd bin near a fifth of the band} -body {
    list [sakit::system::tone 256] [sakit::system::tone 85] [sakit::system::tone 10]
} -result {51 17 3}

test loop-codes-1 {sakit loop writes the codes it took its SQNR from} -body {
    set codes [file join [makeDirectory loop_codes] codes.txt]
    lassign [run_sakit loop --level -6 --points 4096 --codes $codes] code output
    regexp {sqnr_db = (\S+)} $output -> printed
    set header {}
    set values {}
    foreach line [split [string trim [readfile $codes]] \n] {
        if {[string match "#*" $line]} {
            lappend header $line
        } else {
            lappend values $line
        }
    }
    set inrange [expr {[tcl::mathfunc::min {*}$values] >= 0 && [tcl::mathfunc::max {*}$values] <= 15}]
    list $code [llength $values] $inrange [expr {"# sqnr_db $printed" in $header}] \
        [string match "*osr 32, level -6 dBFS, points 4096, seed 1, tone bin 13*" [lindex $header 0]]
} -result {0 4096 1 1 1}

test loop-spectrum-1 {the input tone reads its own level in the spectrum, as STF = 1 gives} -body {
    set path [file join [makeDirectory loop_spectrum] spectrum.tsv]
    lassign [run_sakit loop --level -10.5 --points 4096 --spectrum $path] code output
    set row [lsearch -inline -regexp [split [readfile $path] \n] {^13\t}]
    lassign [split $row \t] bin frequency dbfs
    list $code [expr {abs($frequency - 13 * 40e6 / 4096) < 1}] [expr {abs($dbfs + 10.5) < 0.05}]
} -result {0 1 1}

test options-1 {bad loop and system options are one line naming them} -body {
    set results {}
    foreach {words expected} {
        {loop --points 10000} {points = 10000: not a power of two}
        {loop --points 512} {points = 512: out of range 1024 to*}
        {loop --seed 0} {seed = 0: out of range*}
        {loop --seed one} {seed = one: not a number*}
        {loop --level 0.5} {level = 0.5: out of range -120 to 0}
        {loop --level loud} {level = loud: not a number*}
        {loop --osr 1} {osr = 1: out of range 2 to*}
        {loop --points 1024 --osr 96} {points = 1024: only 5 in-band bins at OSR 96, 10 needed}
        {loop --points 1024 --osr 52} {points = 1024: only 9 in-band bins at OSR 52, 10 needed}
        {system --points 3000} {points = 3000: not a power of two}
        {system --points 1024} {points = 1024: only 5 in-band bins at OSR 96, 10 needed}
        {system --sizes x} {option = --sizes: unknown*}
        {system extra} {argument = extra: unexpected*}
        {loop --codes} {option --codes = (missing): needs a value}
    } {
        lassign [failing {*}$words] code lines output
        lappend results [list $code $lines [string match "sakit: $expected" $output]]
    }
    lsort -unique $results
} -result {{1 1 1}}

test loop-limits-1 {the edges that are allowed: 0 dBFS and exactly 10 in-band bins} -body {
    lassign [run_sakit loop --points 1024 --osr 51 --level 0] code output
    list $code [string match "sqnr_db = * (level 0 dBFS, osr 51, points 1024, seed 1, tone bin 3)" $output]
} -result {0 1}

test loop-codes-2 {codes that cannot be written fail with one line} -body {
    lassign [failing loop --points 1024 --codes [file join [temporaryDirectory] no_such_folder codes.txt]] code lines output
    list $code $lines [string match "*codes = *codes.txt: folder * does not exist*" $output]
} -result {1 1 1}

# One short run serves the tests of the result below
set out [makeDirectory system_short]
lassign [run_sakit system --points 2048 --seed 3 --out $out] code output
set result [sakit::loads::read [file join $out system reference.tcl]]
lassign [run_sakit loads --system [file join $out system reference.tcl] --out $out] loadscode loadsoutput

test system-1 {a short sweep writes the result, the report and the table} -body {
    set rows [lsearch -all -inline -regexp [split [readfile [file join $out system reference_sqnr.tsv]] \n] {^-?[0-9]}]
    list $code [dict get $result sweep points] [dict get $result sweep seed] [dict get $result prototype osr] \
        [dict get $result coefficients a] [llength $rows] [llength [split [lindex $rows 0] \t]] \
        [string match "*thesis prototype (section 3.3): 112 dB at -1.5 dBFS*not gated*" $output] \
        [file exists [file join $out tmp]]
} -result {0 2048 3 96 {1.0 1.0} 41 4 1 0}

test oneline-3 {a whole system result given as a specification is one short line} -body {
    lassign [failing loop --spec [file join $out system reference.tcl]] code lines message
    list $code $lines [string match "sakit: spec = *...: unknown key" $message] [expr {[string length $message] < 120}]
} -result {1 1 1 1}

test progress-1 {the short run prints a line for each sweep level and search step, ending with none to go} -body {
    set lines [lsearch -all -inline -regexp [split $output \n] {^sakit: system: }]
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result {176 {sakit: system: OSR 32 sweep at -60.0 dBFS, 1 of 1819 loop runs done, 1818 to go} {sakit: system: search step pooled over 32 seeds, 1819 of 1819 loop runs done, 0 to go}}

test system-2 {the result and the report hold every part of the system layer} -body {
    set parts {}
    foreach heading {{Dynamic-range scaling} {Unit capacitors} {kT/C of int1} {Configurations of int1}
        {Configurations of int2} Requirements {Settling of the full-scale step against c1}} {
        lappend parts [string match "*\n$heading*" $output]
    }
    list [dict keys $result] $parts
} -result {{spec circuit bound coefficients ntf_error sweep prototype thesis scaling quantized units ktc capacitors table search requirements c1_sweep} {1 1 1 1 1 1 1}}

test system-3 {scaling keeps the codes, and the step bound sets int1 while int2 lands on 0.8 Vpp} -body {
    set scaling [dict get $result scaling]
    list [dict get $scaling same_codes] [dict get $scaling bounds] \
        [expr {abs([lindex [dict get $scaling swing_vpp] 1] / 0.8 - 1.0) < 0.02}] \
        [string match "*int1 * step *int2 * swing *same codes*" $output]
} -result {1 {step swing} 1 1}

test system-4 {the quantized loop's SQNR and its loss are printed} -body {
    set quantized [dict get $result quantized]
    list [dict get $quantized counts int1] \
        [expr {[dict get $quantized loss_db] == [format %.2f [expr {[dict get $result sweep peak_db] - [dict get $quantized sweep peak_db]}]]}] \
        [regexp {peak SQNR at OSR 32: [0-9.]+ dB quantized against [0-9.]+ dB, a loss of -?[0-9.]+ dB} $output]
} -result {{cs 15 dac 15 ci 23 g 0} 1 1}

test system-5 {the settling row governs int1, its tau settles the step in 10 ns, and gm is C_L/beta over tau} -body {
    set own [dict get $result requirements int1]
    set row [dict get $own row]
    list [dict get $own governs] [expr {abs([dict get $row t_settle_s] / 10e-9 - 1.0) < 1e-5}] \
        [expr {abs([dict get $own gm_s] * [dict get $row tau_s] / [dict get $result table int1 cl_over_beta_max cl_over_beta_f] - 1.0) < 1e-12}] \
        [expr {[dict get $own gain steps] <= 40}] [dict exists $result requirements int2 row] \
        [regexp {int1 gain: [0-9.]+ dB .*beside the specification's 65 dB} $output]
} -result {row 1 1 1 0 1}

test system-5.1 {pooled to 1024 in-band bins, the short run puts int1's gain requirement below 65 dB} -body {
    list [llength [dict get $result search seeds]] [expr {[dict get $result requirements int1 gain db] < 65}]
} -result {32 1}

test system-6 {the c1 sweep runs from 0.4 to 1.3 and its settling grows with c1} -body {
    set rows [dict get $result c1_sweep rows]
    set times [lmap row $rows {dict get $row t_settle_s}]
    list [lmap row $rows {dict get $row c1}] [expr {[lsort -real $times] eq $times}]
} -result {{0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3} 1}

# Capacitance that an AC source at OUTP sees in a set of the loads file, by
# ngspice with the kit's cap_cmim model at typical
proc loads_capacitance {loads subckt ports} {
    set folder [makeDirectory loads_ac_$subckt]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set deck [makeFile [string map [list @LOADS@ $loads @SUBCKT@ $subckt @PORTS@ $ports] {capacitance of a set of loads
.lib cornerCAP.lib cap_typ
.include @LOADS@
X1 @PORTS@ @SUBCKT@
V1 OUTP 0 dc 0 ac 1
R1 INN 0 1e12
R2 INP 0 1e12
.control
ac lin 1 1meg 1meg
let load = -imag(i(V1)) / (2 * pi * 1e6)
print load
.endc
.end
}] loads.sp $folder]
    set output [exec -ignorestderr env PDK=ihp-sg13g2 sh -c {cd "$1" && ngspice -b loads.sp 2>&1} sh $folder]
    if {![regexp -line {^load\s*=\s*(\S+)} $output -> farads]} {
        error "ngspice printed no capacitance"
    }
    return $farads
}

# The same from the capacitor list: output capacitors, and Ci in series
# with the summing node's capacitors, of the given sets
proc listed_capacitance {capacitors configuration sets} {
    set output 0.0
    set input 0.0
    set feedback 0.0
    dict for {name entry} $capacitors {
        if {$configuration ni [dict get $entry phases] || [dict get $entry set] ni $sets} {
            continue
        }
        set value [dict get $entry farads]
        switch -- [dict get $entry node] {
            output {set output [expr {$output + $value}]}
            input {set input [expr {$input + $value}]}
            feedback {set feedback [expr {$feedback + $value}]}
        }
    }
    if {$feedback > 0} {
        set output [expr {$output + $feedback * $input / ($feedback + $input)}]
    }
    return $output
}

test loads-ac-1 {ngspice reads the lightest OTA set and the heaviest int1 set as the table lists them} -body {
    set loads [file join $out size int1_loads.spice]
    set capacitors [dict get $result capacitors int1]
    set lightest [dict get $result table int1 cl_min configuration]
    set heaviest [dict get $result table int1 cl_over_beta_max configuration]
    set ota [loads_capacitance $loads int1_ota_loads_lightest "OUTP 0 INP INN 0"]
    set outside [loads_capacitance $loads int1_loads_heaviest "OUTP 0 0"]
    list $loadscode $lightest $heaviest \
        [expr {abs($ota / [listed_capacitance $capacitors $lightest {around outside}] - 1.0) < 2e-3}] \
        [expr {abs($outside / [listed_capacitance $capacitors $heaviest outside] - 1.0) < 2e-3}]
} -result {0 gap1 phase2 1 1}

test system-7 {a settling row that no tau can meet stops the run in one line and keeps the earlier result} -body {
    set before [readfile [file join $out system reference.tcl]]
    lassign [failing system --points 2048 --circuit [circuit_with int1 summing_switch_ohm 1e4] --out $out] code lines message
    list $code $lines [string match "sakit: search = settling row: no tau settles a step of 0.3913 V within 10 ns with a switch time constant of * ns" $message] \
        [expr {[readfile [file join $out system reference.tcl]] eq $before}]
} -result {1 1 1 1}

cleanupTests
