* ============================================================================
* common.spice
* Whole-circuit fixture shared by the calibration and two-tone benches
* ============================================================================
* The including deck drives sp and sn, the two sides of the signal source.

.include $ROOT/netlist/sections.spice
.include $ROOT/netlist/filter.spice
.include $ROOT/netlist/calibrator.spice
.include $ROOT/netlist/assefil.spice

.param f_clock = 52e6
.param t_clock = {1/f_clock}
.param t_edge  = 0.2n
.param t_cal   = 500n
.param phase   = 0
.param code_ac = 0

* Copies for the .control blocks.
.csparam t_cal = {t_cal}
.csparam t_clock = {t_clock}
.csparam half_vdd = {vdd/2}

* ----------------------------------------------------------------------------
* Supplies, bias and reference
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0
ireference vdd ibias 100u
vreference reference_source 0 0.9
rreference reference_source vref 1k

* ----------------------------------------------------------------------------
* Clock and reset
* ----------------------------------------------------------------------------
vclock clock_source 0 pulse(0 {vdd} 2n {t_edge} {t_edge} {t_clock/2 - t_edge} {t_clock})
rclock clock_source clk 50
vreset rst_n 0 pwl(0 0 5n 0 {5n + t_edge} {vdd})

* ----------------------------------------------------------------------------
* Signal source, 50 Ohm and 1 nF on each side
* ----------------------------------------------------------------------------
rsource_p sp source_p 50
rsource_n sn source_n 50
ccouple_p source_p inp 1n
ccouple_n source_n inn 1n

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------
xdut inp inn outp outn ibias vref clk clk_dig
+ code0 code1 code2 code3 code4 charge strobe_en done cmp vdd vss assefil

* logic inputs and their wire
cload_cmp   cmp     0 5f
cload_clock clk_dig 0 5f

cload_p outp 0 1p
cload_n outn 0 1p
rload   outp outn 20k

* ----------------------------------------------------------------------------
* Calibration logic in d_cosim
* ----------------------------------------------------------------------------
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+                           t_rise=100p t_fall=100p)
.model search d_cosim(simulation="$ROOT/build/cosim/cal_sar_cosim.so")

* d_cosim maps the first node of each list to the vector's top bit.
abridge_in [clk_dig rst_n cmp] [digital_clk digital_rst_n digital_cmp] to_logic
asearch [digital_clk digital_rst_n digital_cmp]
+ [digital_code4 digital_code3 digital_code2 digital_code1 digital_code0
+  digital_charge digital_strobe_en digital_done] search
abridge_out [digital_code4 digital_code3 digital_code2 digital_code1 digital_code0
+  digital_charge digital_strobe_en digital_done]
+ [logic_code4 logic_code3 logic_code2 logic_code1 logic_code0
+  logic_charge logic_strobe_en logic_done] to_analog

* ----------------------------------------------------------------------------
* Logic lines into the IP
* ----------------------------------------------------------------------------
* Phase 0 passes the logic through. Phase 1 holds the chosen code with done
* and charge high, the state after calibration.
.param bit0 = {code_ac - 2*floor(code_ac/2)}
.param bit1 = {floor(code_ac/2) - 2*floor(code_ac/4)}
.param bit2 = {floor(code_ac/4) - 2*floor(code_ac/8)}
.param bit3 = {floor(code_ac/8) - 2*floor(code_ac/16)}
.param bit4 = {floor(code_ac/16) - 2*floor(code_ac/32)}

bline0  line0  0 v = phase > 0.5 ? bit0*vdd : v(logic_code0)
bline1  line1  0 v = phase > 0.5 ? bit1*vdd : v(logic_code1)
bline2  line2  0 v = phase > 0.5 ? bit2*vdd : v(logic_code2)
bline3  line3  0 v = phase > 0.5 ? bit3*vdd : v(logic_code3)
bline4  line4  0 v = phase > 0.5 ? bit4*vdd : v(logic_code4)
bline5  line5  0 v = phase > 0.5 ? vdd : v(logic_charge)
bline6  line6  0 v = phase > 0.5 ? 0 : v(logic_strobe_en)
bline7  line7  0 v = phase > 0.5 ? vdd : v(logic_done)

* Output resistance of the logic's drivers.
rline0 line0 code0 200
rline1 line1 code1 200
rline2 line2 code2 200
rline3 line3 code3 200
rline4 line4 code4 200
rline5 line5 charge 200
rline6 line6 strobe_en 200
rline7 line7 done 200
