Assefil C1 switch resistance bench
* ============================================================================
* switch.sp
* On-resistance of one C1 unit switch over the swing
* ============================================================================

* Copies for the .control block
* The common mode is the 0.9 V reference, not vdd/2, and the buffers move
* it by up to 40 mV over the corners, so the sweep adds 40 mV below.
.param center = 0.9
.csparam center = {center}

* ----------------------------------------------------------------------------
* Supply, common voltage and code lines
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vcommon common 0 {center}

* Code 31, every switch on
vline  on  0 {vdd}
vlinen off 0 0

* ----------------------------------------------------------------------------
* C1 banks of S1, S2 and S3
* ----------------------------------------------------------------------------
* Both plates sit on the swept common voltage. The probe current enters the
* bit 0 unit's plate node inside each bank, and at DC it can only leave
* through that unit's transmission gate, so the node rises by Ron times 1 uA.
xs1c1 common common on on on on on off off off off off 0 capbank_s1c1
iprobe1 0 xs1c1.n0 1u

xs2c1 common common on on on on on off off off off off 0 capbank_s2c1
iprobe2 0 xs2c1.n0 1u

xs3c1 common common on on on on on off off off off off 0 capbank_s3c1
iprobe3 0 xs3c1.n0 1u

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
save common xs1c1.n0 xs2c1.n0 xs3c1.n0

* 0.735 to 1.025 V, 59 points
let low = center - 0.165
let high = center + 0.125
dc vcommon $&low $&high 5m

* Unit capacitance is read from the kit's MIM element inside the bank.
let unit1 = @c.xs1c1.xcu0_0.c1[capacitance]
let unit2 = @c.xs2c1.xcu0_0.c1[capacitance]
let unit3 = @c.xs3c1.xcu0_0.c1[capacitance]

* Ron against 1/w0 at 75 MHz
foreach bank 1 2 3
  let resistance = (v(xs{$bank}c1.n0) - v(common)) / 1u
  let worst = vecmax(resistance)
  let at_low = resistance[0]
  let at_center = resistance[33]
  let at_high = resistance[58]
  let ratio = 100 * worst * unit{$bank} * 2 * pi * 75e6
  let unit_ff = unit{$bank} * 1e15
  echo "bank s{$bank}c1, Ron at $&low, $&center and $&high V: $&at_low $&at_center $&at_high Ohm"
  echo "unit_ff = $&unit_ff"
  echo "switch_ohm = $&worst"
  echo "switch_rc_pct = $&ratio"
end
.endc

.end
