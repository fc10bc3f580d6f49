# Reference modulator: second-order lowpass CRFF loop with a 4-bit flash quantizer
# Full scale is the differential peak of the DAC, VREFP - VREFN.
# The thermal-noise target counts the switches and the OTA together.
# Integrators are scaled to 0.8 Vpp of 3-sigma swing, 80% of the swing row,
# and the first one's full-scale feedback step is held to 0.4 Vpp.
# settle_ns, settle_error and dc_gain_db are the specification's rows.
# sqnr_loss_db is the SQNR that each OTA requirement may cost the loop.
order 2
topology crff
bits 4
fs_hz 40e6
osr 32
supply_min_v 1.08
supply_v 1.2
supply_max_v 1.32
full_scale_v 0.6
thermal_snr_db 78
thermal_level_dbfs -1.5
thermal_temp_c 27
scale_swing_vpp 0.8
scale_step_vpp 0.4
settle_ns 10
settle_error 0.001
dc_gain_db 65
sqnr_loss_db 1
