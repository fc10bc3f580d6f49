# Reference modulator: second-order lowpass CRFF loop with a 4-bit flash quantizer
# Full scale is the differential peak of the DAC, VREFP - VREFN.
# The thermal-noise target counts the switches and the OTA together.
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
