Assefil two-tone bench
* ============================================================================
* twotone.sp
* Calibration, then two tone pairs and supply power
* ============================================================================

.include $ROOT/bench/common.spice

* ----------------------------------------------------------------------------
* Two tone pairs, 0.25 Vpp differential each tone
* ----------------------------------------------------------------------------
* The first pair runs from reset, through the calibration and its window.
* The second pair, at the band edge, replaces it in a raised-cosine fade
* and is measured in a window of its own after the filter has settled.
.param tone_low  = 19e6
.param tone_high = 20e6
.param edge_low  = 55e6
.param edge_high = 56e6
.param tone_amplitude = 62.5m

* Each window spans one period of its pair's spacing, so the tones and
* their products fall on exact bins.
.param t_window      = {t_cal + 100n}
.param t_window_stop = {t_window + 1/abs(tone_high - tone_low)}
.param t_fade        = 20n
.param t_settle      = 200n
.param t_edge_window = {t_window_stop + t_settle}
.param t_stop        = {t_edge_window + 1/abs(edge_high - edge_low)}
.csparam t_window = {t_window}
.csparam t_window_stop = {t_window_stop}
.csparam t_edge_window = {t_edge_window}
.csparam t_stop = {t_stop}
.csparam tone_low = {tone_low}
.csparam tone_high = {tone_high}
.csparam edge_low = {edge_low}
.csparam edge_high = {edge_high}

* Weight of the second pair, 0 before the fade and 1 after it
bfade fade 0 v = time < {t_window_stop} ? 0 :
+ time > {t_window_stop + t_fade} ? 1 :
+ 0.5 - 0.5 * cos({pi / t_fade} * (time - {t_window_stop}))

* Stimulus, bench only
bsource_p sp 0 v = {tone_amplitude} * ((1 - v(fade))
+ * (sin({2 * pi * tone_low} * time) + sin({2 * pi * tone_high} * time))
+ + v(fade) * (sin({2 * pi * edge_low} * time) + sin({2 * pi * edge_high} * time)))
bsource_n sn 0 v = -v(sp)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
save rst_n logic_done outp outn vsupply#branch

* A 0.4 ns step limit moved IM3 by less than 0.03 dB from 0.1 ns at tt and
* sf_cold, in both windows, in under half the time.
tran 0.4n $&t_stop
meas tran t_release when v(rst_n)=$&half_vdd rise=1
meas tran t_done when v(logic_done)=$&half_vdd rise=1
let done_cycles = ceil((t_done - t_release) / t_clock)
echo "twotone_done_cycles = $&done_cycles"

* Average supply power over the first window, while filtering.
meas tran supply_current avg i(vsupply) from=$&t_window to=$&t_window_stop
let power_mw = -supply_current * half_vdd * 2 * 1e3
echo "power_mw = $&power_mw"

echo "tone_low_hz = $&tone_low"
echo "tone_high_hz = $&tone_high"
echo "window_start_s = $&t_window"
echo "window_stop_s = $&t_window_stop"
echo "edge_low_hz = $&edge_low"
echo "edge_high_hz = $&edge_high"
echo "edge_window_start_s = $&t_edge_window"
echo "edge_window_stop_s = $&t_stop"
wrdata twotone.txt v(outp)-v(outn)
.endc

.end
