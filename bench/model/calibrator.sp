Assefil calibrator bench for the model
* ============================================================================
* calibrator.sp
* Replica time constant, flop window and comparator offset
* ============================================================================

.include $ROOT/netlist/calibrator.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Two bit trials as the search makes them, on clock edges 0 to 7 after two
* edges of discharge. The first trial, at code_history, leaves the comparator
* and the threshold as a previous bit does. The second, at code_trial, has
* release at edge 5 and strobe at edge 6, and window is the time between
* these two edges, which the offset search moves.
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

* strobe_en high after edges 1 to 2 and 5 to 6
vstrobe strobe_source 0 pwl(0 0 {e1 + lag} 0 {e1 + lag + edge} {vdd}
+ {e2 + lag} {vdd} {e2 + lag + edge} 0 {e5 + lag} 0 {e5 + lag + edge} {vdd}
+ {e6 + lag} {vdd} {e6 + lag + edge} 0)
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
xdut clk_buf charge strobe_en b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n cmp vdd vss
+ calibrator

* logic input and its wire
ccmp cmp 0 5f

.control
save v(vdd) v(clk_buf) v(cmp) v(xdut.replica) v(xdut.strobe) v(xdut.release_n)

* ----------------------------------------------------------------------------
* Time constant at codes 0 and 31
* ----------------------------------------------------------------------------
* Time from release to 12/19 of the supply. The first trial is at the other
* end of the range, so the comparator turns at the second strobe and its
* delay is seen. The run lasts until code 31 has crossed.
set other = ( 31 0 )
set index = 1
foreach code 0 31
  alterparam code_history = $other[$index]
  alterparam code_trial = $code
  alterparam window = 19.23n
  reset
  tran 20p 200n 0 50p
  meas tran supply find v(vdd) at=1n
  let half = supply/2
  let level = supply*12/19
  meas tran clock_five when v(clk_buf)=$&half rise=8
  meas tran clock_six when v(clk_buf)=$&half rise=9
  meas tran release_time when v(xdut.release_n)=$&half fall=1 td=$&clock_five
  meas tran strobe_time when v(xdut.strobe)=$&half rise=1 td=$&clock_six
  meas tran cross_time when v(xdut.replica)=$&level rise=1 td=$&release_time
  meas tran decision_time when v(cmp)=$&half cross=1 td=$&strobe_time
  let crossing_ns = 1e9*(cross_time - release_time)
  let release_ns = 1e9*(release_time - clock_five)
  let strobe_ns = 1e9*(strobe_time - clock_six)
  let decision_ns = 1e9*(decision_time - strobe_time)
  echo "replica at code $code"
  echo "crossing_ns = $&crossing_ns"
  echo "release_ns = $&release_ns"
  echo "strobe_ns = $&strobe_ns"
  echo "decision_ns = $&decision_ns"
  set crossing{$code} = "$&crossing_ns"
  set release{$code} = "$&release_ns"
  set strobe{$code} = "$&strobe_ns"
  set index = 2
end

* ----------------------------------------------------------------------------
* Turning window at the two codes about the crossing
* ----------------------------------------------------------------------------
* The clock period between edges 5 and 6 is searched, seven halvings from
* 1 ns either side of the straight-line estimate, for the point where the
* decision turns. The replica less 12/19 of the supply at the strobe there
* is the comparator's offset as the search sees it, kickback included.
let per_code = ($crossing31 - $crossing0)/31
let open_ns = 19.23 + $strobe0 - $release0
let estimate = (open_ns - $crossing0)/per_code
set per_code = "$&per_code"
let below = floor(estimate)
if below lt 0
  let below = 0
end
if below gt 30
  let below = 30
end
let above = below + 1
set codes = ( "$&below" "$&above" )

foreach code $codes
  let expected = 1e-9*($crossing0 + $per_code*$code - $strobe0 + $release0)
  let low = expected - 1e-9
  let high = expected + 1e-9
  set expected = "$&expected"
  set low = "$&low"
  set high = "$&high"
  set gap_low = 0
  set gap_high = 0
  repeat 7
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam code_history = $code
    alterparam code_trial = $code
    alterparam window = $middle
    reset
    tran 20p 181n 0 50p
    meas tran supply find v(vdd) at=1n
    let half = supply/2
    meas tran clock_six when v(clk_buf)=$&half rise=9
    meas tran clock_seven when v(clk_buf)=$&half rise=10
    meas tran strobe_time when v(xdut.strobe)=$&half rise=1 td=$&clock_six
    meas tran at_strobe find v(xdut.replica) at=$&strobe_time
    let read_time = clock_seven - 0.3e-9
    meas tran decision find v(cmp) at=$&read_time
    let gap = 1000*(at_strobe - supply*12/19)
    if decision gt half
      set high = $middle
      set gap_high = "$&gap"
    else
      set low = $middle
      set gap_low = "$&gap"
    end
  end
  let turning_ns = 1e9*($low + $high)/2 + $strobe0 - $release0
  let offset_mv = ($gap_low + $gap_high)/2
  let inside = ($low gt $expected - 0.99e-9) and ($high lt $expected + 0.99e-9)
  echo "turning at code $code"
  echo "turning_code = $code"
  echo "turning_window_ns = $&turning_ns"
  echo "offset_mv = $&offset_mv"
  echo "turning_found = $&inside"
end
.endc

.end
