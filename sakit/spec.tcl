namespace eval sakit::spec {
    # key {kind least greatest}, or {word allowed ...}
    variable schema {
        order              {int 1 2}
        topology           {word crff}
        bits               {int 1 8}
        fs_hz              {real 1e3 1e10}
        osr                {int 2 4096}
        supply_min_v       {real 0.5 5.0}
        supply_v           {real 0.5 5.0}
        supply_max_v       {real 0.5 5.0}
        full_scale_v       {real 0.01 5.0}
        thermal_snr_db     {real 0 200}
        thermal_level_dbfs {real -60 0}
        thermal_temp_c     {real -55 150}
        scale_swing_vpp    {real 0.01 5.0}
        scale_step_vpp     {real 0.01 5.0}
        settle_ns          {real 0.01 1000}
        settle_error       {real 1e-6 0.1}
        dc_gain_db         {real 0 200}
        sqnr_loss_db       {real 0.01 20}
    }
}

proc sakit::spec::read {path} {
    variable schema
    set spec [sakit::readdict spec $path "a dict of modulator keys"]
    sakit::checkkeys "" $spec $schema "every key of the specification is needed ($path)"

    set low [dict get $spec supply_min_v]
    set nominal [dict get $spec supply_v]
    set high [dict get $spec supply_max_v]
    if {$low > $nominal} {
        sakit::fail "supply_min_v = $low: above supply_v ($nominal)"
    }
    if {$high < $nominal} {
        sakit::fail "supply_max_v = $high: below supply_v ($nominal)"
    }
    # The DAC references sit 0.3 V either side of VCM for a 0.6 V full
    # scale, so a full scale wider than the lowest supply cannot be built.
    set full [dict get $spec full_scale_v]
    if {$full >= $low} {
        sakit::fail "full_scale_v = $full: not below the lowest supply ($low V)"
    }
    return $spec
}
