cal_sar co-simulation testbench
* ============================================================================
* sar.sp
* Trim search in d_cosim against a bench comparator
* ============================================================================

* The library path is relative, so ngspice must be started from the
* project root (make test-sar does so). The library is cal_sar_cosim behind
* cal_sar_bench, which drives every line high and then low within reset.
* d_cosim's stored output values are uninitialised until then.

.param vdd    = 1.8
.param period = {1/52e6}
.param target = 12
.csparam vdd    = {vdd}
.csparam period = {period}

* ----------------------------------------------------------------------------
* Clock and reset
* ----------------------------------------------------------------------------
vclock  clock_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rclock  clock_source clk 50
cclock  clk 0 20f

vreset  reset_source 0 pwl(0 0 5n 0 5.1n {vdd})
rreset  reset_source rst_n 50
creset  rst_n 0 20f

* ----------------------------------------------------------------------------
* Logic under test
* ----------------------------------------------------------------------------
.model logic_in  adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+                           t_rise=100p t_fall=100p)
.model sar_logic d_cosim(simulation="build/sar/library/cal_sar_bench.so")

alogic_in  [clk rst_n cmp] [dclk drst dcmp] logic_in
asar       [dclk drst dcmp]
+          [dcode4 dcode3 dcode2 dcode1 dcode0 dcharge dstrobe_en ddone]
+          sar_logic
alogic_out [dcode4 dcode3 dcode2 dcode1 dcode0 dcharge dstrobe_en ddone]
+          [code4 code3 code2 code1 code0 charge strobe_en done] logic_out

* output loads
ccode4    code4     0 20f
ccode3    code3     0 20f
ccode2    code2     0 20f
ccode1    code1     0 20f
ccode0    code0     0 20f
ccharge   charge    0 5f
cstrobe   strobe_en 0 5f
cdone     done      0 5f

* ----------------------------------------------------------------------------
* Bench comparator
* ----------------------------------------------------------------------------
* Stands for the replica, its release flop, the strobe flop and the latched
* comparator. The replica crosses in one period when the code is below
* target + 0.5 (the half-step offset of the real replica). A strobe with no
* release reads 0, and a strobe more than one period after release reads 1.
.model sense      adc_bridge(in_low={vdd/2} in_high={vdd/2}
+                            rise_delay=1p fall_delay=1p)
.model bench_flop d_dff(clk_delay=200p rise_delay=1p fall_delay=1p ic=0)
.model bench_jk   d_jkff(clk_delay=200p rise_delay=1p fall_delay=1p ic=0)
.model bench_and  d_and(rise_delay=1p fall_delay=1p)
.model bench_or   d_or(rise_delay=1p fall_delay=1p)
.model bench_not  d_inverter(rise_delay=1p fall_delay=1p)
.model drive      dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+                            t_rise=100p t_fall=100p)

bcode  code_value 0 v = u(v(code4)-vdd/2)*16 + u(v(code3)-vdd/2)*8
+                     + u(v(code2)-vdd/2)*4  + u(v(code1)-vdd/2)*2
+                     + u(v(code0)-vdd/2)
rcode  code_value 0 1meg
bbelow below 0 v = vdd * u(target + 0.5 - v(code_value))
rbelow below 0 1meg
asense [charge strobe_en below] [dcharge_line dstrobe_line dbelow] sense

* release flop and its one-period history
arelease dcharge_line dclk NULL NULL drelease NULL bench_flop
aopened  drelease     dclk NULL NULL dopened  NULL bench_flop

* decision = release & (opened | below), latched on the strobe
alate    [dopened dbelow]             dcrossed      bench_or
adecide  [drelease dcrossed]          ddecision     bench_and
areverse ddecision                    dnot_decision bench_not
aset     [dstrobe_line ddecision]     dset          bench_and
aclear   [dstrobe_line dnot_decision] dclear        bench_and
alatch   dset dclear dclk NULL NULL dlatch NULL bench_jk
acompare [dlatch] [cmp] drive
ccompare cmp 0 5f

* ----------------------------------------------------------------------------
* Search over targets
* ----------------------------------------------------------------------------
.option noinit

.control
set num_threads=1
set noaskquit

let limit_cycles = 80
let runs         = 0
let passes       = 0

foreach target 0 1 12 13 30 31 12.4 12.6
  let runs = runs + 1
  alterparam target = $target
  reset
  tran 50p 1.7u 0 50p

  let last     = length(time) - 1
  let high     = 0.5 * vdd
  let expected = floor($target + 0.5)
  if expected gt 31
    let expected = 31
  end

  let code = 16*(v(code4)[last] gt high) + 8*(v(code3)[last] gt high)
  + + 4*(v(code2)[last] gt high) + 2*(v(code1)[last] gt high)
  + + (v(code0)[last] gt high)
  let done_high   = v(done)[last] gt high
  let charge_high = v(charge)[last] gt high
  let strobe_high = v(strobe_en)[last] gt high

  * A failed meas keeps its old value, so meas only when done is high.
  * done's first rise after reset is taken, past the priming pulse.
  let done_cycles = 999
  if done_high
    meas tran t_release when v(rst_n)=$&high rise=1
    meas tran t_first   when v(clk)=$&high   rise=1
    meas tran t_done    when v(done)=$&high  rise=1 td=$&t_release
    let done_cycles = floor((t_done - t_first)/period)
    + - floor((t_release - t_first)/period)
  end

  echo "target = $target"
  echo "done_cycles = $&done_cycles"
  echo "code = $&code"

  * A run counts only when every check is seen to pass, so a run that
  * stops on an error counts as a failure.
  let held = charge_high and not strobe_high
  if code eq expected and done_cycles le limit_cycles and held
    let passes = passes + 1
  else
    echo "fail: target $target, code $&code, done_cycles $&done_cycles, charge and strobe_en held $&held"
  end
  destroy all
end

let failures = runs - passes
echo "sar_runs = $&runs"
echo "sar_failures = $&failures"
quit
.endc

.end
