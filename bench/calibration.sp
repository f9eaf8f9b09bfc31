Assefil calibration bench
* ============================================================================
* calibration.sp
* Calibration from reset, then AC and noise at its code
* ============================================================================

.include $ROOT/bench/common.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* One differential source, so .noise refers the output to the whole input.
vdiff sp sn dc 0 ac 1
vcommon sn 0 dc 0

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
* phase 0, calibration from reset with the logic
save rst_n logic_done logic_code0 logic_code1 logic_code2 logic_code3 logic_code4 outp outn xdut.b0 xdut.b1 xdut.b2 xdut.b3 xdut.b4
tran 0.1n $&t_cal
meas tran t_release when v(rst_n)=$&half_vdd rise=1
meas tran t_done when v(logic_done)=$&half_vdd rise=1
let done_cycles = ceil((t_done - t_release) / t_clock)
let last = length(time) - 1
let code = (v(logic_code0)[last] gt half_vdd) + 2*(v(logic_code1)[last] gt half_vdd) + 4*(v(logic_code2)[last] gt half_vdd) + 8*(v(logic_code3)[last] gt half_vdd) + 16*(v(logic_code4)[last] gt half_vdd)
echo "done_cycles = $&done_cycles"
echo "code = $&code"
set chosen = "$&code"

* phase 1, the same sample at the chosen code
* d_cosim restarts at reset with every output low, so the code lines are
* driven from parameters here and the code the banks see is read back.
alterparam phase=1
alterparam code_ac=$&code
reset
op
let seen = (v(xdut.b0) gt half_vdd) + 2*(v(xdut.b1) gt half_vdd) + 4*(v(xdut.b2) gt half_vdd) + 8*(v(xdut.b3) gt half_vdd) + 16*(v(xdut.b4) gt half_vdd)
let code_error = abs(seen - $chosen)
echo "code_seen = $&seen"
echo "code_error = $&code_error"
echo "output_cm_v = $&v(outp)"
echo "output_cm_v = $&v(outn)"

if code_error = 0
  ac dec 200 1e6 1e9
  wrdata response.txt v(outp)-v(outn)
  noise v(outp,outn) vdiff lin 1 10e6 10e6
  setplot noise1
  let noise_nv = inoise_spectrum * 1e9
  echo "noise_nv = $&noise_nv"
else
  echo "the banks see code $&seen, the search chose $chosen"
end
.endc

.end
