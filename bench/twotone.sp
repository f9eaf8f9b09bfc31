Assefil two-tone bench
* ============================================================================
* twotone.sp
* Calibration from reset, then two tones and supply power
* ============================================================================

.include $ROOT/bench/common.spice

* ----------------------------------------------------------------------------
* Two tones, 0.25 Vpp differential each
* ----------------------------------------------------------------------------
.param tone_low  = 19e6
.param tone_high = 20e6
.param tone_amplitude = 62.5m

* The window opens 100 ns after calibration and spans one period of the
* tones' spacing, so both tones and their products fall on exact bins.
.param t_window = {t_cal + 100n}
.param t_stop   = {t_window + 1/abs(tone_high - tone_low)}
.csparam t_window = {t_window}
.csparam t_stop = {t_stop}
.csparam tone_low = {tone_low}
.csparam tone_high = {tone_high}

vlow_p  sp      high_p  sin(0 {tone_amplitude} {tone_low})
vhigh_p high_p  0       sin(0 {tone_amplitude} {tone_high})
vlow_n  sn      high_n  sin(0 {-tone_amplitude} {tone_low})
vhigh_n high_n  0       sin(0 {-tone_amplitude} {tone_high})

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
save rst_n logic_done outp outn vsupply#branch
tran 0.1n $&t_stop
meas tran t_release when v(rst_n)=$&half_vdd rise=1
meas tran t_done when v(logic_done)=$&half_vdd rise=1
let done_cycles = ceil((t_done - t_release) / t_clock)
echo "twotone_done_cycles = $&done_cycles"

* Average supply power over the window, while filtering.
meas tran supply_current avg i(vsupply) from=$&t_window to=$&t_stop
let power_mw = -supply_current * half_vdd * 2 * 1e3
echo "power_mw = $&power_mw"

echo "tone_low_hz = $&tone_low"
echo "tone_high_hz = $&tone_high"
echo "window_start_s = $&t_window"
wrdata twotone.txt v(outp)-v(outn)
.endc

.end
