Assefil calibrator bench for the model
* ============================================================================
* calibrator.sp
* Replica bit weights, flop window and comparator offset
* ============================================================================

.include $ROOT/netlist/calibrator.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Two bit trials as the search makes them, on clock edges 0 to 7 after two
* edges of discharge. The first, at code_history, has release at edge 1 and
* strobe at edge 2, and leaves the comparator and the threshold as a
* previous bit does. The second, at code_trial, has release at edge 5 and
* strobe at edge 6, and window is the time between these two edges, which
* the offset search moves.
.param period = 19.23n
.param window = 19.23n
.param start  = 5n
.param lag    = 1n
.param edge   = 200p

.param e0 = {start + 2*period}
.param e1 = {e0 + period}
.param e2 = {e0 + 2*period}
.param e3 = {e0 + 3*period}
.param e4 = {e0 + 4*period}
.param e5 = {e0 + 5*period}
.param e6 = {e5 + window}
.param e7 = {e6 + period}

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------
.param code_history = 0
.param code_trial   = 0
.param strobes      = 1
.param history0 = {code_history - 2*floor(code_history/2)}
.param history1 = {floor(code_history/2) - 2*floor(code_history/4)}
.param history2 = {floor(code_history/4) - 2*floor(code_history/8)}
.param history3 = {floor(code_history/8) - 2*floor(code_history/16)}
.param history4 = {floor(code_history/16) - 2*floor(code_history/32)}
.param trial0 = {code_trial - 2*floor(code_trial/2)}
.param trial1 = {floor(code_trial/2) - 2*floor(code_trial/4)}
.param trial2 = {floor(code_trial/4) - 2*floor(code_trial/8)}
.param trial3 = {floor(code_trial/8) - 2*floor(code_trial/16)}
.param trial4 = {floor(code_trial/16) - 2*floor(code_trial/32)}

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0

* reference through the source resistance the calibration bench gives it
vreference reference_source 0 0.9
rreference reference_source vref 1k

* ----------------------------------------------------------------------------
* Clock through the top level's gate and buffer
* ----------------------------------------------------------------------------
* Edges -2 to 5 come from the first source and 6 to 7 from the second. The
* gate is held open, as it is until done.
vclock_early clock_early 0 pulse(0 {vdd} {start - edge/2} {edge} {edge}
+ {period/2 - edge} {period} 8)
vclock_late clock_source clock_early pulse(0 {vdd} {e6 - edge/2} {edge} {edge}
+ {period/2 - edge} {period} 2)
rclock clock_source clk 50

xclock_gate clk vdd vss vss vdd vdd clk_gated sky130_fd_sc_hd__dlclkp_1
xclock_cal  clk_gated vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_4

* ----------------------------------------------------------------------------
* Logic lines
* ----------------------------------------------------------------------------
* charge high after edges 0 to 3 and 4 to 7, as the search sets it
vcharge charge_source 0 pwl(0 0 {e0 + lag} 0 {e0 + lag + edge} {vdd}
+ {e3 + lag} {vdd} {e3 + lag + edge} 0 {e4 + lag} 0 {e4 + lag + edge} {vdd}
+ {e7 + lag} {vdd} {e7 + lag + edge} 0)
rcharge charge_source charge 200

* strobe_en high after edges 1 to 2 and 5 to 6, or held low with strobes 0
vstrobe strobe_source 0 pwl(0 0 {e1 + lag} 0 {e1 + lag + edge} {vdd*strobes}
+ {e2 + lag} {vdd*strobes} {e2 + lag + edge} 0 {e5 + lag} 0 {e5 + lag + edge} {vdd*strobes}
+ {e6 + lag} {vdd*strobes} {e6 + lag + edge} 0)
rstrobe strobe_source strobe_en 200

* code lines change after edge 3, with the end of the first trial
vb0  b0_source  0 pwl(0 {vdd*history0} {e3 + lag} {vdd*history0} {e3 + lag + edge} {vdd*trial0})
vb1  b1_source  0 pwl(0 {vdd*history1} {e3 + lag} {vdd*history1} {e3 + lag + edge} {vdd*trial1})
vb2  b2_source  0 pwl(0 {vdd*history2} {e3 + lag} {vdd*history2} {e3 + lag + edge} {vdd*trial2})
vb3  b3_source  0 pwl(0 {vdd*history3} {e3 + lag} {vdd*history3} {e3 + lag + edge} {vdd*trial3})
vb4  b4_source  0 pwl(0 {vdd*history4} {e3 + lag} {vdd*history4} {e3 + lag + edge} {vdd*trial4})
vb0n b0n_source 0 pwl(0 {vdd*(1 - history0)} {e3 + lag} {vdd*(1 - history0)} {e3 + lag + edge} {vdd*(1 - trial0)})
vb1n b1n_source 0 pwl(0 {vdd*(1 - history1)} {e3 + lag} {vdd*(1 - history1)} {e3 + lag + edge} {vdd*(1 - trial1)})
vb2n b2n_source 0 pwl(0 {vdd*(1 - history2)} {e3 + lag} {vdd*(1 - history2)} {e3 + lag + edge} {vdd*(1 - trial2)})
vb3n b3n_source 0 pwl(0 {vdd*(1 - history3)} {e3 + lag} {vdd*(1 - history3)} {e3 + lag + edge} {vdd*(1 - trial3)})
vb4n b4n_source 0 pwl(0 {vdd*(1 - history4)} {e3 + lag} {vdd*(1 - history4)} {e3 + lag + edge} {vdd*(1 - trial4)})
rb0  b0_source  b0  200
rb1  b1_source  b1  200
rb2  b2_source  b2  200
rb3  b3_source  b3  200
rb4  b4_source  b4  200
rb0n b0n_source b0n 200
rb1n b1n_source b1n 200
rb2n b2n_source b2n 200
rb3n b3n_source b3n 200
rb4n b4n_source b4n 200

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut clk_buf charge strobe_en b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n cmp vref vdd vss
+ calibrator

* logic input and its wire
ccmp cmp 0 5f

.control
save v(vdd) v(clk_buf) v(cmp) v(xdut.replica) v(xdut.threshold) v(xdut.strobe)
+ v(xdut.release_n)

* ----------------------------------------------------------------------------
* Crossing at code 0 and at each single bit
* ----------------------------------------------------------------------------
* Time from release to the threshold, in both trials of four runs, and the
* threshold there.
* The comparator's kickback at a strobe delays any later crossing by a few
* tenths of a nanosecond, which is not the bank's, so each crossing is taken
* before any strobe, and the two runs of single bits keep the comparator
* idle. The first trial takes the slow bits, which must cross before edge 3,
* where the code lines change. The first two runs end their second trial on
* the other side of the turning, so the comparator turns at the second
* strobe both ways and its delay is seen. A crossing out of place prints an
* Error line, which stops scripts/model.py.
set histories = ( 31 1 16 8 )
set trials    = ( 0 31 2 4 )
set strobing  = ( 1 1 0 0 )
set index = 1
repeat 4
  set history = $histories[$index]
  set trial = $trials[$index]
  alterparam code_history = $history
  alterparam code_trial = $trial
  alterparam strobes = $strobing[$index]
  alterparam window = 19.23n
  reset
  tran 20p 165n 0 50p
  meas tran supply find v(vdd) at=1n
  let half = supply/2
  meas tran clock_one when v(clk_buf)=$&half rise=4
  meas tran clock_two when v(clk_buf)=$&half rise=5
  meas tran clock_three when v(clk_buf)=$&half rise=6
  meas tran clock_five when v(clk_buf)=$&half rise=8
  meas tran clock_six when v(clk_buf)=$&half rise=9
  meas tran release_time when v(xdut.release_n)=$&half fall=1 td=$&clock_five
  let release_ns = 1e9*(release_time - clock_five)
  echo "flops in run $index"
  echo "release_ns = $&release_ns"
  set release_ns = "$&release_ns"

  * first trial
  if $history lt 31
    meas tran release_first when v(xdut.release_n)=$&half fall=1 td=$&clock_one
    meas tran cross_first when v(xdut.replica)=v(xdut.threshold) rise=1 td=$&release_first
    meas tran level_first find v(xdut.threshold) at=$&cross_first
    let crossing_ns = 1e9*(cross_first - release_first)
    echo "replica at code $history"
    echo "crossing_code = $history"
    echo "crossing_ns = $&crossing_ns"
    echo "threshold_v = $&level_first"
    set crossing{$history} = "$&crossing_ns"
    let limit = clock_three
    if $strobing[$index] eq 1
      let limit = clock_two
    end
    if cross_first gt limit
      echo "Error: code $history crosses after a strobe or a change of code"
    end
  end

  * second trial
  if $strobing[$index] eq 1
    meas tran strobe_time when v(xdut.strobe)=$&half rise=1 td=$&clock_six
    meas tran decision_time when v(cmp)=$&half cross=1 td=$&strobe_time
    let strobe_ns = 1e9*(strobe_time - clock_six)
    let decision_ns = 1e9*(decision_time - strobe_time)
    echo "comparator from code $history to code $trial"
    echo "strobe_ns = $&strobe_ns"
    echo "decision_ns = $&decision_ns"
    set strobe_ns = "$&strobe_ns"
  end
  if $trial lt 31
    meas tran cross_time when v(xdut.replica)=v(xdut.threshold) rise=1 td=$&release_time
    meas tran level_time find v(xdut.threshold) at=$&cross_time
    let crossing_ns = 1e9*(cross_time - release_time)
    echo "replica at code $trial"
    echo "crossing_code = $trial"
    echo "crossing_ns = $&crossing_ns"
    echo "threshold_v = $&level_time"
    set crossing{$trial} = "$&crossing_ns"
    if ($strobing[$index] eq 1) and (cross_time gt strobe_time)
      echo "Error: code $trial crosses after its strobe"
    end
  end
  let next = $index + 1
  set index = "$&next"
end

* ----------------------------------------------------------------------------
* Turning code from the bit weights
* ----------------------------------------------------------------------------
* The search's own steps on the crossings that the weights give, each bit
* kept where the replica crosses before the strobe. The turning lies between
* the code kept and the next one up, whatever the weights.
let open_ns = 19.23 + $strobe_ns - $release_ns
set weights = ( 16 8 4 2 1 )
set bit_crossings = ( $crossing16 $crossing8 $crossing4 $crossing2 $crossing1 )
let kept = 0
let kept_ns = $crossing0
set index = 1
repeat 5
  let trial_ns = kept_ns + $bit_crossings[$index] - $crossing0
  if trial_ns le open_ns
    let kept = kept + $weights[$index]
    let kept_ns = trial_ns
  end
  let next = $index + 1
  set index = "$&next"
end
let below = kept
if below gt 30
  let below = 30
end
let above = below + 1
echo "estimated_code = $&kept"
set codes = ( "$&below" "$&above" )

* ----------------------------------------------------------------------------
* Turning window at the two codes about the turning
* ----------------------------------------------------------------------------
* The clock period between edges 5 and 6 is searched for the point where the
* decision turns, six halvings from 0.5 ns either side of the window that
* the weights give at the first code, then five from 0.25 ns either side at
* the second, moved by what the first found. The replica less the threshold
* at the strobe there is the comparator's offset as the search sees it,
* kickback included.
set halvings = ( 6 5 )
set spans = ( 0.5e-9 0.25e-9 )
set shift = 0
set index = 1
foreach code $codes
  let expected_ns = $crossing0
  + + ($crossing1 - $crossing0)*($code - 2*floor($code/2))
  + + ($crossing2 - $crossing0)*(floor($code/2) - 2*floor($code/4))
  + + ($crossing4 - $crossing0)*(floor($code/4) - 2*floor($code/8))
  + + ($crossing8 - $crossing0)*(floor($code/8) - 2*floor($code/16))
  + + ($crossing16 - $crossing0)*(floor($code/16) - 2*floor($code/32))
  let expected = 1e-9*(expected_ns - $strobe_ns + $release_ns)
  let low = expected + $shift - $spans[$index]
  let high = expected + $shift + $spans[$index]
  set expected = "$&expected"
  set first_low = "$&low"
  set first_high = "$&high"
  set low = "$&low"
  set high = "$&high"
  set gap_low = 0
  set gap_high = 0
  repeat $halvings[$index]
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam code_history = $code
    alterparam code_trial = $code
    alterparam window = $middle
    alterparam strobes = 1
    reset
    tran 20p 181n 0 50p
    meas tran supply find v(vdd) at=1n
    let half = supply/2
    meas tran clock_six when v(clk_buf)=$&half rise=9
    meas tran clock_seven when v(clk_buf)=$&half rise=10
    meas tran strobe_time when v(xdut.strobe)=$&half rise=1 td=$&clock_six
    meas tran at_strobe find v(xdut.replica) at=$&strobe_time
    meas tran level_strobe find v(xdut.threshold) at=$&strobe_time
    let read_time = clock_seven - 0.3e-9
    meas tran decision find v(cmp) at=$&read_time
    let gap = 1000*(at_strobe - level_strobe)
    if decision gt half
      set high = $middle
      set gap_high = "$&gap"
    else
      set low = $middle
      set gap_low = "$&gap"
    end
  end
  let turning = ($low + $high)/2
  let turning_ns = 1e9*turning + $strobe_ns - $release_ns
  let offset_mv = ($gap_low + $gap_high)/2
  let edge_room = 0.01*$spans[$index]
  let inside = ($low gt $first_low + edge_room) and ($high lt $first_high - edge_room)
  let moved = turning - $expected
  set shift = "$&moved"
  echo "turning at code $code"
  echo "turning_code = $code"
  echo "turning_window_ns = $&turning_ns"
  echo "offset_mv = $&offset_mv"
  echo "turning_found = $&inside"
  let next = $index + 1
  set index = "$&next"
end
.endc

.end
