Assefil buffer bench for the model
* ============================================================================
* buffer.sp
* Gain error, Rout, input capacitance, transfer and pair of each buffer
* ============================================================================

* The transfer and pair sweeps run only with the variable distortion set
* (ngspice --define=distortion), as the model's records need them and its
* cutoff does not.

.include $ROOT/netlist/sections.spice

* Middle of the range; the figures move little with the code.
.param code = 16

* ----------------------------------------------------------------------------
* Supplies, bias, reference and code lines
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0
* The cascade and the followers have a bias each, as a shared nbias would
* couple them.
ireference_cascade vdd ibias_cascade 100u
xbias_cascade ibias_cascade nbias_cascade vdd vss bias
ireference_transfer vdd ibias_transfer 100u
xbias_transfer ibias_transfer nbias_transfer vdd vss bias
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
* Closed cascade for gain, Rout and input capacitance
* ----------------------------------------------------------------------------
* Each buffer's input reaches its mid node through a 0 V source, whose
* current gives the input capacitance, and a current probe on each output
* gives Rout. The negative half carries no signal.
vsource_p source_p 0 dc 0 ac 1
rsource_p source_p coupled_p 50
ccouple_p coupled_p in_p 1n
rinput_p  in_p vcm 20k
xs1_p in_p o1_p o1_p m1_p p1_p nbias_cascade b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s1
vsense1 m1_p p1_p 0
iprobe1 0 o1_p dc 0 ac 0
xs2_p o1_p o2_p o2_p m2_p p2_p nbias_cascade b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s2
vsense2 m2_p p2_p 0
iprobe2 0 o2_p dc 0 ac 0
vsense3 m3_p p3_p 0
iprobe3 0 o3_p dc 0 ac 0
cload_p o3_p 0 1p
rload_p o3_p vcm 10k

vsource_n source_n 0 0
rsource_n source_n coupled_n 50
ccouple_n coupled_n in_n 1n
rinput_n  in_n vcm 20k
xs1_n in_n o1_n o1_n m1_n m1_n nbias_cascade b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s1
xs2_n o1_n o2_n o2_n m2_n m2_n nbias_cascade b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s2
cload_n o3_n 0 1p
rload_n o3_n vcm 10k

xs3 o2_p o2_n o3_p o3_n o3_p o3_n m3_p m3_n p3_p m3_n nbias_cascade
+ b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss core_q193

* ----------------------------------------------------------------------------
* Followers for the transfer
* ----------------------------------------------------------------------------
* One pair of each buffer, driven in antiphase about that buffer's input in
* the cascade, so the even-order terms cancel in the pair's difference as
* they do in the filter. S1's and S2's buffers carry no DC load there, and
* S3's carries the filter's load.
vdrive drive 0 dc 0
vcommon1 common1 0 0.9
vcommon2 common2 0 0.9
vcommon3 common3 0 0.9
edrive1_p drive1_p common1 drive 0 1
edrive1_n drive1_n common1 drive 0 -1
edrive2_p drive2_p common2 drive 0 1
edrive2_n drive2_n common2 drive 0 -1
edrive3_p drive3_p common3 drive 0 1
edrive3_n drive3_n common3 drive 0 -1

xfollow1_p drive1_p follow1_p follow1_p nbias_transfer vdd vss buffer
xfollow1_n drive1_n follow1_n follow1_n nbias_transfer vdd vss buffer
xfollow2_p drive2_p follow2_p follow2_p nbias_transfer vdd vss buffer
xfollow2_n drive2_n follow2_n follow2_n nbias_transfer vdd vss buffer

xfollow3 drive3_p drive3_n follow3_p follow3_n follow3_p follow3_n
+ follow_mid_p follow_mid_n drive3_p drive3_n nbias_transfer
+ b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss core_q193
cfollow3_p follow3_p 0 1p
rfollow3_p follow3_p vcm 10k
cfollow3_n follow3_n 0 1p
rfollow3_n follow3_n vcm 10k

* ----------------------------------------------------------------------------
* Input pairs with the output held
* ----------------------------------------------------------------------------
* One pair of each buffer again, each output and fb held at the follower's
* own output with no drive, and the input moved by the error either way, so
* the held source's current is the pair's large-signal current at that
* error. S3's R1 end sits at the common voltage and carries no current.
verror error 0 dc 0
vhold1_p hold1_p 0 0.9
vhold1_n hold1_n 0 0.9
vhold2_p hold2_p 0 0.9
vhold2_n hold2_n 0 0.9
vhold3_p hold3_p 0 0.9
vhold3_n hold3_n 0 0.9
epair1_p pair1_p common1 error 0 1
epair1_n pair1_n common1 error 0 -1
epair2_p pair2_p common2 error 0 1
epair2_n pair2_n common2 error 0 -1
epair3_p pair3_p common3 error 0 1
epair3_n pair3_n common3 error 0 -1

xpair1_p pair1_p hold1_p hold1_p nbias_transfer vdd vss buffer
xpair1_n pair1_n hold1_n hold1_n nbias_transfer vdd vss buffer
xpair2_p pair2_p hold2_p hold2_p nbias_transfer vdd vss buffer
xpair2_n pair2_n hold2_n hold2_n nbias_transfer vdd vss buffer

xpair3 common3 common3 hold3_p hold3_n hold3_p hold3_n
+ pair_mid_p pair_mid_n pair3_p pair3_n nbias_transfer
+ b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss core_q193

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
save o1_p o2_p o3_p m1_p m2_p m3_p p1_p p2_p p3_p vsense1#branch vsense2#branch vsense3#branch
+ drive1_p drive1_n drive2_p drive2_n drive3_p drive3_n
+ follow1_p follow1_n follow2_p follow2_n follow3_p follow3_n
+ pair1_p pair1_n pair2_p pair2_n pair3_p pair3_n
+ vhold1_p#branch vhold1_n#branch vhold2_p#branch vhold2_n#branch vhold3_p#branch vhold3_n#branch

* gain at 1 MHz and input capacitance at 75 MHz
ac dec 20 1e6 1e8
foreach section 1 2 3
  let follow = real(v(o{$section}_p) / v(m{$section}_p))
  let input = 1e15 * imag(i(vsense{$section}) / v(p{$section}_p)) / (2 * pi * frequency)
  meas ac gain find follow at = 1e6
  meas ac capacitance find input at = 75e6
  let gain_error = 1 - gain
  echo "buffer of s$section"
  echo "gain_error = $&gain_error"
  echo "cin_ff = $&capacitance"
end

* Rout at 1 MHz, one probe at a time
alter vsource_p ac = 0
foreach section 1 2 3
  alter iprobe{$section} ac = 1
  ac lin 1 1e6 1e6
  let rout_ohm = mag(v(o{$section}_p))
  echo "buffer of s$section"
  echo "rout_ohm = $&rout_ohm"
  alter iprobe{$section} ac = 0
end

if $?distortion
  * operating point of each buffer's input
  op
  set common1 = "$&v(m1_p)"
  set common2 = "$&v(m2_p)"
  set common3 = "$&v(m3_p)"

  * transfer of each pair, half of each difference, over the section's swing
  * and its headroom
  alter vcommon1 dc = $common1
  alter vcommon2 dc = $common2
  alter vcommon3 dc = $common3
  op
  set hold1 = "$&v(follow1_p)"
  set hold2 = "$&v(follow2_p)"
  set hold3 = "$&v(follow3_p)"
  dc vdrive -0.35 0.35 0.01
  let input1 = (v(drive1_p) - v(drive1_n)) / 2
  let input2 = (v(drive2_p) - v(drive2_n)) / 2
  let input3 = (v(drive3_p) - v(drive3_n)) / 2
  let output1 = (v(follow1_p) - v(follow1_n)) / 2
  let output2 = (v(follow2_p) - v(follow2_n)) / 2
  let output3 = (v(follow3_p) - v(follow3_n)) / 2
  wrdata buffer_transfer.txt input1 output1 input2 output2 input3 output3
  echo "operating_point_v = $common1"
  echo "operating_point_v = $common2"
  echo "operating_point_v = $common3"
  echo "output_point_v = $hold1"
  echo "output_point_v = $hold2"
  echo "output_point_v = $hold3"

  * pair current at the held output, half of each difference
  alter vhold1_p dc = $hold1
  alter vhold1_n dc = $hold1
  alter vhold2_p dc = $hold2
  alter vhold2_n dc = $hold2
  alter vhold3_p dc = $hold3
  alter vhold3_n dc = $hold3
  dc verror -0.1 0.1 0.0025
  let error1 = (v(pair1_p) - v(pair1_n)) / 2
  let error2 = (v(pair2_p) - v(pair2_n)) / 2
  let error3 = (v(pair3_p) - v(pair3_n)) / 2
  let current1 = (i(vhold1_p) - i(vhold1_n)) / 2
  let current2 = (i(vhold2_p) - i(vhold2_n)) / 2
  let current3 = (i(vhold3_p) - i(vhold3_n)) / 2
  wrdata buffer_pair.txt error1 current1 error2 current2 error3 current3
end
.endc

.end
