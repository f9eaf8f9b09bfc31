Replica timing of the calibrator over codes
* ============================================================================
* replica.sp
* Replica window, crossing code, kickback and discharge
* ============================================================================

.include $ROOT/netlist/calibrator.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Edge k of the 52 MHz clock is at first + k*period. Charge and strobe_en
* change one nanosecond after an edge, as the logic's outputs do. Edge -1
* ends the previous bit, so the replica is emptied and the comparator reset
* at edge 0 as in a search, and no state is left to the operating point.
.param period = 19.23n
.param first  = 24.23n
.param lag    = 1n
.param edge   = 100p

* ----------------------------------------------------------------------------
* Code under test
* ----------------------------------------------------------------------------
.param code = 12
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}

* reference through the source resistance the calibration bench gives it
vreference reference_source 0 0.9
rreference reference_source vref 1k

vclock clock_source 0 pulse(0 {vdd} {first - period - edge/2} {edge} {edge}
+ {period/2 - edge} {period})
rclock clock_source clk_buf 50

* charge falls after edge -1, rises after edge 1 and falls after edge 4
vcharge charge_source 0 pwl(0 {vdd} {first - period + lag} {vdd}
+ {first - period + lag + edge} 0 {first + period + lag} 0
+ {first + period + lag + edge} {vdd} {first + 4*period + lag} {vdd}
+ {first + 4*period + lag + edge} 0)
rcharge charge_source charge 500

* strobe_en falls after edge -1, then is high from edge 2 to edge 3
vstrobe strobe_source 0 pwl(0 {vdd} {first - period + lag} {vdd}
+ {first - period + lag + edge} 0 {first + 2*period + lag} 0
+ {first + 2*period + lag + edge} {vdd} {first + 3*period + lag} {vdd}
+ {first + 3*period + lag + edge} 0)
rstrobe strobe_source strobe_en 500

* code lines at 0 or vdd through the drivers' resistance
vb0  b0_source  0 {vdd*bit0}
vb1  b1_source  0 {vdd*bit1}
vb2  b2_source  0 {vdd*bit2}
vb3  b3_source  0 {vdd*bit3}
vb4  b4_source  0 {vdd*bit4}
vb0n b0n_source 0 {vdd*(1 - bit0)}
vb1n b1n_source 0 {vdd*(1 - bit1)}
vb2n b2n_source 0 {vdd*(1 - bit2)}
vb3n b3n_source 0 {vdd*(1 - bit3)}
vb4n b4n_source 0 {vdd*(1 - bit4)}
rb0  b0_source  b0  500
rb1  b1_source  b1  500
rb2  b2_source  b2  500
rb3  b3_source  b3  500
rb4  b4_source  b4  500
rb0n b0n_source b0n 500
rb1n b1n_source b1n 500
rb2n b2n_source b2n 500
rb3n b3n_source b3n 500
rb4n b4n_source b4n 500

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut clk_buf charge strobe_en b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n cmp vref vdd 0
+ calibrator

* logic input and its wire
ccmp cmp 0 5f

* ----------------------------------------------------------------------------
* A second comparator for its input offset
* ----------------------------------------------------------------------------
* The inputs sit at the threshold that the divider's unit counts give, and
* differ by a trial voltage. Each mismatch sample draws this copy afresh, so
* the spread over samples is the comparator's offset spread.
.param trial = 0
.param top_units = 12
.param bottom_units = 24
.param reference_units = 24
.param conductance_units = {1/top_units + 1/bottom_units + 1/reference_units}
.param level_offset = {(vdd/top_units + 0.9/reference_units)/conductance_units}
vnegative negative 0 {level_offset}
vpositive positive 0 {level_offset + trial}
voffset_clock offset_clock_source 0 pulse(0 {vdd} 5n {edge} {edge} {period/2 - edge} {period})
roffset_clock offset_clock_source offset_clock 50
xoffset positive negative offset_clock offset_out vdd 0 comparator
coffset offset_out 0 5f

.control
save v(vdd) v(vref) v(cmp) v(xdut.replica) v(xdut.threshold) v(xdut.strobe)
+ v(xdut.release_n) v(offset_out)

* ----------------------------------------------------------------------------
* One bit trial at a given code
* ----------------------------------------------------------------------------
* Each pass ends one period after the second discharge starts (edge 6). The
* gap is replica less threshold at the strobe, positive when the time
* constant is short and the search keeps the bit. Every tran starts a new
* plot, so results are carried in variables.
set period = 19.23e-9
set first = 24.23e-9

* successive approximation on the sign of the gap
set found = 0
set weight = 16
repeat 5
  let next = $found + $weight
  set trial = "$&next"
  alterparam code = $trial
  reset
  tran 20p 145n 0 50p
  meas tran supply find v(vdd) at=1n
  let half = supply/2
  let after = $first + 2.5*$period
  meas tran strobe_time when v(xdut.strobe)=$&half rise=1 td=$&after
  meas tran difference find v(xdut.replica) at=$&strobe_time
  meas tran level find v(xdut.threshold) at=$&strobe_time
  if difference - level gt 0
    set found = $trial
  end
  let next = $weight/2
  set weight = "$&next"
end

* gaps at the two codes about the crossing
let next = $found
if next gt 30
  let next = 30
end
set low = "$&next"
let next = next + 1
set high = "$&next"

alterparam code = $low
reset
tran 20p 145n 0 50p
meas tran supply find v(vdd) at=1n
let half = supply/2
let after = $first + 2.5*$period
meas tran strobe_time when v(xdut.strobe)=$&half rise=1 td=$&after
meas tran difference find v(xdut.replica) at=$&strobe_time
meas tran level find v(xdut.threshold) at=$&strobe_time
let read_time = $first + 4*$period + 0.5e-9
meas tran decision find v(cmp) at=$&read_time
let after = $first + 1.5*$period
meas tran release_time when v(xdut.release_n)=$&half fall=1 td=$&after
let before = strobe_time - 0.1e-9
let after = strobe_time + 5e-9
meas tran quiet find v(xdut.threshold) at=$&before
meas tran top max v(xdut.threshold) from=$&strobe_time to=$&after
meas tran bottom min v(xdut.threshold) from=$&strobe_time to=$&after
meas tran reference_level find v(vref) at=$&strobe_time
let after = $first + 4.5*$period
meas tran empty_time when v(xdut.release_n)=$&half rise=1 td=$&after
let full_time = empty_time + $period
meas tran residue find v(xdut.replica) at=$&full_time

let gap = difference - level
set low_gap = "$&gap"
let next = 1000*residue
set left = "$&next"
* The leg's current flows back into the reference through its 1 kOhm.
let next = 1000*(reference_level - 0.9)
set reference_ua = "$&next"
let next = (strobe_time - release_time)*1e9
set window = "$&next"
let next = 1000*abs(top - quiet)
if abs(quiet - bottom) gt abs(top - quiet)
  let next = 1000*abs(quiet - bottom)
end
set kick = "$&next"
let next = (gap gt 0) eq (decision gt half)
set low_agree = "$&next"

alterparam code = $high
reset
tran 20p 145n 0 50p
meas tran supply find v(vdd) at=1n
let half = supply/2
let after = $first + 2.5*$period
meas tran strobe_time when v(xdut.strobe)=$&half rise=1 td=$&after
meas tran difference find v(xdut.replica) at=$&strobe_time
meas tran level find v(xdut.threshold) at=$&strobe_time
let read_time = $first + 4*$period + 0.5e-9
meas tran decision find v(cmp) at=$&read_time
let gap = difference - level
let high_agree = (gap gt 0) eq (decision gt half)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let crossing = $low + $low_gap/($low_gap - gap)
let low_mv = 1000*$low_gap
let high_mv = 1000*gap
let agree = $low_agree + high_agree
echo "crossing_code = $&crossing"
echo "window_ns = $window"
echo "kickback_mv = $kick"
echo "reference_current_ua = $reference_ua"
echo "replica_discharged_mv = $left"
echo "gap_low_mv = $&low_mv"
echo "gap_high_mv = $&high_mv"
echo "decisions_agree = $&agree"

* ----------------------------------------------------------------------------
* Comparator offset by bisection
* ----------------------------------------------------------------------------
* The decision is read just before the third rising edge, after two strobes.
set lowtrial = -0.05
set hightrial = 0.05
repeat 12
  let middle = ($lowtrial + $hightrial)/2
  set middle = "$&middle"
  alterparam trial = $middle
  reset
  tran 50p 60n 0 50p
  meas tran offset_decision find v(offset_out) at=59n
  meas tran offset_supply find v(vdd) at=1n
  if offset_decision gt offset_supply/2
    set hightrial = $middle
  else
    set lowtrial = $middle
  end
end
let offset_mv = 1000*($lowtrial + $hightrial)/2
echo "comparator_offset_mv = $&offset_mv"
.endc

.end
