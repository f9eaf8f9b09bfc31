Assefil cutoff at every code
* ============================================================================
* codesweep.sp
* Cutoff, droop, rise and image of the filter at each code
* ============================================================================

.include $ROOT/bench/common.spice

* Code lines from parameters, as after calibration.
.param phase = 1

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
vdiff sp sn dc 0 ac 1
vcommon sn 0 dc 0

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
save outp outn
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code_ac=$code
  reset
  ac dec 100 1e6 3e8
  let gain = db(v(outp) - v(outn))
  meas ac reference find gain at = 1e6
  let corner_gain = reference - 3
  meas ac cutoff when gain = corner_gain fall = 1
  meas ac passband_edge find gain at = 60e6
  meas ac passband_peak max gain from = 1e6 to = 60e6
  meas ac image find gain at = 148e6
  let cutoff_mhz = cutoff / 1e6
  let droop = reference - passband_edge
  let rise = passband_peak - reference
  let attenuation = reference - image
  echo "code $code"
  echo "sweep_cutoff_mhz = $&cutoff_mhz"
  echo "sweep_droop_db = $&droop"
  echo "sweep_rise_db = $&rise"
  echo "sweep_image_db = $&attenuation"
end
.endc

.end
