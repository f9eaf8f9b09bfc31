Assefil section pole and step bench
* ============================================================================
* section.sp
* Pole frequency, Q and step settling of each section
* ============================================================================

.include $ROOT/netlist/sections.spice

.param code = 0

* High level of the code lines, the C1 gates' drive. Set apart from vdd, it
* splits the supply's share between the gates and the followers.
.param gate = {vdd}

* ----------------------------------------------------------------------------
* Supplies, bias, reference and code lines
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0
ireference vdd ibias 100u
xbias ibias nbias vdd vss bias
* Ideal 0.9 V return, the virtual ground of the differential load
vreference vcm 0 0.9

vline0  b0  0 {gate * (floor(code / 1) - 2 * floor(code / 2))}
vline0n b0n 0 {gate - gate * (floor(code / 1) - 2 * floor(code / 2))}
vline1  b1  0 {gate * (floor(code / 2) - 2 * floor(code / 4))}
vline1n b1n 0 {gate - gate * (floor(code / 2) - 2 * floor(code / 4))}
vline2  b2  0 {gate * (floor(code / 4) - 2 * floor(code / 8))}
vline2n b2n 0 {gate - gate * (floor(code / 4) - 2 * floor(code / 8))}
vline3  b3  0 {gate * (floor(code / 8) - 2 * floor(code / 16))}
vline3n b3n 0 {gate - gate * (floor(code / 8) - 2 * floor(code / 16))}
vline4  b4  0 {gate * (floor(code / 16) - 2 * floor(code / 32))}
vline4n b4n 0 {gate - gate * (floor(code / 16) - 2 * floor(code / 32))}

* ----------------------------------------------------------------------------
* Closed cascade as in the filter
* ----------------------------------------------------------------------------
* Both halves are driven in antiphase, so the buffers' signal on the shared
* nbias cancels as it does in the filter. A single-ended drive puts signal on
* nbias through the tail devices and moves the sections' Q by up to 10%.
* Section k's response is its differential output over its differential input,
* so each section is seen with its real load. S1's input is the source node,
* because its R1 includes the 50 Ohm. The sources step 10 mV for S1.
vsource_p source_p 0 dc 0 ac 0.5 pulse(0 5m 5n 100p 100p 1u 2u)
vsource_n source_n 0 dc 0 ac 0.5 180 pulse(0 -5m 5n 100p 100p 1u 2u)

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
* Steps into S2 and S3
* ----------------------------------------------------------------------------
* A plain 10 mV differential step stands in for the previous section, so each
* section's own settling is seen. 120 Ohm is near the Rout of a 1 mA follower.
vstep2_p step2_source_p 0 pulse(0.9 0.905 5n 100p 100p 1u 2u)
vstep2_n step2_source_n 0 pulse(0.9 0.895 5n 100p 100p 1u 2u)

rstep2_p step2_source_p step2_in_p 120
xstep2_s2_p step2_in_p step2_s2_p step2_s2_p step2_mid2_p step2_mid2_p nbias b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s2
cstep2_p step2_out_p 0 1p
rstep2_load_p step2_out_p vcm 10k

rstep2_n step2_source_n step2_in_n 120
xstep2_s2_n step2_in_n step2_s2_n step2_s2_n step2_mid2_n step2_mid2_n nbias b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s2
cstep2_n step2_out_n 0 1p
rstep2_load_n step2_out_n vcm 10k

xstep2_s3 step2_s2_p step2_s2_n step2_out_p step2_out_n step2_out_p step2_out_n
+ step2_mid3_p step2_mid3_n step2_mid3_p step2_mid3_n nbias
+ b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss core_q193

vstep3_p step3_source_p 0 pulse(0.9 0.905 5n 100p 100p 1u 2u)
vstep3_n step3_source_n 0 pulse(0.9 0.895 5n 100p 100p 1u 2u)

rstep3_p step3_source_p step3_in_p 120
cstep3_p step3_out_p 0 1p
rstep3_load_p step3_out_p vcm 10k

rstep3_n step3_source_n step3_in_n 120
cstep3_n step3_out_n 0 1p
rstep3_load_n step3_out_n vcm 10k

xstep3_s3 step3_in_p step3_in_n step3_out_p step3_out_n step3_out_p step3_out_n
+ step3_mid3_p step3_mid3_n step3_mid3_p step3_mid3_n nbias
+ b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss core_q193

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
save source_p source_n s1_p s1_n s2_p s2_n out_p out_n
+ step2_s2_p step2_s2_n step3_out_p step3_out_n

* nominal Q, and f0 at codes 0 and 31 for the trim range
set nominal = ( 0.518 0.707 1.932 )
set top = ( )
set bottom = ( )

foreach code 0 31
  alterparam code=$code
  reset

  * pole frequency at -90 degrees, Q from the gain there
  ac dec 200 1e6 1e9
  let response1 = (v(s1_p) - v(s1_n)) / (v(source_p) - v(source_n))
  let response2 = (v(s2_p) - v(s2_n)) / (v(s1_p) - v(s1_n))
  let response3 = (v(out_p) - v(out_n)) / (v(s2_p) - v(s2_n))
  * the cascade's -3 dB, for the supply split
  let cascade = db((v(out_p) - v(out_n)) / (v(source_p) - v(source_n)))
  meas ac cascade_reference find cascade at = 1e6
  let cascade_corner = cascade_reference - 3
  meas ac cascade_cutoff when cascade = cascade_corner fall = 1
  let cascade_mhz = cascade_cutoff / 1e6
  echo "cascade at code $code"
  echo "cascade_cutoff_mhz = $&cascade_mhz"
  foreach section 1 2 3
    let gain = mag(response{$section})
    let phase = 180 / pi * cph(response{$section})
    meas ac pole when phase = -90 fall = 1
    meas ac peak find gain at = pole
    meas ac base find gain at = 1e6
    let f0 = pole / 1e6
    let q = peak / base
    let error = 100 * (q / $nominal[$section] - 1)
    echo "section s$section at code $code"
    echo "f0_s{$section}_mhz = $&f0"
    echo "q_s{$section} = $&q"
    echo "q_s{$section}_error_pct = $&error"
    if $code = 0
      set top = ( $top "$&f0" )
    else
      set bottom = ( $bottom "$&f0" )
    end
  end

  * 10 mV steps, 2500 points at a fixed 50 ps
  tran 50p 125n 0 50p
  let output1 = v(s1_p) - v(s1_n)
  let output2 = v(step2_s2_p) - v(step2_s2_n)
  let output3 = v(step3_out_p) - v(step3_out_n)
  foreach section 1 2 3
    let output = output{$section}
    meas tran before find output at = 4.9n
    meas tran final find output at = 125n
    meas tran highest max output from = 5n to = 125n
    meas tran tail_high max output from = 100n to = 125n
    meas tran tail_low min output from = 100n to = 125n
    let swing = final - before
    let overshoot = 100 * (highest - final) / swing
    let band = abs(tail_high - final)
    if abs(tail_low - final) gt band
      let band = abs(tail_low - final)
    end
    let settled = band le 0.01 * abs(swing)
    echo "section s$section at code $code"
    echo "step_overshoot_s{$section}_pct = $&overshoot"
    echo "settled = $&settled"
  end
end

* ----------------------------------------------------------------------------
* Trim range against 75 MHz
* ----------------------------------------------------------------------------
* Margin by which 75 MHz lies inside f0 at codes 31 to 0, in percent.
foreach section 1 2 3
  let upper = $top[$section] / 75 - 1
  let lower = 1 - $bottom[$section] / 75
  let margin = upper
  if lower lt upper
    let margin = lower
  end
  let margin = 100 * margin
  echo "section s$section over codes 0 to 31"
  echo "trim_margin_pct = $&margin"
end
.endc

.end
