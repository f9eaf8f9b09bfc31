Assefil section response bench for the model
* ============================================================================
* section.sp
* Response of each section in the cascade at four codes
* ============================================================================

.include $ROOT/netlist/sections.spice

.param code = 0

* ----------------------------------------------------------------------------
* Supplies, bias, reference and code lines
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0
ireference vdd ibias 100u
xbias ibias nbias vdd vss bias
* Ideal 0.9 V return, the virtual ground of the differential load
vreference vcm 0 0.9

vline0  b0  0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vline0n b0n 0 {vdd - vdd * (floor(code / 1) - 2 * floor(code / 2))}
vline1  b1  0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vline1n b1n 0 {vdd - vdd * (floor(code / 2) - 2 * floor(code / 4))}
vline2  b2  0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vline2n b2n 0 {vdd - vdd * (floor(code / 4) - 2 * floor(code / 8))}
vline3  b3  0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vline3n b3n 0 {vdd - vdd * (floor(code / 8) - 2 * floor(code / 16))}
vline4  b4  0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vline4n b4n 0 {vdd - vdd * (floor(code / 16) - 2 * floor(code / 32))}

* ----------------------------------------------------------------------------
* Closed cascade as in the filter
* ----------------------------------------------------------------------------
* Both halves are driven in antiphase, so the buffers' signal on the shared
* nbias cancels as it does in the filter.
vsource_p source_p 0 dc 0 ac 0.5
vsource_n source_n 0 dc 0 ac 0.5 180

rsource_p source_p coupled_p 50
ccouple_p coupled_p in_p 1n
rinput_p  in_p vcm 20k
xs1_p in_p s1_p s1_p mid1_p mid1_p nbias b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s1
xs2_p s1_p s2_p s2_p mid2_p mid2_p nbias b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s2
cload_p out_p 0 1p
rload_p out_p vcm 10k

rsource_n source_n coupled_n 50
ccouple_n coupled_n in_n 1n
rinput_n  in_n vcm 20k
xs1_n in_n s1_n s1_n mid1_n mid1_n nbias b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s1
xs2_n s1_n s2_n s2_n mid2_n mid2_n nbias b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s2
cload_n out_n 0 1p
rload_n out_n vcm 10k

xs3 s2_p s2_n out_p out_n out_p out_n mid3_p mid3_n mid3_p mid3_n nbias
+ b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss core_q193

* ----------------------------------------------------------------------------
* Resistor unit at the common mode
* ----------------------------------------------------------------------------
vunit_high unit_high 0 0.95
vunit_low  unit_low  0 0.85
xunit unit_high unit_low vss sky130_fd_pr__res_high_po W=2 L=4.15

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
save source_p source_n s1_p s1_n s2_p s2_n out_p out_n vunit_high#branch

op
let unit_ohm = 0.1 / abs(i(vunit_high))
echo "unit_ohm = $&unit_ohm"

* Each file holds, for section 1, 2, 3 and the whole cascade, the frequency
* and the response's real and imaginary parts.
foreach code 0 8 16 31
  alterparam code=$code
  reset
  ac dec 50 1e6 5e8
  let response1 = (v(s1_p) - v(s1_n)) / (v(source_p) - v(source_n))
  let response2 = (v(s2_p) - v(s2_n)) / (v(s1_p) - v(s1_n))
  let response3 = (v(out_p) - v(out_n)) / (v(s2_p) - v(s2_n))
  let whole = (v(out_p) - v(out_n)) / (v(source_p) - v(source_n))
  wrdata section_{$code}.txt response1 response2 response3 whole
end
.endc

.end
