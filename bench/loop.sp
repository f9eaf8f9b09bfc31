Assefil buffer loop-gain bench
* ============================================================================
* loop.sp
* Loop gain, Rout and gain error of each buffer
* ============================================================================

.include $ROOT/netlist/sections.spice

.param code = 0

* ----------------------------------------------------------------------------
* Supplies, bias, reference and code lines
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0
* Each copy has its own bias. A shared nbias would carry the single-ended
* test signal from one copy's tails into the others', which the
* differential filter cancels.
ireference0 vdd ibias0 100u
xbias0 ibias0 nbias0 vdd vss bias
ireference1 vdd ibias1 100u
xbias1 ibias1 nbias1 vdd vss bias
ireference2 vdd ibias2 100u
xbias2 ibias2 nbias2 vdd vss bias
ireference3 vdd ibias3 100u
xbias3 ibias3 nbias3 vdd vss bias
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
* A whole differential cascade for each buffer under test
* ----------------------------------------------------------------------------
* Copy k opens section k of the positive half. fb reaches out through 1 GH,
* so the operating point is kept, and the test signal enters fb through 1 F.
* pos sits on mid at DC and on 1 F to ground, which opens the positive path
* through C1 and R2. Every other section stays closed, so each buffer sees
* its real load. The negative half is there because S3's two halves are one
* drawn cell, and it carries no signal.

* copy 1, S1 open
vsource1 source1 0 0
rsource1 source1 coupled1 50
ccouple1 coupled1 in1 1n
rinput1  in1 vcm 20k
xsection1_1 in1 a1_1 fb1 mid1 pos1 nbias1 b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s1
lfeedback1 a1_1 fb1 1g
cinject1   fb1 inject1 1
vinject1   inject1 0 dc 0 ac 1
lhold1     mid1 pos1 1g
chold1     pos1 0 1
xsection1_2 a1_1 a1_2 a1_2 m1_2 m1_2 nbias1 b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s2
cload1 out1 0 1p
rload1 out1 vcm 10k
vsource1n source1n 0 0
rsource1n source1n coupled1n 50
ccouple1n coupled1n in1n 1n
rinput1n  in1n vcm 20k
xsection1_1n in1n a1_1n a1_1n m1_1n m1_1n nbias1 b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s1
xsection1_2n a1_1n a1_2n a1_2n m1_2n m1_2n nbias1 b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s2
cload1n out1n 0 1p
rload1n out1n vcm 10k

xsection1_3 a1_2 a1_2n out1 out1n out1 out1n m1_3 m1_3n m1_3 m1_3n nbias1
+ b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss core_q193

* copy 2, S2 open
vsource2 source2 0 0
rsource2 source2 coupled2 50
ccouple2 coupled2 in2 1n
rinput2  in2 vcm 20k
xsection2_1 in2 a2_1 a2_1 m2_1 m2_1 nbias2 b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s1
xsection2_2 a2_1 a2_2 fb2 mid2 pos2 nbias2 b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s2
lfeedback2 a2_2 fb2 1g
cinject2   fb2 inject2 1
vinject2   inject2 0 dc 0 ac 1
lhold2     mid2 pos2 1g
chold2     pos2 0 1
cload2 out2 0 1p
rload2 out2 vcm 10k
vsource2n source2n 0 0
rsource2n source2n coupled2n 50
ccouple2n coupled2n in2n 1n
rinput2n  in2n vcm 20k
xsection2_1n in2n a2_1n a2_1n m2_1n m2_1n nbias2 b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s1
xsection2_2n a2_1n a2_2n a2_2n m2_2n m2_2n nbias2 b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s2
cload2n out2n 0 1p
rload2n out2n vcm 10k

xsection2_3 a2_2 a2_2n out2 out2n out2 out2n m2_3 m2_3n m2_3 m2_3n nbias2
+ b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss core_q193

* copy 3, S3 open
vsource3 source3 0 0
rsource3 source3 coupled3 50
ccouple3 coupled3 in3 1n
rinput3  in3 vcm 20k
xsection3_1 in3 a3_1 a3_1 m3_1 m3_1 nbias3 b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s1
xsection3_2 a3_1 a3_2 a3_2 m3_2 m3_2 nbias3 b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s2
lfeedback3 out3 fb3 1g
cinject3   fb3 inject3 1
vinject3   inject3 0 dc 0 ac 1
lhold3     mid3 pos3 1g
chold3     pos3 0 1
cload3 out3 0 1p
rload3 out3 vcm 10k
vsource3n source3n 0 0
rsource3n source3n coupled3n 50
ccouple3n coupled3n in3n 1n
rinput3n  in3n vcm 20k
xsection3_1n in3n a3_1n a3_1n m3_1n m3_1n nbias3 b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s1
xsection3_2n a3_1n a3_2n a3_2n m3_2n m3_2n nbias3 b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s2
cload3n out3n 0 1p
rload3n out3n vcm 10k

xsection3_3 a3_2 a3_2n out3 out3n fb3 out3n mid3 m3_3n pos3 m3_3n nbias3
+ b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss core_q193

* ----------------------------------------------------------------------------
* Closed cascade for Rout, gain error and input capacitance
* ----------------------------------------------------------------------------
* Each buffer's input reaches its mid node through a 0 V source, whose current
* gives the input capacitance.
vsource0 source0 0 dc 0 ac 1
rsource0 source0 coupled0 50
ccouple0 coupled0 in0 1n
rinput0  in0 vcm 20k
xsection0_1 in0 o0_1 o0_1 m0_1 p0_1 nbias0 b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s1
vsense1 m0_1 p0_1 0
iprobe1 0 o0_1 dc 0 ac 0
xsection0_2 o0_1 o0_2 o0_2 m0_2 p0_2 nbias0 b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s2
vsense2 m0_2 p0_2 0
iprobe2 0 o0_2 dc 0 ac 0
vsense3 m0_3 p0_3 0
iprobe3 0 o0_3 dc 0 ac 0
cload0 o0_3 0 1p
rload0 o0_3 vcm 10k
vsource0n source0n 0 0
rsource0n source0n coupled0n 50
ccouple0n coupled0n in0n 1n
rinput0n  in0n vcm 20k
xsection0_1n in0n a0_1n a0_1n m0_1n m0_1n nbias0 b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s1
xsection0_2n a0_1n a0_2n a0_2n m0_2n m0_2n nbias0 b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s2
cload0n out0n 0 1p
rload0n out0n vcm 10k

xsection0_3 o0_2 a0_2n o0_3 out0n o0_3 out0n m0_3 m0_3n p0_3 m0_3n nbias0
+ b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss core_q193

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
foreach code 0 31
  alterparam code=$code
  reset
  alter vsource0 ac = 1
  alter iprobe1 ac = 0
  alter iprobe2 ac = 0
  alter iprobe3 ac = 0
  ac dec 100 1e5 2e10
  let loop1 = -v(a1_1) / v(fb1)
  let magnitude1 = vdb(loop1)
  let phase1 = 180 + 180 / pi * cph(loop1)
  meas ac crossing1 when magnitude1 = 0 fall = 1
  meas ac margin1 find phase1 at = crossing1
  let follow1 = real(v(o0_1) / v(m0_1))
  meas ac gain1 find follow1 at = 1e6
  let input1 = 1e15 * imag(i(vsense1) / v(p0_1)) / (2 * pi * frequency)
  meas ac capacitance1 find input1 at = 75e6
  let loop2 = -v(a2_2) / v(fb2)
  let magnitude2 = vdb(loop2)
  let phase2 = 180 + 180 / pi * cph(loop2)
  meas ac crossing2 when magnitude2 = 0 fall = 1
  meas ac margin2 find phase2 at = crossing2
  let follow2 = real(v(o0_2) / v(m0_2))
  meas ac gain2 find follow2 at = 1e6
  let input2 = 1e15 * imag(i(vsense2) / v(p0_2)) / (2 * pi * frequency)
  meas ac capacitance2 find input2 at = 75e6
  let loop3 = -v(out3) / v(fb3)
  let magnitude3 = vdb(loop3)
  let phase3 = 180 + 180 / pi * cph(loop3)
  meas ac crossing3 when magnitude3 = 0 fall = 1
  meas ac margin3 find phase3 at = crossing3
  let follow3 = real(v(o0_3) / v(m0_3))
  meas ac gain3 find follow3 at = 1e6
  let input3 = 1e15 * imag(i(vsense3) / v(p0_3)) / (2 * pi * frequency)
  meas ac capacitance3 find input3 at = 75e6
  echo "buffer of s1 at code $code"
  let ugb = crossing1 / 1e9
  let error = 1 - gain1
  echo "ugb_ghz = $&ugb"
  echo "phase_margin_deg = $&margin1"
  echo "gain_error = $&error"
  echo "cin_ff = $&capacitance1"
  echo "buffer of s2 at code $code"
  let ugb = crossing2 / 1e9
  let error = 1 - gain2
  echo "ugb_ghz = $&ugb"
  echo "phase_margin_deg = $&margin2"
  echo "gain_error = $&error"
  echo "cin_ff = $&capacitance2"
  echo "buffer of s3 at code $code"
  let ugb = crossing3 / 1e9
  let error = 1 - gain3
  echo "ugb_ghz = $&ugb"
  echo "phase_margin_deg = $&margin3"
  echo "gain_error = $&error"
  echo "cin_ff = $&capacitance3"
  alter vsource0 ac = 0
  alter iprobe1 ac = 1
  ac lin 1 1e6 1e6
  let rout = mag(v(o0_1))
  echo "buffer of s1 at code $code"
  echo "rout_ohm = $&rout"
  alter iprobe1 ac = 0
  alter iprobe2 ac = 1
  ac lin 1 1e6 1e6
  let rout = mag(v(o0_2))
  echo "buffer of s2 at code $code"
  echo "rout_ohm = $&rout"
  alter iprobe2 ac = 0
  alter iprobe3 ac = 1
  ac lin 1 1e6 1e6
  let rout = mag(v(o0_3))
  echo "buffer of s3 at code $code"
  echo "rout_ohm = $&rout"
  alter iprobe3 ac = 0
end
.endc

.end
