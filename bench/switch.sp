Assefil C1 switch resistance bench
* ============================================================================
* switch.sp
* On-resistance of one C1 unit switch over the swing
* ============================================================================

* capbank_s3c1 is a child of the drawn cell core_q193, not a cell of its own,
* so its schematic netlist is included here for this DC and AC measurement.
.include $ROOT/build/cells/capbank_s3c1.spice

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
vplate  plate  0 {center}

* Code 31, every switch on, and code 0
vline  on  0 {vdd}
vlinen off 0 0

* ----------------------------------------------------------------------------
* C1 banks of S1, S2 and S3 at code 31 for Ron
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
* The same banks for the unit's capacitance at 75 MHz
* ----------------------------------------------------------------------------
* The step is C(31) - C(0) over 31 codes. At code 0 the bit 0 plate node
* holds the unit in parallel with the off gate's capacitance Cg, and the step
* is the unit in series with Cg taken from the unit, so unit^2 = step * C(n0).
vfull1 full1 0 dc {center} ac 1
xfull1 full1 plate on on on on on off off off off off 0 capbank_s1c1
vempty1 empty1 0 dc {center} ac 1
xempty1 empty1 plate off off off off off on on on on on 0 capbank_s1c1
xnode1 plate plate off off off off off on on on on on 0 capbank_s1c1
inode1 0 xnode1.n0 dc 0 ac 0

vfull2 full2 0 dc {center} ac 1
xfull2 full2 plate on on on on on off off off off off 0 capbank_s2c1
vempty2 empty2 0 dc {center} ac 1
xempty2 empty2 plate off off off off off on on on on on 0 capbank_s2c1
xnode2 plate plate off off off off off on on on on on 0 capbank_s2c1
inode2 0 xnode2.n0 dc 0 ac 0

vfull3 full3 0 dc {center} ac 1
xfull3 full3 plate on on on on on off off off off off 0 capbank_s3c1
vempty3 empty3 0 dc {center} ac 1
xempty3 empty3 plate off off off off off on on on on on 0 capbank_s3c1
xnode3 plate plate off off off off off on on on on on 0 capbank_s3c1
inode3 0 xnode3.n0 dc 0 ac 0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
save common xs1c1.n0 xs2c1.n0 xs3c1.n0 xnode1.n0 xnode2.n0 xnode3.n0
+ vfull1#branch vempty1#branch vfull2#branch vempty2#branch vfull3#branch vempty3#branch
let omega = 2 * pi * 75e6
let low = center - 0.165
let high = center + 0.125

* Each analysis starts a new plot, so results are carried in variables.
set steps = ( )
set units = ( )

* unit capacitance at 75 MHz
ac lin 1 75e6 75e6
foreach bank 1 2 3
  let step = (imag(i(vempty{$bank})) - imag(i(vfull{$bank}))) / omega / 31
  set steps = ( $steps "$&step" )
end
alter vfull1 ac = 0
alter vempty1 ac = 0
alter vfull2 ac = 0
alter vempty2 ac = 0
alter vfull3 ac = 0
alter vempty3 ac = 0
alter inode1 ac = 1
alter inode2 ac = 1
alter inode3 ac = 1
ac lin 1 75e6 75e6
foreach bank 1 2 3
  let node = -1 / (omega * imag(v(xnode{$bank}.n0)))
  let unit = sqrt($steps[$bank] * node)
  set units = ( $units "$&unit" )
end

* 0.735 to 1.025 V, 59 points
dc vcommon $&low $&high 5m

* Ron against 1/w0 at 75 MHz
foreach bank 1 2 3
  let resistance = (v(xs{$bank}c1.n0) - v(common)) / 1u
  let worst = vecmax(resistance)
  let at_low = resistance[0]
  let at_center = resistance[33]
  let at_high = resistance[58]
  let ratio = 100 * worst * $units[$bank] * omega
  let unit_ff = $units[$bank] * 1e15
  let step_ff = $steps[$bank] * 1e15
  echo "bank s{$bank}c1, Ron at $&low, $&center and $&high V: $&at_low $&at_center $&at_high Ohm"
  echo "step_ff = $&step_ff"
  echo "unit_ff = $&unit_ff"
  echo "switch_ohm = $&worst"
  echo "switch_rc_pct = $&ratio"
end
.endc

.end
